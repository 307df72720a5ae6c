#!/usr/bin/env python3
"""Prints the mismatch march's runs, one line each, with the model's figure beside them.

    python3 tools/mm_report.py OUT [--model MODEL_OUT] [--bench march_mm]

OUT is the folder of `signoff sim ... march_mm --samples N --seed S --out OUT` (make
march-mismatch): each sample ran in OUT/spec/BENCH/CORNER_sample_SEED/, its ngspice log run.log
holding the tester's figures and its post.log those of benches/nutick_meas.py. For each run, in
order of corner and seed, it prints

    CORNER SEED first_clean_code cal_fail code errors split_mv access_ns q_bad_reads sae_bad_cycles

as the run printed them (split_mv: the least split at SAE over the march's reads and columns,
signed against the expected bit; access_ns: the slowest read), or, for a run that printed them not
exactly once each as `name = number` (a crash, a time-out, a missing log), `failed:` and what is
missing. MODEL_OUT is the folder of `signoff sim ... model_fit --out MODEL_OUT` at the same corners:
for each corner of the runs it prints the model's first clean code on a -3 sigma cell with the
worst of 16 offsets (first_clean_mm_model) and the split left on that cell at its calibrated code
(split_cal_mm_mv), from MODEL_OUT/spec/model_fit/CORNER/model_fit.json.

The figures are printed, not judged (the march's rows judge the nominal runs). The exit status is
1 when no run is found, when any run or any corner's model figure is missing or unreadable, else 0.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

TESTER = ["first_clean_code", "cal_fail", "code", "errors"]          # from run.log
MEASURED = ["split_mv", "access_ns", "q_bad_reads", "sae_bad_cycles"]  # from post.log
COLUMNS = TESTER + MEASURED
MODEL = ["first_clean_mm_model", "split_cal_mm_mv"]
RUN_DIR = re.compile(r"(.+)_sample_(\d+)")


def figures_of(path, names):
    """{name: number} for each name printed exactly once as a line `name = number` in the file;
    a list of what is wrong otherwise."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as e:
        return {}, [f"{Path(path).name}: {e.strerror}"]
    found, wrong = {}, []
    for name in names:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            wrong.append(f"{name} printed {len(values)} times in {Path(path).name}")
            continue
        try:
            value = float(values[0])
        except ValueError:
            wrong.append(f"{name} = {values[0]} in {Path(path).name}: not a number")
            continue
        if not math.isfinite(value):
            wrong.append(f"{name} = {values[0]} in {Path(path).name}: not finite")
            continue
        found[name] = value
    return found, wrong


def runs(out, bench):
    """[(corner, seed, folder)] of the sample runs, in order of corner and seed."""
    folder = Path(out) / "spec" / bench
    found = []
    if folder.is_dir():
        for run in folder.iterdir():
            m = RUN_DIR.fullmatch(run.name)
            if run.is_dir() and m:
                found.append((m[1], int(m[2]), run))
    return sorted(found, key=lambda r: (r[0], r[1]))


def show(value):
    return f"{value:.6g}"


def report(out, model_out=None, bench="march_mm"):
    """The lines to print, and the exit status."""
    found = runs(out, bench)
    if not found:
        return [f"no sample run of {bench} in {Path(out) / 'spec' / bench}"], 1
    status = 0
    lines = ["corner seed " + " ".join(COLUMNS)]
    for corner, seed, folder in found:
        tester, wrong = figures_of(folder / "run.log", TESTER)
        measured, wrong_post = figures_of(folder / "post.log", MEASURED)
        wrong += wrong_post
        if wrong:
            status = 1
            lines.append(f"{corner} {seed} failed: {'; '.join(wrong)} (see {folder})")
        else:
            values = tester | measured
            lines.append(f"{corner} {seed} " + " ".join(show(values[name]) for name in COLUMNS))
    for corner in dict.fromkeys(corner for corner, _, _ in found):
        if model_out is None:
            lines.append(f"model {corner}: not given (--model)")
            status = 1
            continue
        path = Path(model_out) / "spec" / "model_fit" / corner / "model_fit.json"
        try:
            figures = json.loads(path.read_text())["figures"]
            values = [float(figures[name]) for name in MODEL]
            if not all(math.isfinite(v) for v in values):
                raise ValueError("not finite")
        except (OSError, ValueError, KeyError, TypeError) as e:
            lines.append(f"model {corner}: unreadable {path}: {e}")
            status = 1
            continue
        lines.append(f"model {corner}: " + " ".join(f"{n} = {show(v)}" for n, v in zip(MODEL, values)))
    return lines, status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", help="the --out folder of the signoff sim of the samples")
    parser.add_argument("--model", help="the --out folder of the signoff sim of model_fit")
    parser.add_argument("--bench", default="march_mm")
    args = parser.parse_args(argv)
    lines, status = report(args.out, args.model, args.bench)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
