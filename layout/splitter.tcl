set output build/layout/splitter.gds

# GEOMETRY
set px 6.7                   ;# unit pitch, the kit cell's width
set py 7.11                  ;# unit pitch, the kit cell's height
set half_columns 10          ;# active columns -10..10, dummies at 11
set half_rows 6              ;# active rows -6..6, dummies at 7

# Range 1 units sit at (+-a, +-b) for each pair, so their centroid is the array's and
# their second moments (36.75 and 13.5 pitches squared) are close to the array's (36.7 and 14).
set range1_pairs {{3 4} {5 2} {7 5} {8 3}}

# Collector buses, offset from the unit column to its right-hand gap
array set bus_offset {A 1.9 B 3.2 C 4.5}
set base_strap 5.0           ;# base strap offset in the same gap

# Rows outside the array
set ring_x 78.1
set ring_top 54.6
set ring_bottom -54.6
set base_bar_top 56.2
set base_bar_bottom -57.0
set nb_trunk {58.0 59.5}     ;# inner trunk, mirrored below
set na_trunk {60.5 62.5}     ;# outer trunk, mirrored below
set d0_run 73.0
set d0_run_bottom -83.0
set dump_row 80.0            ;# dump transistors' centres, mirrored below
set mos_row 86.0             ;# active edge nearest the array, mirrored below
set tie_offset 13.3          ;# body tie from that edge, inside the 20 um latch-up reach

# Side straps on Metal3 and VSS on Metal1, mirrored left and right
array set strap {D0 {84.0 85.0} DC0 {86.5 87.5} VGD {89.0 90.0} VDD {91.5 93.5}}
set vss_strap {96.0 98.0}

# HELPERS
proc grid {value} {
  return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
  set left [grid [expr {min($x1, $x2)}]]
  set right [grid [expr {max($x1, $x2)}]]
  set bottom [grid [expr {min($y1, $y2)}]]
  set top [grid [expr {max($y1, $y2)}]]
  box values ${left}um ${bottom}um ${right}um ${top}um
  paint $layer
}

proc tag {name layer x y} {
  set x [grid $x]
  set y [grid $y]
  box values ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
}

proc unit {x y} {
  box values 0 0 0 0
  getcell npn13G2 child 0 0 parent [grid $x]um [grid $y]um
}

# Stacked vias over a square pad, from one metal up to another
proc stack {x y half from to} {
  set pad [expr {$half + 0.15}]
  set started 0
  foreach {metal via} {m1 via1 m2 via2 m3 via3 m4 via4 m5 {}} {
    if {$metal eq $from} { set started 1 }
    if {!$started} continue
    rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    if {$metal eq $to} break
    rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
  }
}

# Emitter of a kit unit, from its Metal2 pad up to the metal named
proc emitter_stack {x y top} {
  foreach {via metal} {via2 m3 via3 m4 via4 m5} {
    rect $via [expr {$x - 0.65}] [expr {$y - 0.5}] [expr {$x + 0.65}] [expr {$y + 0.5}]
    rect $metal [expr {$x - 0.8}] [expr {$y - 0.65}] [expr {$x + 0.8}] [expr {$y + 0.65}]
    if {$metal eq $top} return
  }
  rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
  rect via5 [expr {$x - 0.73}] [expr {$y - 0.73}] [expr {$x + 0.73}] [expr {$y + 0.73}]
}

