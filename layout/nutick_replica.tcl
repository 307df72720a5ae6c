# nutick_replica: the replica column, drawn. Magic script (batch):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc nutick_replica.tcl
# run by `make layout` in build/layout, which it leaves holding nutick_replica.gds (the flattened
# top cell with every port labelled on metal). Devices come from the kit's generators
# (magic::gencell), the switch drivers and the detector's gates are the kit's standard cells
# (sky130_fd_sc_hd), and the wiring is this script's own straight runs of metal.
#
# Floor plan (um, RBL's metal2 line on x 0.2..0.4, the replica column's origin at COLX = 0.2):
#   x > 0   the replica cells along RBL, 16 rows at 2.2 um (see draw_col), a data column's length
#   x < 0   the load bank: 17 identical slices up RBL at 3.0 um, one orientation, a dummy at each
#           end; each slice is the unit of 44 access devices, the switch and the precharge
#   y < 0   the detector and SAE driver at the end of RBL that faces the sense amplifiers' row,
#           the bank's switch drivers in a kit cell row, the ports
# Layers: metal1 for device pads and short joins, metal2 up the column (RBL, the bank's columns and
# switch-gate lines), metal3 across (the bank's group-node and gate tracks).
drc off
set NREP 16    ;# replica cells on RWL, of the column's 16 (tools/gen_replica.py's NREP); the rest
               ;# are held-off cells, with two more access gates each on RWL
