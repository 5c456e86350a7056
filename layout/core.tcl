# rakmono core: unit source array and divider in common centroid

set out build/layout

# Coordinates are in um, the origin is the array centre. Magic's internal grid is 5 nm here.
proc u {x} {return [expr {round($x * 200)}]}
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# via helpers, each with its own metal pads
proc via1 {x y {h 0.26}} {
    rect metal1 [expr {$x-0.16}] [expr {$y-$h/2-0.09}] [expr {$x+0.16}] [expr {$y+$h/2+0.09}]
    rect metal2 [expr {$x-0.2}] [expr {$y-$h/2-0.09}] [expr {$x+0.2}] [expr {$y+$h/2+0.09}]
    rect via1 [expr {$x-0.13}] [expr {$y-$h/2}] [expr {$x+0.13}] [expr {$y+$h/2}]
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.25}] [expr {$y-0.3}] [expr {$x+0.25}] [expr {$y+0.3}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.3}] [expr {$x+0.25}] [expr {$y+0.3}]
    rect via2 [expr {$x-0.18}] [expr {$y-0.2}] [expr {$x+0.18}] [expr {$y+0.2}]
}
proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.3}] [expr {$x+0.25}] [expr {$y+0.3}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.3}] [expr {$x+0.25}] [expr {$y+0.3}]
    rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}
proc pin {name layer x1 y1 x2 y2 index} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $index
}

# kit devices
proc device {w l nf} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $w l $l nf $nf guard 0 topc 1 botc 0]
    load $cell
    select top cell
    set ::bbox($cell) [box values]
    return $cell
}
set quarter [device 14 2 10]
set pair [device 14 2 2]
set unit [device 3 3 1]
load core -silent
snap internal

# place a device with its origin at x y, upright (0), mirrored in y (v) or turned (180)
proc place {cell x y orient} {
    lassign $::bbox($cell) x1 y1 x2 y2
    switch $orient {
        0 {set lx [expr {[u $x] + $x1}]; set ly [expr {[u $y] + $y1}]}
        v {set lx [expr {[u $x] + $x1}]; set ly [expr {[u $y] - $y2}]}
        180 {set lx [expr {[u $x] - $x2}]; set ly [expr {[u $y] - $y2}]}
    }
    box values $lx $ly $lx $ly
    if {$orient eq "0"} {getcell $cell} else {getcell $cell $orient}
    select clear
}

# Floor plan of the main array
#   8 x 8 quarters of 10 fingers, a centre column of finger pairs (reference group A in rows 3
#   and 4, group B in rows 2 and 5), a dummy row above and below, a dummy pair column at each
#   side, the divider in a band across the centre. Bottom rows are the top rows mirrored in y.
set pitch_x 24.5          ;# quarter 23.55 um wide, 1.3 um between diffusions
set pitch_y 16.0          ;# quarter 14.8 um tall, gap holds the vbp line and an n-tap strip
set row3_y 21.0           ;# clears the divider band and its n-tap strip
set finger 2.29           ;# the generator's finger pitch at L 2
proc column_x {c} {
    if {$c < 4} {return [expr {-(3.1 + $::pitch_x/2 + (3-$c)*$::pitch_x)}]}
    return [expr {-[column_x [expr {7-$c}]]}]
}
set side_x [expr {[column_x 7] + $pitch_x/2 + 3.1}]
set ring_x [expr {$side_x + 3.3}]
set top_y [expr {$row3_y + 4*$pitch_y}]
set ring_y [expr {$top_y + 8.25}]

# rows: name, centre y, mirrored, active
set rows {}
lappend rows [list dummy $top_y 0 0]
for {set r 0} {$r < 4} {incr r} {lappend rows [list $r [expr {$row3_y + (3-$r)*$pitch_y}] 0 1]}
for {set r 4} {$r < 8} {incr r} {lappend rows [list $r [expr {-($row3_y + ($r-4)*$pitch_y)}] 1 1]}
lappend rows [list dummy [expr {-$top_y}] 1 0]

