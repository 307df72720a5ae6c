#!/usr/bin/env python3
"""Figures of the calibration logic's flow (bench cal_flow), parsed from named reports.

  setup_slack_ns    worst setup slack over the slow and fast corners: `worst slack max X` of
                    OpenSTA's report_worst_slack in each corner's timing report of the final
                    database (one corner loaded a session)
  hold_slack_ns     the same for hold: `worst slack min X`
  route_violations  detailed-route DRC violations (entries of the router's DRC report, which must
                    agree with the last `Number of violations = N` of the route log) plus antenna
                    violations (violating nets of check_antennas on the final database)

Every report must exist and hold its lines exactly once; a missing report, a missing, repeated or
unparsed line, or a non-finite number exits with status 1 and prints no figure.
"""

import argparse
import math
import re
import sys


class ReportError(Exception):
    pass


def _read(path, what):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise ReportError("%s report %s unreadable: %s" % (what, path, e.strerror))


def _one(pattern, text, what):
    hits = re.findall(pattern, text, re.M)
    if len(hits) != 1:
        raise ReportError("%s: %d lines match, expected 1" % (what, len(hits)))
    return hits[0]


def _number(s, what):
    try:
        v = float(s)
    except ValueError:
        raise ReportError("%s: %r unparsed" % (what, s))
    if not math.isfinite(v):
        raise ReportError("%s: %r not finite" % (what, s))
    return v


def _count(s, what):
    if not re.fullmatch(r"\d+", s):
        raise ReportError("%s: %r unparsed" % (what, s))
    return int(s)


def parse_sta(text, corner):
    """(setup, hold) worst slack in ns from one corner's timing report; the report's own
    `corner NAME` line must name the corner it is read for."""
    name = _one(r"^corner (\S+) ", text, "corner line")
    if name != corner:
        raise ReportError("timing report of corner %s read as %s" % (name, corner))
    setup = _number(_one(r"^worst slack max (\S+)\s*$", text, corner + " setup"), corner + " setup")
    hold = _number(_one(r"^worst slack min (\S+)\s*$", text, corner + " hold"), corner + " hold")
    return setup, hold


DRC_LINE = re.compile(r"^(violation type: .+|\s+srcs:.*|\s+bbox = \(.*\) on Layer \S+|\s+comment:.*)$")


def parse_drc(text):
    """Entries of the detailed router's DRC report; any other non-blank line is garbled."""
    n = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if not DRC_LINE.match(line):
            raise ReportError("DRC report line unparsed: %r" % line[:80])
        if line.startswith("violation type: "):
            n += 1
    return n


def parse_route_log(text):
    """The last `Number of violations = N` of the detailed router's log."""
    hits = re.findall(r"Number of violations = (\S+?)\.?\s*$", text, re.M)
    if not hits:
        raise ReportError("route log: no 'Number of violations' line")
    return _count(hits[-1], "route log violations")


def parse_antenna(text):
    """Violating nets of check_antennas."""
    nets = _count(_one(r"Found (\S+) net violations", text, "antenna net line"), "antenna nets")
    pins = _count(_one(r"Found (\S+) pin violations", text, "antenna pin line"), "antenna pins")
    if (nets == 0) != (pins == 0):
        raise ReportError("antenna report: %d nets but %d pins" % (nets, pins))
    return nets


def figures(sta_slow, sta_fast, drc, route_log, antenna):
    s_setup, s_hold = parse_sta(_read(sta_slow, "slow timing"), "slow")
    f_setup, f_hold = parse_sta(_read(sta_fast, "fast timing"), "fast")
    drc_n = parse_drc(_read(drc, "DRC"))
    log_n = parse_route_log(_read(route_log, "route log"))
    if drc_n != log_n:
        raise ReportError("DRC report has %d entries, route log says %d" % (drc_n, log_n))
    ant_n = parse_antenna(_read(antenna, "antenna"))
    return {
        "setup_slack_ns": min(s_setup, f_setup),
        "hold_slack_ns": min(s_hold, f_hold),
        "route_violations": drc_n + ant_n,
    }


def main(argv=None):
    ap = argparse.ArgumentParser()
    for a in ("--sta-slow", "--sta-fast", "--drc", "--route-log", "--antenna"):
        ap.add_argument(a, required=True)
    args = ap.parse_args(argv)
    try:
        f = figures(args.sta_slow, args.sta_fast, args.drc, args.route_log, args.antenna)
    except ReportError as e:
        print("flow_reports: %s" % e, file=sys.stderr)
        return 1
    print("setup_slack_ns = %.4f" % f["setup_slack_ns"])
    print("hold_slack_ns = %.4f" % f["hold_slack_ns"])
    print("route_violations = %d" % f["route_violations"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
