# Delay line layout

# The NMOS row sits over the VSS rail and the PMOS row under the VDD rail,
# each drawn as strips of fingers at a 0.48 um pitch that share their
# diffusion. Each contact column carries one net, and the columns of the two
# rows meet across the gap where they carry the same net. Gate contacts lie
# in lanes of local interconnect on the rail side of a row, or in one lane
# in the gap, and these lanes carry FA, FB, LB and the inverter inputs from
# strip to strip. Only CLK, TAIL, TAILB, LA, LB and CLKD take metal2.
# CLK enters on the left, VBN comes down from the top on metal3, and CLKD
# leaves on the right, so that the cell stands beside the comparator in the
# same orientation.

set output build/gds/delay_line.gds

drc off
snap internal
cellname create delay_line
load delay_line -silent

# Geometry in microns
set finger_pitch 0.48
set first_column 0.5
set nmos_top 2.6
set row_gap 0.7
set pmos_bottom [expr {$nmos_top + $row_gap}]
set vss_y [expr {$nmos_top - 1.99}]
set vdd_y [expr {$pmos_bottom + 4.02}]
set lane_pitch 0.34

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Column position of a contact or, at a half step, of a gate
proc column_x {column} {
    global finger_pitch first_column
    return [expr {$first_column + $finger_pitch * $column}]
}

# Height of a lane over or under a row, counted from the edge of its widest
# strip
proc lane_y {row base lane} {
    global nmos_top pmos_bottom lane_pitch
    if {$row eq "n"} {
        return [expr {$nmos_top - $base - 0.275 - $lane_pitch * ($lane - 1)}]
    }
    return [expr {$pmos_bottom + $base + 0.32 + $lane_pitch * ($lane - 1)}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Contact from local interconnect to metal1
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# Draw a strip of fingers that share their diffusion. Each finger is given
# as width, gate net and lane, where lane "c" puts the gate contact in the
# gap between the rows, "s" runs the gate across the gap to the device of
# the other row, and a lane with "+" takes that gate to its own contact;
# the contacts as a list of nets, one more than the fingers. Where two
# fingers differ in width, the wider diffusion stops 0.075 um short of the
# narrower gate. A contact on a supply runs to its rail, and a gate on a
# supply is tied to the contact at its side.
proc strip {row first base fingers contacts} {
    global nmos_top pmos_bottom vss_y vdd_y gap_y
    set count [llength $fingers]
    if {[llength $contacts] != $count + 1} {
        error "strip at column $first: [llength $contacts] contacts for $count fingers"
    }
    if {$row eq "n"} {
        set diffusion ndiffusion
        set contact ndiffc
        set rail VSS
        set rail_edge [expr {$vss_y + 0.24}]
        set sign -1
        set edge $nmos_top
    } else {
        set diffusion pdiffusion
        set contact pdiffc
        set rail VDD
        set rail_edge [expr {$vdd_y - 0.24}]
        set sign 1
        set edge $pmos_bottom
    }

    # Diffusion
    set widths {}
    foreach finger $fingers {
        lappend widths [lindex $finger 0]
    }
    for {set index 0} {$index < $count} {incr index} {
        set width [lindex $widths $index]
        set left [expr {[column_x [expr {$first + $index}]] - 0.145}]
        set right [expr {[column_x [expr {$first + $index + 1}]] + 0.145}]
        if {$index > 0 && [lindex $widths [expr {$index - 1}]] < $width} {
            set left [expr {[column_x [expr {$first + $index}]] - 0.09}]
        }
        if {$index < $count - 1 && [lindex $widths [expr {$index + 1}]] < $width} {
            set right [expr {[column_x [expr {$first + $index + 1}]] + 0.09}]
        }
        rect $diffusion $left $edge $right [expr {$edge + $sign * $width}]
    }

    # Contacts, with their lines to the rail
    for {set index 0} {$index <= $count} {incr index} {
        set x [column_x [expr {$first + $index}]]
        set beside {}
        if {$index > 0} {
            lappend beside [lindex $widths [expr {$index - 1}]]
        }
        if {$index < $count} {
            lappend beside [lindex $widths $index]
        }
        set width [tcl::mathfunc::min {*}$beside]
        set inner [expr {$edge + $sign * 0.06}]
        set outer [expr {$edge + $sign * ($width - 0.06)}]
        rect $contact [expr {$x - 0.085}] $inner [expr {$x + 0.085}] $outer
        rect locali [expr {$x - 0.085}] [expr {$inner - $sign * 0.08}] [expr {$x + 0.085}] [expr {$outer + $sign * 0.08}]
        rect viali [expr {$x - 0.085}] $inner [expr {$x + 0.085}] $outer
        rect metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] [expr {$edge + $sign * $width}]
        if {[lindex $contacts $index] eq $rail} {
            rect metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $rail_edge
        }
    }

    # Gates, each to its lane on the rail side or to the gap
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $fingers $index] width net lane
        set x [column_x [expr {$first + $index + 0.5}]]
        set far [expr {$edge + $sign * ($width + 0.13)}]
        if {$lane eq "s"} {
            rect poly [expr {$x - 0.075}] $far [expr {$x + 0.075}] $gap_y
            continue
        }
        if {$lane eq "c"} {
            set y $gap_y
            rect poly [expr {$x - 0.075}] $far [expr {$x + 0.075}] $y
        } elseif {[string index $lane end] eq "+"} {
            set y [lane_y $row $base [string range $lane 0 end-1]]
            rect poly [expr {$x - 0.075}] $gap_y [expr {$x + 0.075}] $y
        } else {
            set y [lane_y $row $base $lane]
            rect poly [expr {$x - 0.075}] [expr {$edge - $sign * 0.13}] [expr {$x + 0.075}] $y
        }
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
        if {$net eq $rail} {
            set side [expr {[lindex $contacts $index] eq $rail ? $index : $index + 1}]
            set tie [column_x [expr {$first + $side}]]
            rect locali $x [expr {$y - 0.085}] $tie [expr {$y + 0.085}]
            mcon $tie $y
        }
    }
}