# local y in a row, mirrored for the bottom half
proc ry {yc flip y} {return [expr {$flip ? $yc - $y : $yc + $y}]}

# Source i has slot (r, c) in the top-left quadrant and its three mirror images, so a linear
# gradient in either axis cancels. Each column carries four n tracks on metal3, one per row pair.
proc source_of {row col} {
    set r [expr {$row < 4 ? $row : 7 - $row}]
    set c [expr {$col < 4 ? $col : 7 - $col}]
    return [expr {4*$r + $c}]
}
proc track_x {col row} {
    set r [expr {$row < 4 ? $row : 7 - $row}]
    set offset [expr {-1.95 + 1.3*$r}]
    return [expr {[column_x $col] + ($col < 4 ? $offset : -$offset)}]
}

# strap heights in a row (local y, upright): vbp over the gate contacts, two vdd lines, one drain strap
set vbp_line {7.0 7.46}
set vdd_lines {{-5.5 -4.5} {3.1 4.1}}
set drain_y -0.6
proc mid {line} {return [expr {([lindex $line 0] + [lindex $line 1])/2}]}

# stripes of a device at x: all source and drain contacts on metal1
proc stripes {x nf} {
    set s {}
    for {set k 0} {$k <= $nf} {incr k} {lappend s [expr {$x + ($k - $nf/2.0)*$::finger}]}
    return $s
}

# gate bar joining the finger contacts, widened for vias
proc gate_bar {x nf yc flip} {
    set half [expr {$nf*$::finger/2.0 - 0.165}]
    rect metal1 [expr {$x-$half}] [ry $yc $flip 7.025] [expr {$x+$half}] [ry $yc $flip 7.44]
}

# a dummy: every stripe and the gates shorted on metal1, stripes on both vdd lines
proc dummy_device {x nf yc flip} {
    set half [expr {$nf*$::finger/2.0 + 0.115}]
    rect metal1 [expr {$x-$half}] [ry $yc $flip 6.8] [expr {$x+$half}] [ry $yc $flip 7.44]
    foreach s [stripes $x $nf] {
        foreach line $::vdd_lines {via1 $s [ry $yc $flip [mid $line]] 0.58}
    }
}

# metal3 pads from both vdd lines up to the vdd plate, beside the column's n tracks
proc vdd_pads {x yc flip} {
    foreach side {-1 1} {
        set x1 [expr {$x + $side*3.5}]
        set x2 [expr {$x + $side*10.5}]
        rect metal3 $x1 [ry $yc $flip -5.5] $x2 [ry $yc $flip 4.1]
        foreach line $::vdd_lines {
            rect via2 [expr {$x1 + $side*0.1}] [ry $yc $flip [expr {[lindex $line 0]+0.1}]] [expr {$x2 - $side*0.1}] [ry $yc $flip [expr {[lindex $line 1]-0.1}]]
        }
        rect via3 [expr {$x1 + $side*0.1}] [ry $yc $flip -3.5] [expr {$x2 - $side*0.1}] [ry $yc $flip 2.0]
    }
}

# n-tap strip contacts, kept off the ring's mcon and joined to its local interconnect
proc tap_strip {y} {
    set x [expr {$::ring_x - 0.7}]
    rect nsubdiffcont [expr {-$x}] [expr {$y-0.085}] $x [expr {$y+0.085}]
    foreach side {-1 1} {rect locali [expr {$side*($x-0.3)}] [expr {$y-0.085}] [expr {$side*$::ring_x}] [expr {$y+0.085}]}
}

# reference groups: rows of their pairs, and the x of their drain track
set reference {A {3 4} 0 B {2 5} 1.0}
foreach {group members x} $reference {
    foreach r $members {set ref_group($r) $group}
    set ref_x($group) $x
    set ref_fingers($group) 0
}

