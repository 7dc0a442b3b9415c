# Comparator layout

# The NMOS row sits over the VSS rail and the PMOS row under the VDD rail,
# each drawn as strips of fingers at a 0.48 um pitch that share their
# diffusion. A contact column carries one net, and the columns of the two
# rows meet across the gap where they carry the same net. Gate contacts lie
# in lanes of local interconnect, on the rail side of a row or in one of two
# lanes in the gap, and these lanes carry FN, FP, LP, LN, XP, XN, OUTP, OUTN
# and NOR from strip to strip. Only TAIL, TAILB, FOOT, CLK and the outputs
# take metal2.
# From left to right stand the clock inverter, the first stage, the latch,
# the skew and output inverters, the NOR and the RDY inverter. CLK enters on
# the left on metal2, INP and INN come down from the top on metal3, and OUTP,
# OUTN and RDY leave on the right on metal2, so that the cell stands beside
# the delay line in the same orientation.

set output build/gds/comparator.gds

drc off
snap internal
cellname create comparator
load comparator -silent

# Geometry in microns
set finger_pitch 0.48
set first_column 0.5
set vss_y 0.24
set nmos_top [expr {$vss_y + 2.5}]
set row_gap 1.15
set pmos_bottom [expr {$nmos_top + $row_gap}]
set vdd_y [expr {$pmos_bottom + 3.2}]
set lane_pitch 0.34
set gap_y(a) [expr {$nmos_top + 0.275}]
set gap_y(b) [expr {$nmos_top + 0.615}]
set clock_y [expr {$pmos_bottom + 2.3}]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Position of a contact column or, at a half step, of a gate
proc column_x {column} {
    global finger_pitch first_column
    return [expr {$first_column + $finger_pitch * $column}]
}

# Height of a lane on the rail side of a row, the first one 0.275 um beyond
# a 0.5 um NMOS finger and 0.32 um beyond a 0.5 um PMOS finger
proc lane_y {row lane} {
    global nmos_top pmos_bottom lane_pitch
    if {$row eq "n"} {
        return [expr {$nmos_top - 0.775 - $lane_pitch * ($lane - 1)}]
    }
    return [expr {$pmos_bottom + 0.82 + $lane_pitch * ($lane - 1)}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Contact from local interconnect to metal1, long across a vertical line
# of metal1 and, where another metal1 edge lies close above or below, long
# along the lane
proc mcon {x y {along 0}} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$along} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}

# Gate contact on a lane
proc gate_pad {x y half} {
    set half [expr {max($half, 0.135)}]
    rect poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# Draw a strip of fingers that share their diffusion. Each finger is given
# as width, gate net, gate contact and, for a long one, its length; the
# contacts as a list of nets, one more than the fingers. A gate contact is
# nK or pK for lane K on the rail side of the NMOS or PMOS row, a or b for
# a lane in the gap, or j for an NMOS gate that joins the PMOS gate above
# it, which carries the contact. An NMOS gate with a pK contact runs up
# through a column that the PMOS row leaves free. Where two fingers differ
# in width, the wider diffusion stops 0.075 um short of the narrower gate.
# A contact on a supply runs to its rail, and a gate on a supply is tied to
# the contact at its side.
proc strip {row first fingers contacts} {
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

    # Contact positions and widths
    set xs [list [column_x $first]]
    set widths {}
    set lengths {}
    foreach finger $fingers {
        set length [expr {[llength $finger] > 3 ? [lindex $finger 3] : 0.15}]
        lappend widths [lindex $finger 0]
        lappend lengths $length
        lappend xs [expr {[lindex $xs end] + $length + 0.33}]
    }

    # Diffusion
    for {set index 0} {$index < $count} {incr index} {
        set width [lindex $widths $index]
        set left [expr {[lindex $xs $index] - 0.145}]
        set right [expr {[lindex $xs [expr {$index + 1}]] + 0.145}]
        if {$index > 0 && [lindex $widths [expr {$index - 1}]] < $width} {
            set left [expr {[lindex $xs $index] - 0.09}]
        }
        if {$index < $count - 1 && [lindex $widths [expr {$index + 1}]] < $width} {
            set right [expr {[lindex $xs [expr {$index + 1}]] + 0.09}]
        }
        rect $diffusion $left $edge $right [expr {$edge + $sign * $width}]
    }

    # Contacts, with their lines to the rail
    for {set index 0} {$index <= $count} {incr index} {
        set x [lindex $xs $index]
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

    # Gates, each with its poly to its contact
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $fingers $index] width net where
        set half [expr {[lindex $lengths $index] / 2.0}]
        set x [expr {([lindex $xs $index] + [lindex $xs [expr {$index + 1}]]) / 2.0}]
        set near [expr {$edge - $sign * 0.13}]
        set far [expr {$edge + $sign * ($width + 0.13)}]
        rect poly [expr {$x - $half}] $near [expr {$x + $half}] $far
        set kind [string index $where 0]
        if {$kind eq "j"} {
            rect poly [expr {$x - $half}] $nmos_top [expr {$x + $half}] $pmos_bottom
            continue
        }
        if {$kind in {a b}} {
            set y $gap_y($kind)
            rect poly [expr {$x - $half}] $edge [expr {$x + $half}] $y
        } elseif {$kind ne $row} {
            set y [lane_y $kind [string range $where 1 end]]
            rect poly [expr {$x - $half}] $nmos_top [expr {$x + $half}] $y
        } else {
            set y [lane_y $row [string range $where 1 end]]
            rect poly [expr {$x - $half}] [expr {$edge + $sign * $width}] [expr {$x + $half}] $y
        }
        gate_pad $x $y $half
        if {$net eq $rail} {
            set side [expr {[lindex $contacts $index] eq $rail ? $index : $index + 1}]
            set tie [lindex $xs $side]
            rect locali $x [expr {$y - 0.085}] $tie [expr {$y + 0.085}]
            mcon $tie $y
        }
    }
}