# HV NMOS with nf gates, active from x0 and from y0 away from the array (side 1 up, -1 down).
# Sources on Metal1 toward the array, drains on Metal2 beyond the gate bar, body tie outermost.
proc mos {x0 y0 side nf width length} {
  global tie_offset
  set pitch [expr {$length + 0.38}]
  set span [expr {0.68 + $nf * $length + ($nf - 1) * 0.38}]
  set x1 [expr {$x0 + $span}]
  set Y [list apply {{y0 side y} {expr {$y0 + $side * $y}}} $y0 $side]

  rect hvndiff $x0 [{*}$Y 0] $x1 [{*}$Y $width]
  for {set k 0} {$k <= $nf} {incr k} {
    set xc [expr {$x0 + 0.07 + $k * $pitch}]
    rect hvndc $xc [{*}$Y 0.07] [expr {$xc + 0.16}] [{*}$Y [expr {$width - 0.07}]]
    rect m1 [expr {$xc - 0.05}] [{*}$Y 0.07] [expr {$xc + 0.21}] [{*}$Y [expr {$width - 0.07}]]
    if {$k % 2 == 0} {
      rect m1 [expr {$xc - 0.05}] [{*}$Y -1.0] [expr {$xc + 0.21}] [{*}$Y 0.07]
    } else {
      rect via1 [expr {$xc - 0.02}] [{*}$Y 0.3] [expr {$xc + 0.18}] [{*}$Y [expr {$width - 0.3}]]
      rect m2 [expr {$xc - 0.05}] [{*}$Y 0.2] [expr {$xc + 0.21}] [{*}$Y [expr {$width + 1.2}]]
    }
  }
  for {set j 0} {$j < $nf} {incr j} {
    set xg [expr {$x0 + 0.34 + $j * $pitch}]
    set middle [expr {$xg + $length / 2.0}]
    rect poly $xg [{*}$Y -0.2] [expr {$xg + $length}] [{*}$Y [expr {$width + 0.7}]]
    rect pc [expr {$middle - 0.14}] [{*}$Y [expr {$width + 0.42}]] [expr {$middle + 0.14}] [{*}$Y [expr {$width + 0.58}]]
  }
  rect poly [expr {$x0 + 0.34}] [{*}$Y [expr {$width + 0.3}]] [expr {$x1 - 0.34}] [{*}$Y [expr {$width + 0.7}]]

  # buses: source, gate, drain, tie
  rect m1 $x0 [{*}$Y -1.6] $x1 [{*}$Y -0.6]
  rect m1 $x0 [{*}$Y [expr {$width + 0.25}]] $x1 [{*}$Y [expr {$width + 0.75}]]
  rect m2 $x0 [{*}$Y [expr {$width + 1.0}]] $x1 [{*}$Y [expr {$width + 2.5}]]
  rect hvpsd [expr {$x0 - 0.4}] [{*}$Y $tie_offset] [expr {$x1 + 0.4}] [{*}$Y [expr {$tie_offset + 0.5}]]
  rect hvpsc $x0 [{*}$Y [expr {$tie_offset + 0.17}]] $x1 [{*}$Y [expr {$tie_offset + 0.33}]]
}

proc role {i j} {
  global half_columns half_rows range1_pairs
  if {abs($i) > $half_columns || abs($j) > $half_rows} { return D }
  if {$i == 0 && $j == 0} { return C }
  foreach pair $range1_pairs {
    if {abs($i) == [lindex $pair 0] && abs($j) == [lindex $pair 1]} { return B }
  }
  return A
}

# START
drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load splitter
select top cell

set active_right [expr {$half_columns * $px}]
set active_top [expr {$half_rows * $py}]
set dummy_column [expr {$half_columns + 1}]
set dummy_row [expr {$half_rows + 1}]