# common drawing procedures (um); sourced by the replica script
proc r {layer x1 y1 x2 y2} {
  box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
  paint $layer
}
# a generated device with its diffusion centred on (cx, cy); gate contact on top only
# (botc 0).  Relative to the diffusion centre: S/D pads (metal1) at x = +-(l/2 + 0.145), 0.23 wide,
# y +-w/2; the gate pad (metal1) at y = w/2 + 0.275 (nfet) or w/2 + 0.32 (pfet), +-0.115 in y,
# x +-0.23 (l 0.5) or +-0.145 (l 0.15).  nf > 1 only for l >= 0.26 (no interleaved contacts):
# fingers at a pitch of l + 0.29.
proc dev {inst typ w l nf cx cy} {
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__${typ}_01v8 $inst w $w l $l nf $nf guard 0 botc 0
  select cell $inst
  set b [box values]
  set off [expr {$typ eq "nfet" ? 0.155 : 0.095}]
  set dx [expr {$cx - ([lindex $b 0]+[lindex $b 2])*0.0025}]
  set dy [expr {$cy + $off - ([lindex $b 1]+[lindex $b 3])*0.0025}]
  move e [format %.3fum $dx]
  move n [format %.3fum $dy]
  select clear
}
# via1 (metal1-metal2) centred on (x, y): 0.26 square cut area, metal1 and metal2 0.32 x 0.26
# (the long side where the rules want 0.085 of enclosure); dir h or v gives the long side
proc v1 {x y {dir h}} {
  if {$dir eq "h"} {set ax 0.16; set ay 0.13} else {set ax 0.13; set ay 0.16}
  r m1 [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]
  r m2 [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]
  r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2 (metal2-metal3) centred on (x, y)
proc v2 {x y {dir h}} {
  if {$dir eq "h"} {set ax 0.2; set ay 0.16} else {set ax 0.16; set ay 0.2}
  r m2 [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]
  r m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# li-metal1 contact (mcon) centred on (x, y)
proc mc {x y} {
  r li [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
  r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
  r m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
# substrate tap strip (p+ to VSS) or well tap strip (n+ to VDD, inside nwell) over a rectangle
# at least 0.41 x 0.41, with li, mcon and metal1 over it
proc tap {kind x1 y1 x2 y2} {
  if {$kind eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
  r $d $x1 $y1 $x2 $y2
  r $c [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
  r li [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
  r mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
  r m1 [expr {$x1+0.06}] [expr {$y1+0.06}] [expr {$x2-0.06}] [expr {$y2-0.06}]
}

# ---- load bank -------------------------------------------------------------------------------
# A slice is drawn once (cell nutick_replica_slice) and placed 17 times up the bank (15 and a dummy
# at each end), every one in the same orientation, at a pitch of Q: from RBL (its metal2 line at
# x 0.2..0.4) outwards the transmission gate's nfet and pfet, the group node's precharge, then the
# unit of UNIT_K access devices (0.42/0.5, one finger each, drains on the group node, gates and
# sources at VSS).
set Q 3.0
set UNIT_K 44    ;# access devices a unit (tools/gen_replica.py's UNIT_K)
set XU [expr {-5.4 - ($UNIT_K * 0.79 + 0.29) / 2.0}]   ;# unit centre: diffusion ends at x = -5.4
set YU -0.45                                            ;# unit and precharge diffusion centre
proc unit_pad {k} { global XU UNIT_K; return [expr {$XU + ($k - $UNIT_K / 2.0) * 0.79}] }
proc unit_gate {j} { global XU UNIT_K; return [expr {$XU + ($j - ($UNIT_K - 1) / 2.0) * 0.79}] }

proc draw_slice {} {
  global Q UNIT_K XU YU
  load nutick_replica_slice -silent
  # transmission gate: nfet (RBL | G, gate RCT), pfet (G | RBL, gate RCN)
  dev TN nfet 1.54 0.15 1 -0.9 0
  dev TP pfet 1.54 0.15 1 -2.4 0
  # G: nfet's left pad to the pfet's right pad
  r m1 -2.295 -0.15 -1.005 0.15
  # RBL side: both pads by a metal2 bar at y 0.45 (the bank's level adds its join to RBL)
  v1 -2.62 0.45 v
  v1 -0.68 0.45 v
  r m2 -2.75 0.32 -0.55 0.58
  # G to the precharge: metal2 bar at y = YU
  dev PG pfet 0.42 0.15 1 -3.9 $YU
  v1 -2.18 $YU v
  v1 -3.68 $YU v
  r m2 -3.81 [expr {$YU-0.13}] -2.05 [expr {$YU+0.13}]
  v2 -3.68 $YU v
  # precharge gate to the PCH_N column (x -4.6); its source to the VDD column (x -4.3..-4.1)
  r m1 -4.6 -0.035 -3.9 0.195
  v1 -4.6 0.08 v
  v1 -4.2 $YU v
  # switch gate contacts up to metal3 (the level above joins them to the group's drivers)
  v1 -2.4 1.09 h
  v2 -2.4 1.09
  v1 -0.9 1.045 h
  v2 -0.9 1.045
  # a substrate tap beside the switch nfet: the n well column cuts this side off from the unit's
  # taps (latch-up reach); no metal, the substrate ties it to VSS
  r psd -0.265 -0.65 0.145 -0.24
  r psc -0.145 -0.53 0.025 -0.36
  r li -0.225 -0.61 0.105 -0.28
  # n well over the pfets, with its tap below the switch pfet, tied to the VDD column
  r nwell -4.75 [expr {-$Q/2 - 0.3}] -1.85 [expr {$Q/2}]
  tap n -2.9 -1.6 -2.05 -1.14
  r m1 -4.33 -1.46 -2.11 -1.2
  v1 -4.2 -1.33 v
  # unit: UNIT_K fingers; drains (odd pads) up to the metal3 G track at y = YU
  dev U nfet 0.42 0.5 $UNIT_K $XU $YU
  for {set k 0} {$k <= $UNIT_K} {incr k} {
    set x [unit_pad $k]
    if {$k % 2} {
      v1 $x $YU v
      v2 $x $YU
    } else {
      r m1 [expr {$x-0.115}] -1.15 [expr {$x+0.115}] [expr {$YU-0.21}]
    }
  }
  r m3 [expr {[unit_pad 1]-0.25}] [expr {$YU-0.15}] -3.43 [expr {$YU+0.15}]
  # gates: one metal1 bar over the gate contacts, to VSS through the first source pad
  set y1 [expr {$YU + 0.485 - 0.115}]
  r m1 [expr {[unit_pad 0]-0.115}] $y1 [expr {[unit_gate [expr {$UNIT_K-1}]]+0.23}] [expr {$y1+0.23}]
  set x0 [unit_pad 0]
  r m1 [expr {$x0-0.115}] [expr {$YU-0.21}] [expr {$x0+0.115}] $y1
  # substrate tap and VSS rail under the unit, to the VSS column (x -5.05)
  tap p [expr {[unit_pad 0]-0.3}] -1.6 [expr {[unit_pad $UNIT_K]+0.3}] -1.19
  r m1 [expr {[unit_pad 0]-0.24}] -1.54 -4.9 -0.9
  v1 -5.05 -1.2 v
  # the generated devices become the slice's own paint (checked alone, a generated cell has
  # pads below the least metal area that only its wiring here makes good)
  foreach i {TN TP PG U} { flatten -doinplace $i }

}


proc lab {name layer x y} {
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  label $name c $layer
}

# the bank in the top cell: 17 slices from y = 0 up, the group straps, the switch-gate
# lines from the drivers, the columns and the drivers' kit cell row below
set GROUP_ROWS {{1 1} {2 3} {4 7} {8 15}}
proc row_y {r} { global Q; return [expr {$Q/2 + $r*$Q}] }
proc line_x {name g} {
  # RCN_g and RCT_g run up the bank over the unit's source contacts (metal2)
  # (the unit's right-hand source contacts, right of the drivers' kit cell row)
  global UNIT_K
  if {$name eq "RCN"} {return [unit_pad [expr {$UNIT_K - 2 - 4*$g}]]} else {return [unit_pad [expr {$UNIT_K - 4 - 4*$g}]]}
}
proc draw_bank {} {
  global Q YU GROUP_ROWS
  set nrow 17
  for {set r 0} {$r < $nrow} {incr r} {
    set y [row_y $r]
    getcell nutick_replica_slice child 0 0 parent 0 [format %.3fum $y]
    identify slice_$r
    if {$r == 0 || $r == $nrow - 1} {
      # dummy: switch shorted across its own node (RBL side to G, both gates to G)
      r m2 -2.3 [expr {$y-0.58}] -2.1 [expr {$y+0.58}]
      r m3 -3.43 [expr {$y+$YU-0.15}] -0.75 [expr {$y+$YU+0.15}]
      r m3 -2.55 [expr {$y+$YU}] -2.25 [expr {$y+1.09}]
      r m3 -1.05 [expr {$y+$YU}] -0.75 [expr {$y+1.045}]
    } else {
      # join to RBL
      r m2 -0.55 [expr {$y+0.32}] 0.3 [expr {$y+0.58}]
    }
  }
  set bank_top [expr {$nrow * $Q}]
  for {set g 0} {$g < 4} {incr g} {
    lassign [lindex $GROUP_ROWS $g] r0 r1
    set ya [expr {[row_y $r0] + $YU}]
    set yb [expr {[row_y $r1] + $YU}]
    # the group node's strap: its slices' length and no more
    r m2 -3.52 [expr {$ya-0.13}] -3.2 [expr {$yb+0.13}]
    lab G$g m2 -3.3 $ya
    set xn [line_x RCN $g]
    set xt [line_x RCT $g]
    for {set r $r0} {$r <= $r1} {incr r} {
      set y [row_y $r]
      r m3 [expr {$xn-0.25}] [expr {$y+0.85}] -2.4 [expr {$y+1.15}]
      v2 $xn [expr {$y+1.0}] v
      r m3 [expr {$xt-0.25}] [expr {$y-1.35}] -0.75 [expr {$y-1.05}]
      r m3 -1.05 [expr {$y-1.35}] -0.75 [expr {$y+1.045}]
      v2 $xt [expr {$y-1.2}] v
    }
    # the lines, from the drivers' tracks up to the group's last slice
    set tn [expr {-6.0 + 0.8 * (2*$g)}]
    set tt [expr {-6.0 + 0.8 * (2*$g + 1)}]
    r m2 [expr {$xn-0.1}] $tn [expr {$xn+0.1}] [expr {[row_y $r1]+1.16}]
    r m2 [expr {$xt-0.1}] $tt [expr {$xt+0.1}] [expr {[row_y $r1]-1.04}]
    v2 $xn $tn v
    v2 $xt $tt v
  }
  # columns: PCH_N, VDD, VSS up the whole bank
  r m2 -4.7 -9.8 -4.5 $bank_top
  r m2 -4.3 -6.6 -4.1 $bank_top
  r m2 -5.15 -9.3 -4.95 $bank_top
  lab PCH_N m2 -4.6 -9.7
  lab VDD m2 -4.2 [expr {$bank_top - 0.2}]
  lab VSS m2 -5.05 [expr {$bank_top - 0.2}]
  draw_drivers
}

# the switch drivers: one row of kit cells below the bank (bottom at y = -9.2), left of the lines,
# rails to the VDD and VSS columns; each cell's pins go by metal2 up to the tracks (metal3) that
# run right to the lines, the first inverters' inputs down to the ports RCR0..RCR3
proc pin {x y} {
  r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
  r m1 [expr {$x-0.145}] [expr {$y-0.16}] [expr {$x+0.145}] [expr {$y+0.16}]
  v1 $x $y v
}
proc draw_drivers {} {
  set yc -9.2
  set ypin [expr {$yc + 1.19}]
  addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
  # cells from the right: tap, XIN0 XIT0 XIN1 XIT1, tap, XIN2 XIT2 XIN3 XIT3, tap
  # pin offsets (um from the cell's left edge): A, Y
  set cells {
    tap tapvpwrvgnd_1 0.46 {} {}
    XIN0 inv_2 1.38 0.23 0.69
    XIT0 inv_2 1.38 0.23 0.69
    XIN1 inv_4 2.3 0.69 2.07
    XIT1 inv_4 2.3 0.69 2.07
    tap tapvpwrvgnd_1 0.46 {} {}
    XIN2 inv_8 4.14 2.07 3.91
    XIT2 inv_8 4.14 2.07 3.91
    XIN3 inv_16 7.36 2.07 6.67
    XIT3 inv_16 7.36 2.07 6.67
    tap tapvpwrvgnd_1 0.46 {} {}
  }
  set x -19.54
  set ntap 0
  foreach {inst cell w ax yx} $cells {
    set x [expr {$x - $w}]
    getcell sky130_fd_sc_hd__$cell child 0 0 parent [format %.3fum $x] [format %.3fum $yc]
    if {$inst eq "tap"} { identify tap_[incr ntap]; continue }
    identify $inst
    set g [string index $inst 3]
    set xa [expr {$x + $ax}]
    set xy [expr {$x + $yx}]
    pin $xa $ypin
    pin $xy $ypin
    set tn [expr {-6.0 + 0.8 * (2*$g)}]
    set tt [expr {-6.0 + 0.8 * (2*$g + 1)}]
    if {[string match XIN* $inst]} {
      # input from the port RCR_g below; output up to RCN_g's track
      r m2 [expr {$xa-0.1}] -9.8 [expr {$xa+0.1}] $ypin
      set ::rcr_x($g) $xa
      r m2 [expr {$xy-0.1}] $ypin [expr {$xy+0.1}] $tn
      v2 $xy $tn v
      set left($tn) $xy
    } else {
      r m2 [expr {$xa-0.1}] $ypin [expr {$xa+0.1}] $tn
      v2 $xa $tn v
      r m2 [expr {$xy-0.1}] $ypin [expr {$xy+0.1}] $tt
      v2 $xy $tt v
      set left($tn) $xa
      set left($tt) $xy
    }
  }
  for {set g 0} {$g < 4} {incr g} {
    foreach name {RCN RCT} j [list [expr {2*$g}] [expr {2*$g+1}]] {
      set ty [expr {-6.0 + 0.8 * $j}]
      r m3 [expr {$left($ty)-0.25}] [expr {$ty-0.15}] [line_x $name $g] [expr {$ty+0.15}]
    }
  }
  # rails on to the columns
  r m1 [expr {$x}] [expr {$yc+2.72-0.24}] -4.0 [expr {$yc+2.72+0.24}]
  r m1 [expr {$x}] [expr {$yc-0.24}] -4.9 [expr {$yc+0.24}]
  v1 -4.2 [expr {$yc+2.72}] v
  v1 -5.05 $yc v
}

# ---- replica cells, RBL's precharge, detector (draw_col) ----
# The replica column (cell nutick_replica_col, placed with its origin at x = COLX: its RBL line on
# x 0.2..0.4, clear of the bank's substrate taps beside the switch nfets): RBL's precharge, the NREP
# (16) replica cells (a held-off cell with two extra wordline gate loads in each row above NREP,
# none now), the detector and the kit
# cells inv_1 and a21o_1. RBL is its metal2 line at local x 0.0..0.2 from the detector to the top
# row; the rows are above local y = 0, the detector and kit cells below; its ports reach its bottom
# edge (local y = -9.4): SAE m2 x -1.395, RWLEN m2 -0.23, VDD m3 1.40, RDACC m2 1.61, VSS m3 2.32,
# RWL m2 4.00, PCH_N m2 4.55.
# a generated device like dev, turned upside down (gate contact at the bottom), its diffusion
# centred on (cx, cy)
proc col_devf {inst typ w l nf cx cy} {
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__${typ}_01v8 $inst w $w l $l nf $nf guard 0 botc 0
  select cell $inst
  upsidedown
  select cell $inst
  set b [box values]
  set off [expr {$typ eq "nfet" ? 0.155 : 0.095}]
  set dx [expr {$cx - ([lindex $b 0]+[lindex $b 2])*0.0025}]
  set dy [expr {$cy - $off - ([lindex $b 1]+[lindex $b 3])*0.0025}]
  move e [format %.3fum $dx]
  move n [format %.3fum $dy]
  select clear
}

# li-metal1 contact on a kit cell's pin: mcon and metal1 only (the pin's li encloses the cut)
proc col_mc0 {x y} {
  r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
  r m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}

# a label on a layer over a small box, made a port when port >= 0
proc col_lab {name layer x1 y1 x2 y2 {port -1}} {
  box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
  label $name c $layer
  if {$port >= 0} {
    port make $port
    port use [expr {$name eq "VDD" || $name eq "VSS" ? "power" : "signal"}]
  }
}

# a kit standard cell with its origin at (x, y)
proc col_stdcell {name x y} {
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  getcell $name
  select clear
}

proc draw_col {} {
  load nutick_replica_col -silent
  # start from an empty cell (a copy read from disk would bring stale subcells)
  select top cell
  select area
  delete
  select clear
  addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

  # ---------------- replica rows (y > 0) ----------------
  # 2.2 um a row: an estimate of a logic-rule drawing of nutick_bitcell along its bitline,
  # not a drawn bitcell
  set pitch 2.2
  set y0 1.3
  # vertical metal2: RBL x 0..0.2, RWL (rows 0..NREP-1) at 0.9, VSS 2.32, VDD 2.8, RWL 3.3
  for {set r 0} {$r < 16} {incr r} {
    set cy [expr {$y0 + $r*$pitch}]
    # RBL stub: access drain (left pad) to a via1 on the line
    v1 0.16 $cy v
    r m1 0.2 [expr {$cy-0.16}] 0.5 [expr {$cy+0.16}]
    if {$r < $::NREP} {
      # replica cell r: access device on RWL (the bitcell's access W/L), pull-down with its gate
      # at VDD (the bitcell's pull-down W/L), second access device for its RWL gate load
      dev XA$r nfet 0.42 0.5 1 0.9 $cy
      dev XD$r nfet 0.9 0.15 1 2.1 $cy
      col_devf XB$r nfet 0.42 0.5 1 3.3 $cy
      v1 0.9 [expr {$cy+0.485}] h
      # q: access source to pull-down drain
      r m1 1.295 [expr {$cy-0.115}] 1.88 [expr {$cy+0.115}]
      col_lab q$r m1 1.5 [expr {$cy-0.1}] 1.6 [expr {$cy+0.1}]
      # pull-down source on VSS
      v1 2.32 $cy v
      # VDD bar: pull-down gate and both pads of XB
      r m1 1.955 [expr {$cy+0.61}] 3.81 [expr {$cy+0.84}]
      r m1 2.79 [expr {$cy+0.2}] 3.02 [expr {$cy+0.61}]
      r m1 3.58 [expr {$cy+0.2}] 3.81 [expr {$cy+0.61}]
      v1 2.8 [expr {$cy+0.725}] h
      # XB gate on RWL
      v1 3.3 [expr {$cy-0.485}] h
    } else {
      set i [expr {$r-$::NREP}]
      # held-off cell: access device with its gate at VSS, source at VDD (a cell holding 1)
      col_devf XO$i nfet 0.42 0.5 1 0.9 $cy
      # two access gates more on RWL (drain and source at VSS)
      dev XG[expr {2*$i}] nfet 0.42 0.5 1 3.5 $cy
      dev XG[expr {2*$i+1}] nfet 0.42 0.5 1 4.9 $cy
      # VSS bar: XO gate, XG pads, the substrate tap strip
      r m1 0.67 [expr {$cy-0.6}] 5.9 [expr {$cy-0.37}]
      foreach px {3.105 3.895 4.505 5.295} {
        r m1 [expr {$px-0.115}] [expr {$cy-0.37}] [expr {$px+0.115}] [expr {$cy-0.2}]
      }
      v1 2.32 [expr {$cy-0.485}] h
      # VDD: XO source up to a bar and the VDD line
      r m1 1.18 [expr {$cy+0.2}] 1.41 [expr {$cy+0.84}]
      r m1 1.18 [expr {$cy+0.61}] 2.96 [expr {$cy+0.84}]
      v1 2.8 [expr {$cy+0.725}] h
      # RWL: XG gates joined, via to the RWL line
      r m1 3.6 [expr {$cy+0.37}] 4.8 [expr {$cy+0.6}]
      v1 3.3 [expr {$cy+0.485}] h
    }
  }
  set ytop [expr {$y0 + 15*$pitch}]
  # substrate tap strip of the rows (p+), joined to the VSS line by metal3 bars between rows 0 and
  # 1, 7 and 8, 14 and 15: a via2 on the VSS line, the bar over the RWL and VDD lines, a via2 and a
  # via1 down onto the strip's metal1
  tap p 5.75 0.0 6.17 [expr {$ytop+0.9}]
  foreach r {0 7 14} {
    set ym [expr {$y0 + $r*$pitch + 1.2}]
    v2 2.32 $ym v
    r m3 2.07 [expr {$ym-0.15}] 6.21 [expr {$ym+0.15}]
    v2 5.96 $ym v
    r m2 5.8 [expr {$ym-0.76}] 6.12 [expr {$ym-0.2}]
    v1 5.96 [expr {$ym-0.6}] v
  }
  # vertical metal2 lines
  r m2 0.0 -1.11 0.2 [expr {$ytop+0.16}]
  r m2 0.8 0.12 1.0 [expr {$y0 + ($::NREP-1)*$pitch + 0.62}]
  r m2 2.22 -1.11 2.42 [expr {$ytop+0.2}]
  r m2 2.7 -0.555 2.9 [expr {$ytop+0.86}]
  r m2 3.2 -0.95 3.4 [expr {$ytop+0.62}]
  col_lab RBL m2 0.0 [expr {$ytop-0.4}] 0.2 [expr {$ytop-0.2}] 0
  # the two RWL lines joined below row 0
  v1 0.9 0.25 h
  v1 3.3 0.25 h
  r m1 0.9 0.12 3.3 0.38

  # ---------------- detector, precharge, kit cells (y < 0) ----------------
  set yg -3.15
  # kit cell row: VPWR rail at yt (under the lower tap strip), VGND rail at yb; ports end at ybot
  set yt [expr {$yg-3.2}]
  set yb [expr {$yt-2.72}]
  set ybot [expr {$yb-0.33}]
  set cy1 [expr {$yg+1.345}]
  set cy2 [expr {$yg-1.345}]
  # XS2P: 18 um as 12 parallel 1.5/0.15 pfets in two rows of 6 (upper row upside down) with
  # their gates on one metal1 bar between the rows; pads alternate VDD | SAE so that each pair of
  # facing SAE pads shares one via
  for {set k 0} {$k < 6} {incr k} {
    set cx [expr {-1.5 + $k}]
    col_devf XS2P_[expr {$k}] pfet 1.5 0.15 1 $cx $cy1
    dev XS2P_[expr {$k+6}] pfet 1.5 0.15 1 $cx $cy2
    if {$k % 2 == 0} {set vx [expr {$cx-0.22}]} else {set vx [expr {$cx+0.22}]}
    # VDD pad of each device to the well tap strips above and below
    r m1 [expr {$vx-0.115}] [expr {$cy1+0.7}] [expr {$vx+0.115}] [expr {$yg+2.6}]
    r m1 [expr {$vx-0.115}] [expr {$yg-2.6}] [expr {$vx+0.115}] [expr {$cy2-0.7}]
    if {$k % 2 == 0} {
      # SAE pair: this device's right pad and the next one's left pad
      set sx [expr {$cx+0.5}]
      foreach cy [list $cy1 $cy2] {
        r m1 [expr {$sx-0.395}] [expr {$cy-0.2}] [expr {$sx+0.395}] [expr {$cy+0.2}]
        v1 $sx $cy h
      }
    }
  }
  # gate bar (RBL), out to XS2N's gate on the left and XPRE's drain on the right
  r m1 -1.9 [expr {$yg-0.39}] 4.445 [expr {$yg+0.39}]
  r m1 -3.0 [expr {$yg-0.315}] -1.8 [expr {$yg}]
  # SAE bars (metal2) and their joint at x -2.63
  foreach cy [list $cy1 $cy2] {
    r m2 -2.73 [expr {$cy-0.13}] 3.16 [expr {$cy+0.13}]
  }
  r m2 -2.73 $cy2 -2.53 $cy1
  # well tap strips (n+ to VDD), one above and one below
  tap n -1.9 [expr {$yg+2.5}] 4.0 [expr {$yg+2.95}]
  tap n -1.9 [expr {$yg-2.95}] 5.3 [expr {$yg-2.5}]
  # XPRE: RBL precharge (1 um; a data column's is 0.64 um on a lighter line), upside down in the
  # lower row; drain to the gate bar (RBL), source to the lower tap strip, gate (PCH_N) at the bottom
  col_devf XPRE pfet 1.0 0.15 1 4.55 $cy2
  r m1 4.215 [expr {$cy2+0.4}] 4.445 [expr {$yg}]
  r m1 4.655 [expr {$cy2-0.5}] 5.25 [expr {$cy2+0.2}]
  r m1 5.02 [expr {$yg-2.6}] 5.25 [expr {$cy2+0.2}]
  v1 4.55 [expr {$cy2-0.82}] h
  # one nwell over the detector pfets, the precharge and the tap strips
  r nwell -2.1 [expr {$yg-3.13}] 5.5 [expr {$yg+3.13}]
  # XS2N: 0.84/0.15 nfet left of the well; gate on the bar, drain to SAE, source to VSS
  dev XS2N nfet 0.84 0.15 1 -2.85 [expr {$yg-0.895}]
  v1 -2.63 [expr {$yg-0.895}] v

  # RBL: metal2 -> metal3 above the SAE bar, down to the gate bar
  v2 0.1 -0.95
  r m3 -0.1 [expr {$yg}] 0.3 -0.95
  v2 0.1 $yg
  v1 0.1 $yg h
  # VDD: metal2 line onto the upper tap strip; metal3 from there through the lower strip and
  # the kit cells' VPWR rail to the bottom edge
  v1 2.8 [expr {$yg+2.725}] h
  foreach y [list [expr {$yg+2.725}] [expr {$yg-2.725}]] {
    v1 1.4 $y h
    v2 1.4 $y
  }
  r m3 1.2 $ybot 1.6 [expr {$yg+2.725}]
  # VSS: metal2 -> metal3 at y -0.95, down to the kit cells' VGND rail and the bottom edge
  v2 2.32 -0.95
  r m3 2.12 $ybot 2.52 -0.95
  # RWL: metal2 jog to x 4.0, down to the bottom edge
  r m2 3.2 -0.95 4.1 -0.75
  r m2 3.9 $ybot 4.1 -0.75
  # PCH_N: from XPRE's gate down to the bottom edge
  r m2 4.45 $ybot 4.65 [expr {$cy2-0.82}]

  # kit cells: tap, inv_1 (XID), a21o_1 (XRW); VPWR rail under the lower tap strip
  col_stdcell sky130_fd_sc_hd__tapvpwrvgnd_1 -2.3 $yb
  col_stdcell sky130_fd_sc_hd__inv_1 -1.84 $yb
  col_stdcell sky130_fd_sc_hd__a21o_1 -0.46 $yb
  r m1 -1.9 $yt 2.3 [expr {$yg-2.8}]
  # VSS stack on the VGND rail
  v1 2.32 $yb h
  v2 2.32 $yb
  # XS2N source down to the VGND rail
  r m1 -3.185 $yb -2.955 [expr {$yg-0.895}]
  r m1 -3.185 [expr {$yb-0.24}] -2.3 [expr {$yb+0.24}]
  # SAE: inv_1 A (x -1.395), line from the lower SAE bar to the bottom edge
  col_mc0 -1.395 [expr {$yb+1.19}]
  v1 -1.395 [expr {$yb+1.19}] v
  r m2 -1.495 $ybot -1.295 $cy2
  # DETN: inv_1 Y to a21o_1 A2
  col_mc0 -0.935 [expr {$yb+1.2}]
  v1 -0.935 [expr {$yb+1.2}] v
  col_mc0 2.07 [expr {$yb+1.16}]
  v1 2.07 [expr {$yb+1.16}] v
  r m2 -0.935 [expr {$yb+1.07}] 2.07 [expr {$yb+1.29}]
  col_lab DETN m2 0.4 [expr {$yb+1.1}] 0.6 [expr {$yb+1.25}]
  # RDACC: a21o_1 A1
  col_mc0 1.61 [expr {$yb+0.6}]
  v1 1.61 [expr {$yb+0.6}] v
  r m2 1.51 $ybot 1.71 [expr {$yb+0.6}]
  # RWLEN: a21o_1 X
  col_mc0 -0.23 [expr {$yb+0.75}]
  v1 -0.23 [expr {$yb+0.75}] v
  r m2 -0.33 $ybot -0.13 [expr {$yb+0.75}]
  # B1 to VSS
  col_mc0 0.69 [expr {$yb+1.19}]
  r m1 0.6 $yb 0.78 [expr {$yb+1.19}]

  # port labels at the bottom edge
  set yl [expr {$ybot+0.2}]
  col_lab SAE m2 -1.495 $ybot -1.295 $yl 1
  col_lab RWLEN m2 -0.33 $ybot -0.13 $yl 2
  col_lab VDD m3 1.2 $ybot 1.6 $yl 3
  col_lab RDACC m2 1.51 $ybot 1.71 $yl 4
  col_lab VSS m3 2.12 $ybot 2.52 $yl 5
  col_lab RWL m2 3.9 $ybot 4.1 $yl 6
  col_lab PCH_N m2 4.45 $ybot 4.65 $yl 7
  # the generated devices are flattened into this cell: checked alone, each generated cell
  # shows its own well-tap, latch-up and gate-pad area errors, which Magic's count would charge
  # to it although the drawing around it meets them
  set insts {XS2N XPRE}
  for {set r 0} {$r < $::NREP} {incr r} { lappend insts XA$r XD$r XB$r }
  for {set k 0} {$k < 12} {incr k} { lappend insts XS2P_$k }
  for {set i 0} {$i < 2 * (16 - $::NREP)} {incr i} { lappend insts XG$i }
  for {set i 0} {$i < 16 - $::NREP} {incr i} { lappend insts XO$i }
  foreach i $insts { flatten -doinplace $i }
  select top cell
}

# ---- joins and ports in the top cell -----------------------------------------------------------
set COLX 0.2
proc draw_joins {} {
  global Q
  set top [expr {17*$Q}]
  # RBL on up the bank, past the column's last row
  r m2 0.2 34.0 0.4 $top
  lab RBL m2 0.3 [expr {$top - 0.5}]
  # the bank's n well column and the detector's well meet under the first slice: one well
  r nwell -4.75 -0.86 -1.9 -0.02
  # metal3 buses below the column join the bank's supply and precharge columns to the column's
  # ports (VDD at y -10.2, VSS at -11.2, PCH_N at -12.2)
  r m3 1.4 -10.45 1.8 -9.4
  r m3 -4.45 -10.35 1.8 -10.05
  r m2 -4.3 -10.4 -4.1 -6.6
  v2 -4.2 -10.2 v
  r m3 2.32 -11.45 2.72 -9.4
  r m3 -5.3 -11.35 2.72 -11.05
  r m2 -5.15 -11.4 -4.95 -9.3
  v2 -5.05 -11.2 v
  r m2 4.65 -12.4 4.85 -9.4
  v2 4.75 -12.2 v
  r m3 -4.85 -12.35 5.0 -12.05
  r m2 -4.7 -12.4 -4.5 -9.8
  v2 -4.6 -12.2 v
}

# every port labelled on its metal in the (flat) top cell, in the schematic's order
proc draw_ports {} {
  set n 0
  foreach {name layer x y} {
    VDD m3 -2.0 -10.2  VSS m3 -2.0 -11.2  PCH_N m3 -2.0 -12.2  RDACC m2 1.81 -9.5
    RWL m2 4.2 -9.5  RCR0 m2 @R0@ -9.7  RCR1 m2 @R1@ -9.7  RCR2 m2 @R2@ -9.7  RCR3 m2 @R3@ -9.7
    RWLEN m2 -0.03 -9.5  SAE m2 -1.195 -9.5
  } {
    if {[string match @R*@ $x]} { set x $::rcr_x([string index $x 2]) }
    # the column's ports end at its bottom edge: a stub of the top cell's own metal takes the label
    if {$y == -9.5} { r m2 [expr {$x-0.1}] -9.6 [expr {$x+0.1}] -9.3 }
    lab $name $layer $x $y
    port make [incr n]
    port use [expr {$name eq "VDD" || $name eq "VSS" ? "power" : "signal"}]
  }
}

# ---- the top cell ------------------------------------------------------------------------------
# Kept as a hierarchy (the column, the slices, the kit cells): a kit cell flattened and read back
# from GDS shows Magic false contact-to-gate errors.
draw_slice
draw_col
load nutick_replica -silent
getcell nutick_replica_col child 0 0 parent [format %.3fum $COLX] 0
identify col
draw_bank
draw_joins
draw_ports
gds write nutick_replica
# The extraction that the configurations simulate (their extracted key): the top cell flattened,
# capacitance only, as signoff's own extraction takes it from the GDS; tools/merge_parallel.py then
# writes each set of parallel fingers as one instance.
cellname rename nutick_replica nutick_replica_hier
flatten nutick_replica
load nutick_replica
select top cell
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o nutick_replica_fingers.spice
# RBL's run along the 16 rows alone (the column without its detector region below y = 0 and
# without the bank), extracted the same way: its capacitance per um of RBL is the estimate of a
# data bitline's wire (tools/gen_array.py)
load nutick_replica_col
flatten nutick_replica_rbl_run
load nutick_replica_rbl_run
box -10um -20um 10um -0.005um
erase
select top cell
extract all
ext2spice -o nutick_replica_rbl_run.spice
puts "nutick_replica: drawn"
quit -noprompt