# Draw a lane of local interconnect between two columns
proc lane {y first last} {
    rect locali [expr {[column_x $first] - 0.085}] [expr {$y - 0.085}] \
        [expr {[column_x $last] + 0.085}] [expr {$y + 0.085}]
}

# Run a contact column on metal1 from its row to a lane and contact it
proc stub {row column y} {
    global nmos_top pmos_bottom
    set x [column_x $column]
    set from [expr {$row eq "n" ? $nmos_top - 0.1 : $pmos_bottom + 0.1}]
    rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $y
    mcon $x $y
}

# Join the contacts of one column across the gap between the rows
proc across {column} {
    global nmos_top pmos_bottom
    set x [column_x $column]
    rect metal1 [expr {$x - 0.115}] [expr {$nmos_top - 0.2}] [expr {$x + 0.115}] [expr {$pmos_bottom + 0.2}]
}

# Contact a gap lane from a column that crosses the gap
proc tap_gap {column lane} {
    global gap_y
    mcon [column_x $column] $gap_y($lane)
}

# Join contact columns on a metal2 track
proc track {y columns {to_x ""}} {
    set xs {}
    foreach column $columns {
        set x [column_x $column]
        via1 $x $y
        lappend xs $x
    }
    if {$to_x ne ""} {
        lappend xs $to_x
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.07}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.07}]
}

# NMOS row
# The clock inverter's NMOS stays one finger of 0.84 um, because two
# fingers of 0.42 um took 4 ps longer in comparator_decision at tt on the
# schematic. The first stage holds the input pair as ABBA halves of two
# 0.5 um fingers each, so that FN and FP each have two contacts shared by
# two fingers. The tail switch stands at both ends of the pair, between it
# and the dummies, and its gates run up to the clock lane over the PMOS row.
# The latch strip holds the NMOS latch pair ABBA with the reset devices
# beside it and in its middle, so that every strip is mirror-symmetric
# about its centre. The NOR's foot shares its gate with a precharge finger
# above it, and the RDY inverter stands past the keeper's long finger.
puts "comparator: NMOS row"
strip n 0 {{0.84 CLK j}} {CLKB VSS}
strip n 4 {
    {0.5 VSS n3} {1 CLK p2} {0.5 INP n3} {0.5 INP n3} {0.5 INN n1} {0.5 INN n1}
    {0.5 INN n1} {0.5 INN n1} {0.5 INP n3} {0.5 INP n3} {1 CLK p2} {0.5 VSS n3}
} {VSS VSS TAIL FN TAIL FP TAIL FP TAIL FN TAIL VSS VSS}
strip n 20 {
    {0.75 VSS n3} {0.5 FN n2} {0.75 LN j} {0.75 LP j} {0.5 FP n4}
    {0.5 FP n4} {0.75 LP j} {0.75 LN j} {0.5 FN n2} {0.75 VSS n3}
} {VSS VSS LP VSS LN VSS LN VSS LP VSS VSS}
strip n 32 {{0.7 LP j} {0.7 LN j}} {XP VSS XN}
strip n 38 {{1 XP j} {1 XN j}} {OUTP VSS OUTN}
strip n 43 {{2 OUTP a} {2 OUTN b} {2 CLK j}} {FOOT NOR FOOT VSS}
set keeper_end [expr {46 + 1.33 / $finger_pitch}]
set rdy_column [expr {$keeper_end + 1}]
strip n $rdy_column {{0.84 NOR j}} {RDY VSS}

