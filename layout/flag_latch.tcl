# Flag latch layout

# The PMOS row sits under the VDD rail and the NMOS row over the VSS rail.
# Each column holds a PMOS over an NMOS that shares its gate. Their source,
# drain and gate lines run vertically on metal1 to horizontal metal2 tracks,
# one for each net other than a supply, which pass over both rows. The
# lines of the two devices of a column meet where they carry the same net
# and otherwise end apart. The READY half lies left of the axis and the LATE
# half is its mirror image on the right, with RDY and CLKD exchanged as in
# the schematic.

set cell flag_latch
set output build/gds/flag_latch.gds

# Geometry in microns
set pitch 1.36
set facing_pitch 1.86
set gate_offset 0.67
set row_gap 0.8
set nmos_top 2.6

# Columns from the left edge to the axis: the side of the gate line, then
# the PMOS and the NMOS, each as name, width, left strip, right strip and
# gate nets. A gate line runs beside a supply strip or a strip of its own
# net wherever it can, because a drain line beside its own gate line
# doubles their coupling, and no LATE_B line runs beside a READY_B line.
set ready_half {
    +1 MBR2P 3    READY    VDD     READY_B2 MBR2N 1    READY    VSS     READY_B2
    +1 MBR1P 0.84 READY_B2 VDD     READY_F  MBR1N 1    READY_B2 VSS     READY_F
    +1 MPRB  1.5  VDD      PR1     RDY      MNRB  1    VSS      NR1     RDY
    +1 MPRC  1.5  READY_B  PR1     CLKD     MNRC  1    NR1      NR2     CLKD
    +1 MPRD  1.5  READY_B  PR1     READY    MNRD  1    NR2      VSS     READY
    -1 MPRA  2    VDD      READY_B LATE_B   MNRA  1    NR1      READY_B LATE_B
    -1 MFRP  1.5  READY_F  LATE_B  READY_B  MFRN  0.65 READY_F  VSS     READY_B
}

# Mirror the READY half into the LATE half
set swaps {READY LATE READY_B LATE_B READY_B2 LATE_B2 READY_F LATE_F
    NR1 NL1 NR2 NL2 PR1 PL1 RDY CLKD CLKD RDY LATE_B READY_B LATE READY}
proc mirror {net} {
    global swaps
    if {[dict exists $swaps $net]} {
        return [dict get $swaps $net]
    }
    return $net
}
proc mirror_name {name} {
    return [string map {R L} [string range $name 0 2]][string range $name 3 end]
}
set late_half {}
foreach {side pname pwidth pleft pright pgate nname nwidth nleft nright ngate} $ready_half {
    set late_half [linsert $late_half 0 [expr {-$side}] \
        [mirror_name $pname] $pwidth [mirror $pright] [mirror $pleft] [mirror $pgate] \
        [mirror_name $nname] $nwidth [mirror $nright] [mirror $nleft] [mirror $ngate]]
}

# Tracks as height over the top of the NMOS row and the nets on it. The
# rows lie 0.8 um apart and the tracks run over them as well as between
# them, so that a line from a PMOS to an NMOS stays short. READY_B and
# LATE_B lie two tracks apart with the filter and buffer nets between them,
# because on adjacent tracks their coupling slowed the resolution of a 20 ps
# lead from 240 to 609 ps. RDY and CLKD run low, away from both, because a
# CLKD track beside READY_B slowed the grant to RDY alone.
set tracks {
    -1.25 CLKD
    -0.75 {NR1 NL1}
    -0.25 RDY
     0.4  {NR2 NL2}
     1.05 LATE_B
     1.55 {READY_F LATE_F READY_B2 LATE_B2}
     2.05 READY_B
     2.55 {READY LATE}
     3.05 {PR1 PL1}
}

# Units and painting
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Lay out the rows and the tracks
load $cell -silent
set pmos_bottom [expr {$nmos_top + $row_gap}]
set vss_y [expr {$nmos_top - 1.99}]
set vdd_y [expr {$pmos_bottom + 4.02}]
foreach {height row} $tracks {
    foreach net $row {
        set track_y($net) [expr {$nmos_top + $height}]
    }
}

# Lowest and highest points of a device's line to a track
proc line_span {type width line net} {
    global nmos_top pmos_bottom track_y
    if {$type eq "p"} {
        set low $pmos_bottom
        set high [expr {$pmos_bottom + $width}]
        if {$line eq "gate"} {
            set low [expr {$high + 0.32 - 0.115}]
            set high [expr {$high + 0.32 + 0.115}]
        }
    } else {
        set low [expr {$nmos_top - $width}]
        set high $nmos_top
        if {$line eq "gate"} {
            set high [expr {$low - 0.275 + 0.115}]
            set low [expr {$low - 0.275 - 0.115}]
        }
    }
    return [list [expr {min($low, $track_y($net) - 0.16)}] [expr {max($high, $track_y($net) + 0.16)}]]
}