# Main array
set dummy_fingers 0
foreach row $rows {
    lassign $row name yc flip active
    set orient [expr {$flip ? "v" : "0"}]

    # row lines: vdd across the whole row, vbp over the gates of active rows
    foreach line $vdd_lines {
        rect metal2 [expr {-$ring_x-0.45}] [ry $yc $flip [lindex $line 0]] [expr {$ring_x+0.45}] [ry $yc $flip [lindex $line 1]]
        foreach side {-1 1} {via1 [expr {$side*($ring_x+0.18)}] [ry $yc $flip [mid $line]]}
    }
    if {$active} {
        rect metal2 [expr {-$ring_x-3.3}] [ry $yc $flip [lindex $vbp_line 0]] [expr {$ring_x+3.3}] [ry $yc $flip [lindex $vbp_line 1]]
        foreach side {-1 1} {via2 [expr {$side*($ring_x+3.0)}] [ry $yc $flip [mid $vbp_line]]}
    }

    # n-tap strip in the gap beyond the gate contacts (latch-up reach is 15 um)
    if {$active} {
        rect nsubdiff [expr {-$ring_x}] [ry $yc $flip 7.75] $ring_x [ry $yc $flip 8.15]
        tap_strip [ry $yc $flip 7.95]
    }

    # side dummies
    foreach x [list [expr {-$side_x}] $side_x] {
        place $pair $x $yc $orient
        dummy_device $x 2 $yc $flip
        incr dummy_fingers 2
    }

    # centre column: reference pairs, dummies elsewhere
    place $pair 0 $yc $orient
    if {[info exists ref_group($name)]} {
        set group $ref_group($name)
        set x $ref_x($group)
        gate_bar 0 2 $yc $flip
        foreach g {-1.145 1.145} {via1 $g [ry $yc $flip [mid $vbp_line]]}
        foreach s [stripes 0 2] k {0 1 2} {
            if {$k == 1} {
                via1 $s [ry $yc $flip $drain_y]
                rect metal2 -0.6 [ry $yc $flip [expr {$drain_y-0.4}]] [expr {max(0.6, $x+0.25)}] [ry $yc $flip [expr {$drain_y+0.4}]]
                via2 $x [ry $yc $flip $drain_y]
            } else {
                foreach line $vdd_lines {via1 $s [ry $yc $flip [mid $line]] 0.58}
            }
        }
        incr ref_fingers($group) 2
    } else {
        dummy_device 0 2 $yc $flip
        incr dummy_fingers 2
    }

    # quarters
    for {set c 0} {$c < 8} {incr c} {
        set x [column_x $c]
        place $quarter $x $yc $orient
        vdd_pads $x $yc $flip
        if {!$active} {
            dummy_device $x 10 $yc $flip
            incr dummy_fingers 10
            continue
        }
        gate_bar $x 10 $yc $flip
        foreach s [stripes $x 10] k {0 1 2 3 4 5 6 7 8 9 10} {
            if {$k % 2} {
                via1 $s [ry $yc $flip $drain_y]
            } else {
                foreach line $vdd_lines {via1 $s [ry $yc $flip [mid $line]] 0.58}
            }
            if {$k < 10} {via1 [expr {$s + $finger/2}] [ry $yc $flip [mid $vbp_line]]}
        }
        rect metal2 [expr {$x-9.4}] [ry $yc $flip [expr {$drain_y-0.4}]] [expr {$x+9.4}] [ry $yc $flip [expr {$drain_y+0.4}]]
        via2 [track_x $c $name] [ry $yc $flip $drain_y]
        lappend quarters([source_of $name $c]) [list $c $name]
    }
}