# UNIT ARRAY
for {set i -$dummy_column} {$i <= $dummy_column} {incr i} {
  for {set j -$dummy_row} {$j <= $dummy_row} {incr j} {
    set x [expr {$i * $px}]
    set y [expr {$j * $py}]
    unit $x $y
    set kind [role $i $j]
    if {$kind eq "D"} {
      # collector, base and emitter shorted to VSS
      rect m1 [expr {$x - 0.975}] [expr {$y - 1.25}] [expr {$x + 0.975}] [expr {$y + 1.26}]
      if {$j == $dummy_row} {
        rect m1 [expr {$x - 0.4}] [expr {$y + 1.2}] [expr {$x + 0.4}] [expr {$ring_top + 0.3}]
      } elseif {$j == -$dummy_row} {
        rect m1 [expr {$x - 0.4}] [expr {$ring_bottom - 0.3}] [expr {$x + 0.4}] [expr {$y - 1.2}]
      } elseif {$i > 0} {
        rect m1 [expr {$x + 0.9}] [expr {$y - 0.4}] [expr {$ring_x + 0.3}] [expr {$y + 0.4}]
      } else {
        rect m1 [expr {-$ring_x - 0.3}] [expr {$y - 0.4}] [expr {$x - 0.9}] [expr {$y + 0.4}]
      }
      continue
    }
    emitter_stack $x $y m6
    set u [expr {$x + $bus_offset($kind)}]
    rect m1 [expr {$x + 0.9}] [expr {$y + 1.02}] [expr {$u + 0.25}] [expr {$y + 1.5}]
    rect via1 [expr {$u - 0.15}] [expr {$y + 1.1}] [expr {$u + 0.15}] [expr {$y + 1.42}]
    rect via2 [expr {$u - 0.15}] [expr {$y + 1.1}] [expr {$u + 0.15}] [expr {$y + 1.42}]
    rect m2 [expr {$u - 0.25}] [expr {$y + 1.02}] [expr {$u + 0.25}] [expr {$y + 1.52}]
  }
}

# BASE RAILS AND STRAPS
for {set j -$half_rows} {$j <= $half_rows} {incr j} {
  set y [expr {$j * $py}]
  rect m1 [expr {-$active_right - 1.0}] [expr {$y - 1.9}] [expr {$active_right + 1.0}] [expr {$y - 1.01}]
}
for {set g -$half_columns} {$g < $half_columns} {incr g} {
  set x [expr {$g * $px + $base_strap}]
  rect m2 $x $base_bar_bottom [expr {$x + 0.4}] [expr {$base_bar_top + 0.6}]
  for {set j -$half_rows} {$j <= $half_rows} {incr j} {
    set y [expr {$j * $py}]
    rect via1 [expr {$x + 0.05}] [expr {$y - 1.75}] [expr {$x + 0.35}] [expr {$y - 1.15}]
  }
}
set base_left [expr {-$half_columns * $px + $base_strap}]
set base_right [expr {($half_columns - 1) * $px + $base_strap + 0.4}]
rect m2 $base_left $base_bar_bottom $base_right [expr {$base_bar_bottom + 0.6}]
rect m2 $base_left $base_bar_top $base_right [expr {$base_bar_top + 0.6}]

# COLLECTOR BUSES AND TRUNKS
set trunk_left [expr {-$active_right + 1.0}]
set trunk_right [expr {$active_right + 4.0}]
foreach side {1 -1} {
  foreach trunk [list $nb_trunk $na_trunk] {
    rect m4 $trunk_left [expr {$side * [lindex $trunk 0]}] $trunk_right [expr {$side * [lindex $trunk 1]}]
  }
}
for {set g -$half_columns} {$g <= $half_columns} {incr g} {
  foreach kind {A B} trunk [list $na_trunk $nb_trunk] {
    set u [expr {$g * $px + $bus_offset($kind)}]
    set reach [lindex $trunk 1]
    rect m3 [expr {$u - 0.4}] -$reach [expr {$u + 0.4}] $reach
    foreach side {1 -1} {
      rect via3 [expr {$u - 0.3}] [expr {$side * ([lindex $trunk 0] + 0.3)}] [expr {$u + 0.3}] [expr {$side * ($reach - 0.3)}]
    }
  }
}
set nc_x $bus_offset(C)
rect m3 [expr {$nc_x - 0.4}] [expr {-$mos_row + 0.4}] [expr {$nc_x + 0.4}] 1.52