# Join the gates of one lane to each other and to the contact columns given,
# with a line of local interconnect
proc lane {row base lane first last columns} {
    global gap_y
    if {$lane eq "c"} {
        set y $gap_y
    } else {
        set y [lane_y $row $base $lane]
    }
    rect locali [expr {[column_x $first] - 0.165}] [expr {$y - 0.085}] \
        [expr {[column_x $last] + 0.165}] [expr {$y + 0.085}]
    foreach column $columns {
        set x [column_x $column]
        set end [edge_of $row]
        rect metal1 [expr {$x - 0.115}] $end [expr {$x + 0.115}] $y
        mcon $x $y
    }
}

proc edge_of {row} {
    global nmos_top pmos_bottom
    return [expr {$row eq "n" ? $nmos_top - 0.1 : $pmos_bottom + 0.1}]
}

# Run a contact column or a lane's end column to a track
proc to_track {net column from} {
    global track_y track_columns
    set x [column_x $column]
    rect metal1 [expr {$x - 0.07}] $from [expr {$x + 0.07}] $track_y($net)
    via1 $x $track_y($net)
    lappend track_columns($net) $x
}

# Join the contacts of one column across the gap between the rows
proc across {column} {
    global nmos_top pmos_bottom
    set x [column_x $column]
    rect metal1 [expr {$x - 0.115}] [expr {$nmos_top - 0.2}] [expr {$x + 0.115}] [expr {$pmos_bottom + 0.2}]
}

# Tracks
set gap_y [expr {$nmos_top + 0.275}]
set track_y(TAIL) [expr {$nmos_top - 0.25}]
set track_y(LA) [expr {$nmos_top - 0.25}]
set track_y(VBN) [expr {$nmos_top - 0.75}]
set track_y(CLK) [expr {$pmos_bottom + 0.25}]
set track_y(CLKD) [expr {$nmos_top + 0.35}]
set track_y(TAILB) [expr {$pmos_bottom + 0.25}]
set track_y(LB) [expr {$pmos_bottom + 1.7}]