# n tracks: every track runs the same length, from row 0 down through the bus channel, and every
# bus spans the array, so each n[i] carries two equal tracks and one equal bus
set bus_y0 [expr {-($ring_y + 3.25)}]
set bus_pitch 1.2
set track_top [expr {$row3_y + 3*$pitch_y - 0.1}]
set track_bottom [expr {$bus_y0 - 15*$bus_pitch - 0.5}]
set bus_x [expr {[column_x 7] + 2.7}]
for {set i 0} {$i < 16} {incr i} {
    set y [expr {$bus_y0 - $i*$bus_pitch}]
    rect metal4 [expr {-$bus_x}] [expr {$y-0.3}] $bus_x [expr {$y+0.3}]
    foreach slot $quarters($i) {
        lassign $slot c r
        if {$r >= 4} continue
        set x [track_x $c $r]
        rect metal3 [expr {$x-0.25}] $track_bottom [expr {$x+0.25}] $track_top
        via3 $x $y
    }
}

# reference drains: group A's track at x 0, group B's beside it up to row 2
foreach {group members x} $reference {
    set top [expr {$row3_y + (3 - [lindex $members 0])*$pitch_y - 0.1}]
    rect metal3 [expr {$x-0.25}] $track_bottom [expr {$x+0.25}] $top
}

# Divider: two rows of 32 units across the centre, the lower row the upper turned by 180 degrees.
# Units j, 31-j of both rows form a group whose centroid is the array centre. Groups go to the
# branches interleaved; the last group holds b1 on a diagonal, b0 and the terminating unit.
set unit_pitch 5.0        ;# unit 3.6 um wide, stripes of the two rows 0.79 um apart
set unit_y 5.8            ;# clears the eight branch lines between the rows
set unit_dummy_y 10.4      ;# unit rows 4.6 um apart
proc unit_x {j} {return [expr {($j - 15.5)*$::unit_pitch - $::unit_pitch/4}]}
set groups {b5 b4 b5 b3 b5 b4 b5 b2 b5 b4 b5 b3 b5 b4 b5}
set lines {div b5 b4 b3 b2 b1 b0 bt}
proc line_y {name} {return [expr {3.15 - 0.9*[lsearch $::lines $name]}]}
for {set j 0} {$j < 15} {incr j} {
    set g [lindex $groups $j]
    foreach k [list $j [expr {31-$j}]] {set upper($k) $g; set lower($k) $g}
}
set upper(15) b1; set lower(16) b1
set upper(16) b0; set lower(15) bt
set line_end [expr {$ring_x + 4.5}]
foreach name $lines {
    set y [line_y $name]
    rect metal2 [expr {[unit_x 0] - 2.0}] [expr {$y-0.2}] $line_end [expr {$y+0.2}]
}

# active units: source stripe to div, drain stripe to its branch line
set unit_count 0
for {set j 0} {$j < 32} {incr j} {
    foreach half {upper lower} {
        if {$half eq "upper"} {
            set x [unit_x $j]; set y $unit_y; set orient 0; set dir 1
        } else {
            set x [expr {[unit_x $j] + $unit_pitch/2}]; set y [expr {-$unit_y}]; set orient 180; set dir -1
        }
        place $unit $x $y $orient
        set branch [set ${half}($j)]
        foreach s [list [expr {$x - $dir*1.645}] [expr {$x + $dir*1.645}]] net [list div $branch] {
            set ly [line_y $net]
            rect metal1 [expr {$s-0.16}] [expr {$ly - $dir*0.22}] [expr {$s+0.16}] [expr {$y - $dir*1.58}]
            via1 $s $ly
        }
        via1 $x [expr {$y + $dir*1.73}]
        lappend units($branch) $x
        incr unit_count
    }
}

# vbc: a gate bar on each row, joined on metal3 beyond the last column's tracks
set vbc_x [expr {[column_x 7] + 7.15}]
foreach dir {1 -1} {
    set shift [expr {$dir > 0 ? 0 : $unit_pitch/2}]
    rect metal1 [expr {[unit_x 0] + $shift - 1.48}] [expr {$dir*($unit_y+1.525)}] [expr {[unit_x 31] + $shift + 1.48}] [expr {$dir*($unit_y+1.94)}]
    set end [expr {$dir > 0 ? $vbc_x + 0.3 : $line_end}]
    rect metal2 [expr {[unit_x 0] + $shift - 1.6}] [expr {$dir*($unit_y+1.48)}] $end [expr {$dir*($unit_y+1.98)}]
    via2 $vbc_x [expr {$dir*($unit_y+1.73)}]
}
rect metal3 [expr {$vbc_x-0.25}] [expr {-($unit_y+2.03)}] [expr {$vbc_x+0.25}] [expr {$unit_y+2.03}]