# Place a device and run its three lines to the rails or the tracks
proc place {name type width side x left right gate} {
    global nmos_top pmos_bottom vss_y vdd_y track_y gate_offset columns
    set half [expr {$width / 2.0}]
    if {$type eq "n"} {
        set y [expr {$nmos_top - $half - 0.155}]
        box [um [expr {$x - 0.365}]] [um [expr {$y - $half - 0.285}]] [um [expr {$x - 0.365}]] [um [expr {$y - $half - 0.285}]]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $width l 0.15 nf 1 \
            guard 0 topc 0 botc 1 full_metal 1 viagate 0
        set diff_out [expr {$nmos_top - $width}]
        set gate_y [expr {$diff_out - 0.275}]
        set rail VSS
        set rail_edge [expr {$vss_y + 0.24}]
    } else {
        set y [expr {$pmos_bottom + $half + 0.18}]
        box [um [expr {$x - 0.545}]] [um [expr {$y - $half - 0.49}]] [um [expr {$x - 0.545}]] [um [expr {$y - $half - 0.49}]]
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $width l 0.15 nf 1 \
            guard 0 topc 1 botc 0 full_metal 1 viagate 0
        set diff_out [expr {$pmos_bottom + $width}]
        set gate_y [expr {$diff_out + 0.32}]
        set rail VDD
        set rail_edge [expr {$vdd_y - 0.24}]
    }

    # Strips
    foreach {net strip_x} [list $left [expr {$x - 0.22}] $right [expr {$x + 0.22}]] {
        if {$net eq $rail} {
            rect metal1 [expr {$strip_x - 0.115}] [expr {min($diff_out, $rail_edge)}] \
                [expr {$strip_x + 0.115}] [expr {max($diff_out, $rail_edge)}]
        } else {
            lassign [line_span $type $width strip $net] low high
            rect metal1 [expr {$strip_x - 0.07}] $low [expr {$strip_x + 0.07}] $high

            # A track close to the diffusion would leave a notch
            set diff_low [expr {$type eq "p" ? $pmos_bottom : $nmos_top - $width}]
            set diff_high [expr {$type eq "p" ? $pmos_bottom + $width : $nmos_top}]
            set gap [expr {max($diff_low - $track_y($net), $track_y($net) - $diff_high) - 0.16}]
            if {$gap > 0 && $gap < 0.14} {
                rect metal1 [expr {$strip_x - 0.115}] $low [expr {$strip_x + 0.115}] $high
            }
            via1 $strip_x $track_y($net)
            lappend columns($net) $strip_x
        }
    }

    # Gate contact moved beside the device
    set gate_x [expr {$x + $side * $gate_offset}]
    rect locali [expr {min($x - 0.165, $gate_x - 0.165)}] [expr {$gate_y - 0.085}] \
        [expr {max($x + 0.165, $gate_x + 0.165)}] [expr {$gate_y + 0.085}]
    rect viali [expr {$gate_x - 0.085}] [expr {$gate_y - 0.085}] [expr {$gate_x + 0.085}] [expr {$gate_y + 0.085}]
    rect metal1 [expr {$gate_x - 0.145}] [expr {$gate_y - 0.115}] [expr {$gate_x + 0.145}] [expr {$gate_y + 0.115}]
    if {$gate eq $rail} {
        rect metal1 [expr {$gate_x - 0.07}] [expr {min($gate_y, $rail_edge)}] \
            [expr {$gate_x + 0.07}] [expr {max($gate_y, $rail_edge)}]
    } else {
        lassign [line_span $type $width gate $gate] low high
        rect metal1 [expr {$gate_x - 0.07}] $low [expr {$gate_x + 0.07}] $high

        # A track close to the gate contact would leave a notch
        if {abs($track_y($gate) - $gate_y) < 0.6} {
            rect metal1 [expr {$gate_x - 0.145}] [expr {min($gate_y, $track_y($gate))}] \
                [expr {$gate_x + 0.145}] [expr {max($gate_y, $track_y($gate))}]
        }
        via1 $gate_x $track_y($gate)
        lappend columns($gate) $gate_x
    }
}