# NMOS row
# Fingers are width, gate net and lane. MINA and MINB stand side by side on
# a shared TAIL, because MINB at 0.42 um cannot be split and MINA in two
# fingers of 0.5 um is a slower device. FA and FB lie at the outer ends,
# under the precharge devices, and reach the reset devices beside them
# through the gap, so that neither runs beside the other or beside VBN.
# The latch pair stands BAAB with shared sources, so that LA, whose rise
# sets the delay, has one diffusion in the middle. Each dummy shares a
# supply contact with its neighbour where one has it.
puts "delay_line: NMOS row"
strip n 1 1.0 {{0.42 CLK 1} {1 CLK 1}} {CLKB VSS TAIL}
strip n 5 0.5 {{0.42 LB 1} {0.5 FB c}} {DUMMY VSS LB}
strip n 9 0.5 {{0.42 VSS 1}} {VSS VSS}
strip n 12 1.0 {{0.42 VBN 1} {1 VBN 1}} {FB TAIL FA}
strip n 16 1.0 {{1 VSS 1} {0.5 FA c}} {VSS VSS LA}
strip n 20 0.5 {{0.42 VSS 2}} {VSS VSS}
strip n 23 0.5 {{0.42 LA s} {0.42 LB c} {0.42 LB c} {0.42 LA s}} {LB VSS LA VSS LB}
strip n 29 0.5 {{0.42 VSS 2} {0.42 LA s}} {VSS VSS X1}
strip n 33 0.84 {{0.5 X1 c}} {VSS X2}
strip n 36 0.84 {{0.6 X2 s}} {VSS X3}
strip n 39 0.84 {{0.84 X3 c}} {VSS CLKD}

# NMOS lanes
lane n 1.0 1 0 2.5 {}
lane n 0.5 1 5.5 7 {7}
lane n 1.0 1 11 13.5 {}

# PMOS row
# Gates marked "s" in the NMOS row are joined to the PMOS gate above them,
# which takes them to its lane or to the gap.
puts "delay_line: PMOS row"
strip p 1 0.75 {{0.75 CLK 1}} {CLKB VDD}
strip p 5 0.5 {{0.5 LB 1}} {DUMMY VDD}
strip p 12 0.5 {{0.42 CLK 1} {0.42 CLK 1}} {FB VDD FA}
strip p 19 2.5 {{2.5 CLKB 1} {0.5 VDD 2}} {TAILB VDD VDD}
strip p 23 0.5 {{0.5 LA 1+} {0.5 LB s} {0.5 LB s} {0.5 LA 1+}} {LB TAILB LA TAILB LB}
strip p 29 0.5 {{0.5 VDD 2} {0.5 LA 1+}} {VDD VDD X1}
strip p 33 1.5 {{1.5 X1 c}} {VDD X2}
strip p 36 1.5 {{1.5 X2 1+}} {VDD X3}
strip p 39 3.0 {{3 X3 c}} {VDD CLKD}

# PMOS lanes
lane p 0.75 1 0 1.5 {}
lane p 0.5 1 5.5 7 {}
lane p 0.5 1 11 13.5 {}
lane p 2.5 1 1 19.5 {1}
lane p 0.5 1 23.5 30.5 {25}
lane p 1.5 1 34 36.5 {34}

# Lanes in the gap
# Each inverter of the output chain takes its input on its own side of the
# chain, so that no input lane passes under the column of the next output.
lane n 0 c 6.5 12 {12}
lane n 0 c 14 17.5 {14}
lane n 0 c 23 27 {23 27}
lane n 0 c 31 33.5 {31}
lane n 0 c 37 39.5 {37}