# divider dummies: a full row above and below, two at each end of both unit rows, all on vdd
set unit_dummies 0
foreach dir {1 -1} {
    set orient [expr {$dir > 0 ? 0 : 180}]
    set shift [expr {$dir > 0 ? 0 : $unit_pitch/2}]
    set yd [expr {$dir*$unit_dummy_y}]
    for {set j -2} {$j < 34} {incr j} {
        place $unit [expr {[unit_x $j] + $shift}] $yd $orient
        incr unit_dummies
    }
    rect metal1 [expr {[unit_x -2] + $shift - 1.76}] [expr {$yd + $dir*1.3}] [expr {[unit_x 33] + $shift + 1.76}] [expr {$yd + $dir*1.755}]
    foreach j {-2 -1 32 33} {
        set x [expr {[unit_x $j] + $shift}]
        set y [expr {$dir*$unit_y}]
        place $unit $x $y $orient
        incr unit_dummies
        rect metal1 [expr {$x-1.76}] [expr {$y + $dir*1.3}] [expr {$x+1.76}] [expr {$y + $dir*1.755}]
        rect metal1 [expr {$x + $dir*1.3}] [expr {$y + $dir*1.5}] [expr {$x + $dir*1.76}] [expr {$yd - $dir*1.6}]
    }
}

# n-tap strips beside the band
foreach dir {1 -1} {
    rect nsubdiff [expr {-$ring_x}] [expr {$dir*12.75}] $ring_x [expr {$dir*13.15}]
    tap_strip [expr {$dir*12.95}]
}

# rings: n-tap on metal1 inside the well, substrate tap outside it
proc ring {layer cx cy a b} {
    rect $layer [expr {-$cx-$b}] [expr {$cy+$a}] [expr {$cx+$b}] [expr {$cy+$b}]
    rect $layer [expr {-$cx-$b}] [expr {-$cy-$a}] [expr {$cx+$b}] [expr {-$cy-$b}]
    rect $layer [expr {-$cx-$b}] [expr {-$cy-$b}] [expr {-$cx-$a}] [expr {$cy+$b}]
    rect $layer [expr {$cx+$a}] [expr {-$cy-$b}] [expr {$cx+$b}] [expr {$cy+$b}]
}
ring nsubdiff $ring_x $ring_y -0.35 0.45
ring locali $ring_x $ring_y -0.35 0.35
ring nsubdiffcont $ring_x $ring_y 0.1 0.27
ring metal1 $ring_x $ring_y -0.35 0.45
ring mcon $ring_x $ring_y -0.27 -0.1
set sub_x [expr {$ring_x + 1.5}]
set sub_y [expr {$ring_y + 1.5}]
ring psubdiff $sub_x $sub_y -0.3 0.3
ring locali $sub_x $sub_y -0.3 0.3
ring psubdiffcont $sub_x $sub_y -0.085 0.085
rect nwell [expr {-$ring_x-0.65}] [expr {-$ring_y-0.65}] [expr {$ring_x+0.65}] [expr {$ring_y+0.65}]

# vdd to the plate: the n-tap ring and the divider's dummy rows, between the column tracks
set gaps {}
for {set c 0} {$c < 3} {incr c} {lappend gaps [expr {([column_x $c] + [column_x [expr {$c+1}]])/2}]}
lappend gaps -7.6 [expr {[column_x 0] - 8.0}]
foreach x $gaps {
    foreach side {-1 1} {
        foreach dir {1 -1} {
            stack [expr {$side*$x}] [expr {$dir*($ring_y+0.18)}]
            stack [expr {$side*$x}] [expr {$dir*($unit_dummy_y+1.5275)}]
        }
    }
}