# PMOS row
# The precharge devices stand over the first stage as two mirrored strips,
# with their drains over the FN and FP columns. The latch tail switch
# shares its TAILB contacts with the PMOS latch pair, whose halves are two
# 0.5 um fingers each, AABBBBAA. The keeper, at L = 1 um, shares its drain
# with the NOR precharge device and its supply with the RDY inverter.
puts "comparator: PMOS row"
strip p 0 {{0.75 CLK p2} {0.75 CLK p2}} {CLKB VDD CLKB}
strip p 7 {{0.42 CLK p2} {0.42 CLK p2}} {FN VDD FP}
strip p 11 {{0.42 CLK p2} {0.42 CLK p2}} {FP VDD FN}
strip p 16 {
    {1 CLKB p4} {1 CLKB p4} {1 CLKB p4} {1 CLKB p4} {1 CLKB p4}
    {0.5 LN b} {0.5 LN b} {0.5 LP p1} {0.5 LP p1}
    {0.5 LP p1} {0.5 LP p1} {0.5 LN b} {0.5 LN b}
} {VDD TAILB VDD TAILB VDD TAILB LP TAILB LN TAILB LN TAILB LP TAILB}
strip p 31 {{0.5 LP p1} {0.5 LP p1} {0.5 LN b} {0.5 LN b}} {VDD XP VDD XN VDD}
strip p 37 {{1.5 XP a} {1.5 XP a} {1.5 XN p4} {1.5 XN p4}} {VDD OUTP VDD OUTN VDD}
strip p 44 {
    {0.42 CLK p1} {0.42 CLK p1} {0.42 RDY b 1} {1.5 NOR p4} {1.5 NOR p4}
} {NOR VDD NOR VDD RDY VDD}

# Columns that cross the gap
foreach column [list 0 7 9 11 13 22 24 26 28 32 34 38 40 44 $rdy_column] {
    across $column
}

# Lanes in the gap
# LN joins its latch gates and contacts in the upper lane and runs on to its
# skew inverter, away from LP, which takes the first lane over the PMOS row.
# XP reaches its output inverter in the lower lane.
puts "comparator: lanes"
lane $gap_y(b) 21.5 34.5
tap_gap 24 b
tap_gap 26 b
lane $gap_y(a) 32 38.5
tap_gap 32 a

# Lanes under the NMOS row
# FN and FP run from the first stage to the reset gates on either side of
# the VSS lane that ties the dummies. In the gap they would run side by
# side, which put 1 fF between them. FP runs on past its last gate to the
# same capacitance as FN, because 0.1 fF between them moves the threshold
# by about 2 mV.
lane [lane_y n 1] 8.5 11.5
lane [lane_y n 3] 6.5 13.5
lane [lane_y n 2] 7 28.5
stub n 7 [lane_y n 2]
stub n 13 [lane_y n 2]
lane [lane_y n 4] 9 27.1
stub n 9 [lane_y n 4]
stub n 11 [lane_y n 4]
lane [lane_y n 3] 15.5 29.5

# Lanes over the PMOS row
# LP cross-couples the latch in the first lane and runs on to its skew
# inverter. CLK reaches the clock inverter, the precharge devices and the
# tail gates in the second lane, CLKB the tail switch in the fourth, and XN
# its output inverter in the fourth.
lane [lane_y p 2] 0.5 14.5
lane [lane_y p 4] 0 20.5
stub p 0 [lane_y p 4]
stub p 2 [lane_y p 4]
lane [lane_y p 1] 22 32.5
stub p 22 [lane_y p 1]
stub p 28 [lane_y p 1]
lane [lane_y p 4] 34 40.5
stub p 34 [lane_y p 4]