# EMITTER STRAPS
# A TopMetal1 plate over the active array, and TopMetal2 plates on it either side of a
# channel down the centre column. The feed comes up the channel and meets both plates
# only above Range 2's unit, so the array is fed from its centre. The channel leaves
# 5 um to the plates (TM2.bR).
set plate_x [expr {$active_right + 2.3}]
set plate_y [expr {$active_top + 2.3}]
set channel 7.4
set feed_end [expr {-$mos_row - $tie_offset - 0.5}]
rect m6 -$plate_x -$plate_y $plate_x $plate_y
foreach sx {1 -1} {
  rect m7 [expr {$sx * $channel}] -$plate_y [expr {$sx * $plate_x}] $plate_y
  for {set i 2} {$i <= $half_columns} {incr i} {
    set x [expr {$sx * $i * $px}]
    rect via6 [expr {$x - 1.93}] -$plate_y [expr {$x + 1.93}] $plate_y
  }
}
rect m7 -$channel -2.3 $channel 2.3
rect via6 -$channel -2.3 $channel 2.3
rect m7 -2.3 $feed_end 2.3 0

# Holes between units keep every plate under the 30 um that needs slits (Slt.c)
set tm1_holes {1.5 5.5 9.5}
set tm2_holes {2.5 6.5 9.5}
foreach sx {1 -1} {
  foreach sy {1 -1} {
    foreach row {0.5 4.5} {
      set y [expr {$sy * $row * $py}]
      foreach layer {m6 m7} columns [list $tm1_holes $tm2_holes] {
        foreach column $columns {
          set x [expr {$sx * $column * $px}]
          box values [grid [expr {$x - 1.4}]]um [grid [expr {$y - 1.4}]]um [grid [expr {$x + 1.4}]]um [grid [expr {$y + 1.4}]]um
          erase $layer
        }
      }
    }
  }
}

# SUBSTRATE RING
set ring_top_out [expr {$ring_top + 0.6}]
set ring_bottom_out [expr {$ring_bottom - 0.6}]
set ring_x_out [expr {$ring_x + 0.6}]
foreach sx {1 -1} {
  rect psd [expr {$sx * $ring_x}] $ring_bottom_out [expr {$sx * $ring_x_out}] $ring_top_out
  rect psc [expr {$sx * ($ring_x + 0.22)}] [expr {$ring_bottom_out + 0.22}] [expr {$sx * ($ring_x + 0.38)}] [expr {$ring_top_out - 0.22}]
  rect m1 [expr {$sx * $ring_x}] $ring_bottom_out [expr {$sx * $ring_x_out}] $ring_top_out
  rect m1 [expr {$sx * $ring_x}] -1.0 [expr {$sx * [lindex $vss_strap 1]}] 1.0
}
foreach {inner outer} [list $ring_top $ring_top_out $ring_bottom $ring_bottom_out] {
  rect psd -$ring_x_out $inner $ring_x_out $outer
  set middle [expr {($inner + $outer) / 2.0}]
  rect psc [expr {-$ring_x_out + 0.22}] [expr {$middle - 0.08}] [expr {$ring_x_out - 0.22}] [expr {$middle + 0.08}]
  rect m1 -$ring_x_out $inner $ring_x_out $outer
}

# DUMP CASCODES AND FIRST CASCODES
# Each MD0 quarter has 50 fingers, so the four give the schematic's 200. Quarters and
# their QD0 units sit at the four corners, the same distance from Range 2's unit.
set quarter_left -58.0
set quarter_right 16.2
foreach side {1 -1} {
  set y0 [expr {$side * $mos_row}]
  mos $quarter_left $y0 $side 50 10 0.45
  mos $quarter_right $y0 $side 50 10 0.45
}
set md1_left -8.45
mos $md1_left $mos_row 1 20 10 0.45
set mc_left {-11.7 -3.67 4.36}
foreach x0 $mc_left {
  mos $x0 -$mos_row -1 8 5 0.5
}