# vdd plate on metal4, fed along its top edge, where its pin lies.
# Drop between the reference and any main device, estimated by hand, for a budget of 0.3 mV:
#   The plate is 217 um by 188 um at 0.047 ohm/sq and the current is drawn evenly over it, which
#   at 1.6 mA gives a scale of 1.6 mA x 0.047 x 188 / 217 = 65 uV. The centre sits 3/8 of it (25 uV)
#   below the fed edge and the far edge 1/2 of it (33 uV). Each reference group's two pairs are
#   mirror images about the centre, so either group sits within 25 uV of every row.
#   A quarter's 25 uA crosses two pads of about 220 via3 and 70 via2 cuts (under 0.05 ohm, 1 uV)
#   and 24 via1 cuts of 4.5 ohm (0.19 ohm, 5 uV). A reference pair carries 5 uA in range 0 and
#   2.5 uA in range 1, in both groups, across 8 via1 cuts (0.56 ohm, 3 uV), and the metal2 lines
#   from the pads add under 2 uV.
#   Range 1 halves every current and so every term.
#   Worst difference, by hand: about 30 uV in range 0 and 15 uV in range 1.
rect metal4 [expr {-$ring_x-1.0}] [expr {-$ring_y-0.9}] [expr {$ring_x+1.0}] [expr {$ring_y+0.9}]

# vbp straps joining the rows' gate lines at both sides
set vbp_top [expr {$row3_y + 3*$pitch_y + 7.46}]
foreach side {-1 1} {
    rect metal3 [expr {$side*($ring_x+2.7)}] [expr {-$vbp_top}] [expr {$side*($ring_x+3.3)}] $vbp_top
}

# ports
pin vdd metal4 [expr {-$ring_x-1.0}] $ring_y [expr {$ring_x+1.0}] [expr {$ring_y+0.9}] 1
pin vbp metal3 [expr {$ring_x+2.7}] [expr {$vbp_top-1}] [expr {$ring_x+3.3}] $vbp_top 2
set index 3
foreach {group members x} $reference name {ref refb} {
    pin $name metal3 [expr {$x-0.25}] $track_bottom [expr {$x+0.25}] [expr {$track_bottom+1}] $index
    incr index
}
for {set i 15} {$i >= 0} {incr i -1} {
    set y [expr {$bus_y0 - $i*$bus_pitch}]
    pin "n\[$i\]" metal4 [expr {-$bus_x}] [expr {$y-0.3}] [expr {-$bus_x+1}] [expr {$y+0.3}] $index
    incr index
}
pin vbc metal2 [expr {$line_end-1}] [expr {-($unit_y+1.98)}] $line_end [expr {-($unit_y+1.48)}] $index
incr index
foreach name $lines {
    set y [line_y $name]
    pin $name metal2 [expr {$line_end-1}] [expr {$y-0.2}] $line_end [expr {$y+0.2}] $index
    incr index
}

# checks on the drawing itself
foreach {branch count} {b5 32 b4 16 b3 8 b2 4 b1 2 b0 1 bt 1} {
    if {[llength $units($branch)] != $count} {error "branch $branch has [llength $units($branch)] units"}
}
for {set i 0} {$i < 16} {incr i} {
    if {[llength $quarters($i)] != 4} {error "source $i has [llength $quarters($i)] quarters"}
}
foreach group {A B} {
    if {$ref_fingers($group) != 4} {error "reference group $group has $ref_fingers($group) fingers"}
}
puts "core: reference fingers $ref_fingers(A) and $ref_fingers(B), dummy fingers $dummy_fingers, divider units $unit_count, unit dummies $unit_dummies"

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "core: %.2f x %.2f um" [expr {($x2-$x1)/200.0}] [expr {($y2-$y1)/200.0}]]
file mkdir $out
gds write $out/core.gds
quit -noprompt