# Place a PMOS over an NMOS, or either alone where the other is "-". Where
# the two carry different nets on one line, the PMOS line must end above
# the NMOS line.
proc place_column {side x pname pwidth pleft pright pgate nname nwidth nleft nright ngate} {
    if {$pname ne "-" && $nname ne "-"} {
        foreach line {strip strip gate} pnet [list $pleft $pright $pgate] nnet [list $nleft $nright $ngate] {
            if {$pnet eq $nnet || $pnet eq "VDD" || $nnet eq "VSS"} {
                continue
            }
            set low [lindex [line_span p $pwidth $line $pnet] 0]
            set high [lindex [line_span n $nwidth $line $nnet] 1]
            if {$low - $high < 0.14} {
                error "column of $pname and $nname: the line of $pnet must end above that of $nnet"
            }
        }
    }
    if {$pname ne "-"} {
        place $pname p $pwidth $side $x $pleft $pright $pgate
    }
    if {$nname ne "-"} {
        place $nname n $nwidth $side $x $nleft $nright $ngate
    }
}

# Place both halves. Columns whose gate lines face each other stand
# further apart.
set x 1.2
set last_side 1
foreach {side pname pwidth pleft pright pgate nname nwidth nleft nright ngate} [concat $ready_half $late_half] {
    if {$side < $last_side} {
        set x [expr {$x + $facing_pitch - $pitch}]
    }
    place_column $side $x $pname $pwidth $pleft $pright $pgate $nname $nwidth $nleft $nright $ngate
    if {$pname eq "MFRP"} {
        set axis [expr {$x + $pitch / 2.0}]
    }
    set last_side $side
    set last_x $x
    set x [expr {$x + $pitch}]
}
set width [expr {$last_x + 1.2}]

# Tracks
foreach {height row} $tracks {
    foreach net $row {
        set xs [lsort -real $columns($net)]
        rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$track_y($net) - 0.07}] \
            [expr {[lindex $xs end] + 0.16}] [expr {$track_y($net) + 0.07}]
    }
}

# Rails with their taps
rect metal1 0 [expr {$vss_y - 0.24}] $width [expr {$vss_y + 0.24}]
rect psubdiff 0.2 [expr {$vss_y - 0.205}] [expr {$width - 0.2}] [expr {$vss_y + 0.205}]
rect psubdiffcont 0.32 [expr {$vss_y - 0.085}] [expr {$width - 0.32}] [expr {$vss_y + 0.085}]
rect locali 0.24 [expr {$vss_y - 0.085}] [expr {$width - 0.24}] [expr {$vss_y + 0.085}]
rect viali 0.32 [expr {$vss_y - 0.085}] [expr {$width - 0.32}] [expr {$vss_y + 0.085}]
rect nwell 0 [expr {$pmos_bottom - 0.31}] $width [expr {$vdd_y + 0.45}]
rect metal1 0 [expr {$vdd_y - 0.24}] $width [expr {$vdd_y + 0.24}]
rect nsubdiff 0.2 [expr {$vdd_y - 0.205}] [expr {$width - 0.2}] [expr {$vdd_y + 0.205}]
rect nsubdiffcont 0.32 [expr {$vdd_y - 0.085}] [expr {$width - 0.32}] [expr {$vdd_y + 0.085}]
rect locali 0.24 [expr {$vdd_y - 0.085}] [expr {$width - 0.24}] [expr {$vdd_y + 0.085}]
rect viali 0.32 [expr {$vdd_y - 0.085}] [expr {$width - 0.32}] [expr {$vdd_y + 0.085}]

# Label the ports
proc port_label {net layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $index
}
set xs [lsort -real $columns(RDY)]
port_label RDY metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$track_y(RDY) - 0.16}] [expr {[lindex $xs 0] + 0.16}] [expr {$track_y(RDY) + 0.16}] 1
set xs [lsort -real $columns(CLKD)]
port_label CLKD metal2 [expr {[lindex $xs end] - 0.16}] [expr {$track_y(CLKD) - 0.16}] [expr {[lindex $xs end] + 0.16}] [expr {$track_y(CLKD) + 0.16}] 2
set xs [lsort -real $columns(READY)]
port_label READY metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$track_y(READY) - 0.16}] [expr {[lindex $xs 0] + 0.16}] [expr {$track_y(READY) + 0.16}] 3
set xs [lsort -real $columns(LATE)]
port_label LATE metal2 [expr {[lindex $xs end] - 0.16}] [expr {$track_y(LATE) - 0.16}] [expr {[lindex $xs end] + 0.16}] [expr {$track_y(LATE) + 0.16}] 4
port_label VDD metal1 0 [expr {$vdd_y - 0.24}] 0.5 [expr {$vdd_y + 0.24}] 5
port_label VSS metal1 0 [expr {$vss_y - 0.24}] 0.5 [expr {$vss_y + 0.24}] 6

# Write the GDS
select top cell
puts "flag_latch: [format %.2f $width] um wide, axis at [format %.2f $axis] um"
file mkdir [file dirname $output]
gds write $output
puts "flag_latch: wrote $output"
quit -noprompt