# shared bars: VGD and VDD across the top, ties across both rows
set tie_y [expr {$mos_row + $tie_offset}]
set strap_outer [lindex $vss_strap 1]
foreach side {1 -1} {
  rect m1 -$strap_outer [expr {$side * ($tie_y + 0.05)}] $strap_outer [expr {$side * ($tie_y + 0.45)}]
}
rect m1 [lindex $strap(VGD) 1] [expr {$mos_row + 10.25}] [expr {-[lindex $strap(VGD) 1]}] [expr {$mos_row + 10.75}]
rect m2 [lindex $strap(VDD) 1] [expr {$mos_row + 11.0}] [expr {-[lindex $strap(VDD) 1]}] [expr {$mos_row + 12.5}]
rect m1 -11.7 [expr {-$mos_row - 5.25}] 11.7 [expr {-$mos_row - 5.75}]

# bottom quarters reach the side straps on their own bars
foreach sx {1 -1} {
  set inner [expr {$sx * 16.2}]
  rect m1 [expr {$sx * [lindex $strap(VGD) 1]}] [expr {-$mos_row - 10.25}] $inner [expr {-$mos_row - 10.75}]
  rect m2 [expr {$sx * [lindex $strap(VDD) 1]}] [expr {-$mos_row - 11.0}] $inner [expr {-$mos_row - 12.5}]
}

# DC0: source bars out to the straps, and across the top over MD1
foreach side {1 -1} {
  foreach sx {1 -1} {
    set outer [expr {$sx * [lindex $strap(DC0) 1]}]
    rect m1 $outer [expr {$side * ($mos_row - 1.6)}] [expr {$sx * 58.0}] [expr {$side * ($mos_row - 0.6)}]
    stack [expr {$sx * 87.0}] [expr {$side * ($mos_row - 1.1)}] 0.3 m1 m3
  }
}
foreach sx {1 -1} {
  stack [expr {$sx * 18.0}] [expr {$mos_row - 1.1}] 0.3 m1 m3
}
rect m3 -18.45 [expr {$mos_row - 1.55}] 18.45 [expr {$mos_row - 0.65}]

# side straps
foreach sx {1 -1} {
  foreach {name low high} [list D0 $d0_run_bottom $d0_run DC0 [expr {-$mos_row}] $mos_row \
      VGD [expr {-$mos_row - 10.75}] [expr {$mos_row + 10.75}] VDD [expr {-$mos_row - 12.5}] [expr {$mos_row + 12.5}]] {
    rect m3 [expr {$sx * [lindex $strap($name) 0]}] [expr {$low - 0.4}] [expr {$sx * [lindex $strap($name) 1]}] [expr {$high + 0.4}]
  }
  rect m1 [expr {$sx * [lindex $vss_strap 0]}] [expr {-$tie_y - 0.45}] [expr {$sx * $strap_outer}] [expr {$tie_y + 0.45}]
  set gate_x [expr {$sx * 89.5}]
  foreach side {1 -1} {
    stack $gate_x [expr {$side * ($mos_row + 10.45)}] 0.15 m1 m3
    set drain_x [expr {$sx * 92.5}]
    rect via2 [expr {$drain_x - 0.8}] [expr {$side * ($mos_row + 11.2)}] [expr {$drain_x + 0.8}] [expr {$side * ($mos_row + 12.3)}]
  }
}

# cascode sources to their trunks, NC straight down its bus
set na_middle [expr {-([lindex $na_trunk 0] + [lindex $na_trunk 1]) / 2.0}]
set nb_middle [expr {-([lindex $nb_trunk 0] + [lindex $nb_trunk 1]) / 2.0}]
foreach x [list [expr {-$px}] 0.0] trunk [list $na_middle $nb_middle] {
  stack $x [expr {-$mos_row + 1.1}] 0.15 m1 m2
  rect m2 [expr {$x - 0.3}] [expr {-$mos_row + 1.1}] [expr {$x + 0.3}] $trunk
  stack $x $trunk 0.3 m2 m4
}
stack $nc_x [expr {-$mos_row + 1.1}] 0.15 m1 m3