# NOR, RDY and keeper
# NOR joins its two precharge contacts and the RDY inverter's gates in the
# fourth lane, and RDY reaches the keeper's gate in the upper gap lane.
lane [lane_y p 4] 44 [expr {$rdy_column + 0.5}]
stub p 44 [lane_y p 4]
stub p 46 [lane_y p 4]
lane $gap_y(b) [expr {46 + 0.665 / $finger_pitch}] $rdy_column
tap_gap $rdy_column b

# Clock to the NOR
# CLK comes down a free column from its metal2 track to the precharge
# gates, one of which carries the foot gate.
set x [column_x 43]
lane [lane_y p 1] 43 45.5
rect metal1 [expr {$x - 0.115}] [lane_y p 1] [expr {$x + 0.115}] $clock_y
mcon $x [lane_y p 1]

# Tracks
puts "comparator: tracks"
track [expr {$nmos_top - 0.25}] {6 8 10 12 14}
track [expr {$pmos_bottom + 0.25}] {17 19 21 23 25 27 29}
track [expr {$nmos_top - 1.0}] {43 45}

# Clock track from the left edge, down to the clock lane at column 3
set x [column_x 3]
rect metal1 [expr {$x - 0.115}] [lane_y p 2] [expr {$x + 0.115}] $clock_y
mcon $x [lane_y p 2]
set width [expr {[column_x [expr {$rdy_column + 1}]] + 0.6}]
track $clock_y {3 43} 0

# Outputs to the right edge, and down free columns to the NOR inputs in the
# gap lanes
track [expr {$nmos_top - 0.25}] {38 41} $width
track [expr {$pmos_bottom + 0.25}] {40 42} $width
set x [column_x 41]
rect metal1 [expr {$x - 0.115}] [expr {$nmos_top - 0.25}] [expr {$x + 0.115}] $gap_y(a)
mcon $x $gap_y(a) 1
lane $gap_y(a) 41 43.5
set x [column_x 42]
rect metal1 [expr {$x - 0.115}] $gap_y(b) [expr {$x + 0.115}] [expr {$pmos_bottom + 0.25}]
mcon $x $gap_y(b) 1
lane $gap_y(b) 42 44.5
track [expr {$pmos_bottom + 0.75}] [list $rdy_column] $width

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

# Bring INP and INN down from the top edge on metal3 to their lanes under
# the first stage, between the TAIL contacts and the rail
puts "comparator: inputs"
set top [expr {$vdd_y + 0.45}]
set input_y [lane_y n 3]
foreach {net column lane} {INP 8 3 INN 10 1} {
    set x [column_x $column]
    set y [lane_y n $lane]
    mcon $x $y 1
    rect metal1 [expr {$x - 0.115}] $input_y [expr {$x + 0.115}] $y
    via1 $x $input_y
    via2 $x $input_y
    rect metal3 [expr {$x - 0.2}] $input_y [expr {$x + 0.2}] $top
    set input_x($net) $x
}

# Label the ports
proc port_label {net layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $index
}
foreach {net index} {INP 1 INN 2} {
    set x $input_x($net)
    port_label $net metal3 [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top $index
}
port_label CLK metal2 0 [expr {$clock_y - 0.07}] 0.32 [expr {$clock_y + 0.07}] 3
foreach {net y index} [list OUTP [expr {$nmos_top - 0.25}] 4 OUTN [expr {$pmos_bottom + 0.25}] 5 \
        RDY [expr {$pmos_bottom + 0.75}] 6] {
    port_label $net metal2 [expr {$width - 0.32}] [expr {$y - 0.07}] $width [expr {$y + 0.07}] $index
}
port_label VDD metal1 0 [expr {$vdd_y - 0.24}] 0.5 [expr {$vdd_y + 0.24}] 7
port_label VSS metal1 0 [expr {$vss_y - 0.24}] 0.5 [expr {$vss_y + 0.24}] 8

# Write the GDS
select top cell
puts "comparator: [format %.2f $width] um wide"
file mkdir [file dirname $output]
gds write $output
puts "comparator: wrote $output"
quit -noprompt