# Columns that cross the gap
foreach column {1 5 12 14 23 25 27 31 34 37 40} {
    across $column
}

# Lane ends and contacts to the tracks, with CLK run to the left edge
puts "delay_line: tracks"
set lane_n [lane_y n 1.0 1]
set lane_p [lane_y p 0.75 1]
rect metal1 [expr {[column_x 0] - 0.07}] $lane_n [expr {[column_x 0] + 0.07}] $lane_p
mcon [column_x 0] $lane_n
mcon [column_x 0] $lane_p
via1 [column_x 0] $track_y(CLK)
set track_columns(CLK) [list 0.16 [column_x 0]]
set lane_clk [lane_y p 0.5 1]
mcon [column_x 11] $lane_clk
to_track CLK 11 $lane_clk
foreach column {3 13} {
    to_track TAIL $column $nmos_top
}
foreach column {19 24 26} {
    to_track TAILB $column $pmos_bottom
}
to_track CLKD 40 $nmos_top

# Bring LA from MRESETA to the latch on metal2, which passes over the VSS
# columns with less capacitance than a lane under them
to_track LA 18 $nmos_top
to_track LA 25 $nmos_top

# LB runs from the latch to MRESETB and the dummy load on a track of its own
set x [column_x 7]
rect metal1 [expr {$x - 0.115}] [lane_y n 0.5 1] [expr {$x + 0.115}] [lane_y p 0.5 1]
mcon $x [lane_y p 0.5 1]
to_track LB 7 [lane_y p 0.5 1]
to_track LB 23 [edge_of p]

# Draw the tracks, with CLKD run to the right edge
set width [expr {[column_x 40] + 0.6}]
lappend track_columns(CLKD) [expr {$width - 0.16}]
foreach net [array names track_columns] {
    set xs [lsort -real $track_columns($net)]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$track_y($net) - 0.07}] \
        [expr {[lindex $xs end] + 0.16}] [expr {$track_y($net) + 0.07}]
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

# Bring VBN down from the top edge on metal3 to the lane of the input gates
set vbn_x [column_x 11]
set top [expr {$vdd_y + 0.45}]
set vbn_lane [lane_y n 1.0 1]
mcon $vbn_x $vbn_lane
rect metal1 [expr {$vbn_x - 0.07}] $vbn_lane [expr {$vbn_x + 0.07}] $track_y(VBN)
via1 $vbn_x $track_y(VBN)
rect metal2 [expr {$vbn_x - 0.185}] [expr {$track_y(VBN) - 0.16}] [expr {$vbn_x + 0.185}] [expr {$track_y(VBN) + 0.16}]
rect via2 [expr {$vbn_x - 0.14}] [expr {$track_y(VBN) - 0.14}] [expr {$vbn_x + 0.14}] [expr {$track_y(VBN) + 0.14}]
rect metal3 [expr {$vbn_x - 0.2}] [expr {$track_y(VBN) - 0.2}] [expr {$vbn_x + 0.2}] $top

# Label the ports
proc port_label {net layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $index
}
port_label CLK metal2 0 [expr {$track_y(CLK) - 0.07}] 0.32 [expr {$track_y(CLK) + 0.07}] 1
port_label VBN metal3 [expr {$vbn_x - 0.2}] [expr {$top - 0.4}] [expr {$vbn_x + 0.2}] $top 2
port_label CLKD metal2 [expr {$width - 0.32}] [expr {$track_y(CLKD) - 0.07}] $width [expr {$track_y(CLKD) + 0.07}] 3
port_label VDD metal1 0 [expr {$vdd_y - 0.24}] 0.5 [expr {$vdd_y + 0.24}] 4
port_label VSS metal1 0 [expr {$vss_y - 0.24}] 0.5 [expr {$vss_y + 0.24}] 5

# Write the GDS
select top cell
puts "delay_line: [format %.2f $width] um wide"
file mkdir [file dirname $output]
gds write $output
puts "delay_line: wrote $output"
quit -noprompt