# DUMP TRANSISTORS
# QD0 (Nx = 4) is drawn as four Nx = 1 units in parallel, one beside each MD0 quarter
foreach side {1 -1} {
  foreach sx {1 -1} {
    set x [expr {$sx * 37.0}]
    set y [expr {$side * $dump_row}]
    unit $x $y
    emitter_stack $x $y m4
    rect m4 [expr {$x - 0.8}] $y [expr {$x + 0.8}] [expr {$side * ([lindex $na_trunk 0] + 1.0)}]
    if {$side > 0} {
      rect m1 [expr {$x - 0.4}] [expr {$y + 1.02}] [expr {$x + 0.4}] [expr {$mos_row - 1.4}]
      set run $d0_run
    } else {
      rect m1 [expr {$x + 0.9}] [expr {$y + 1.02}] [expr {$x + 2.2}] [expr {$y + 1.5}]
      rect m1 [expr {$x + 1.7}] [expr {-$mos_row + 1.4}] [expr {$x + 2.2}] [expr {$y + 1.5}]
      set run $d0_run_bottom
    }
    rect m1 [expr {$x - 2.6}] [expr {$y - 1.5}] [expr {$x - 0.5}] [expr {$y - 1.01}]
    rect m1 [expr {$x - 2.6}] [expr {$run - 0.35}] [expr {$x - 2.0}] [expr {$y - 1.01}]
    stack [expr {$x - 2.3}] $run 0.15 m1 m3
    if {$side < 0} {
      rect m3 [expr {$x - 2.3}] [expr {$run - 0.4}] [expr {$sx * [lindex $strap(D0) 1]}] [expr {$run + 0.4}]
    }
  }
}
rect m3 [expr {-[lindex $strap(D0) 1]}] [expr {$d0_run - 0.4}] [lindex $strap(D0) 1] [expr {$d0_run + 0.4}]

# QD1 beside MD1, emitter down to the inner trunk on Metal5
unit 0 $dump_row
emitter_stack 0 $dump_row m5
rect m5 -0.8 [expr {[lindex $nb_trunk 0] + 0.2}] 0.8 $dump_row
rect via4 -0.6 [expr {[lindex $nb_trunk 0] + 0.3}] 0.6 [expr {[lindex $nb_trunk 1] - 0.3}]
rect m1 -0.4 [expr {$dump_row + 1.02}] 0.4 [expr {$mos_row - 1.4}]
rect m1 -2.6 [expr {$dump_row - 1.5}] -0.5 [expr {$dump_row - 1.01}]
rect m1 -2.6 [expr {$dump_row - 4.5}] -2.0 [expr {$dump_row - 1.01}]

# PORTS
tag IIN m7 0 [expr {$feed_end + 1.0}]
tag BASE m2 0 [expr {$base_bar_bottom + 0.3}]
tag OUT0 m2 [expr {[lindex $mc_left 0] + 3.67}] [expr {-$mos_row - 5.0 - 1.75}]
tag OUT1 m2 [expr {[lindex $mc_left 1] + 3.67}] [expr {-$mos_row - 5.0 - 1.75}]
tag OUT2 m2 [expr {[lindex $mc_left 2] + 3.67}] [expr {-$mos_row - 5.0 - 1.75}]
tag VG m1 0 [expr {-$mos_row - 5.5}]
tag VGD m1 0 [expr {$mos_row + 10.5}]
tag D0 m3 0 $d0_run
tag D1 m1 -2.3 [expr {$dump_row - 4.0}]
tag NA m4 0 [expr {([lindex $na_trunk 0] + [lindex $na_trunk 1]) / 2.0}]
tag NB m4 12.0 [expr {([lindex $nb_trunk 0] + [lindex $nb_trunk 1]) / 2.0}]
tag NC m3 $nc_x [expr {-$ring_top - 3.0}]
tag VDD m2 0 [expr {$mos_row + 11.75}]
tag VSS m1 0 [expr {$ring_top + 0.05}]

# OUTPUT
file mkdir [file dirname $output]
gds write $output
quit -noprompt
