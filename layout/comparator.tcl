# Comparator layout

# The NMOS row sits on VSS and the PMOS devices hang from VDD, with gate
# contacts and signal drains facing one routing channel between them. Wires
# run vertically on metal1 and horizontally on metal2, so they cross freely.
# Each PMOS sits just above the highest track that its column needs, and the
# tracks above it pass over it, which keeps the latch and inverter columns
# short.
# Gates leave their contacts sideways on local interconnect and rise on the
# supply side, away from the drain column, to reach metal1 at their track. An
# NMOS and a PMOS in one column with the same gate share one gate strip, and
# their drains on the same net share one metal1 column.

set output build/gds/comparator.gds

drc off
snap internal
cellname create comparator
load comparator -silent

proc internal {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x0 y0 x1 y1} {
    box [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}

# Heights and edges
set vss_top 0.8
set nmos_pad 3.4
set clearance 0.3
set track_base [expr {$nmos_pad + $clearance}]
set pitch 0.5
set vdd_bottom 12.7
set vdd_top 13.5
set left_edge -0.8
set right_edge 26.9

proc track_y {net} {
    global track track_base pitch
    return [expr {$track_base + $pitch * $track($net)}]
}

# Tracks from the NMOS row up
# A gate whose device has signals on both sides takes a track above those of
# its source and drain, and TAILB runs above the latch gates, whose contacts
# sit under the TAILB columns. LP and LN run three tracks apart.
array set track {
    TAIL 0 LP 0 FOOT 0
    FN 1 XP 1 NOR 1
    FP 2 XN 2 RDY 2
    INP 3 LN 3 OUTP 3
    INN 4 TAILB 4 OUTN 4
    CLK 5
    CLKB 6
}

# Devices: row, name, x, gate, left, right, width, length
# The input pair and the NMOS and PMOS latch pairs are split in two halves
# each, placed ABBA between dummies. Each NMOS latch half sits under the PMOS
# half with the same gate, as do the inverters. The halves face each other so
# that columns of the same latch node stand side by side. The clock inverter
# sits beside the latch tail switch that it drives. The NOR's precharge device
# stands over its clocked foot, mirrored so that its NOR column meets the
# FOOT column end to end, which lets NOR take a low track.
set devices {
    n MTAIL     0.00 CLK  VSS  TAIL 2    0.15
    n DUMMY     1.05 VSS  VSS  VSS  1    0.15
    n MINP_A    2.10 INP  FN   TAIL 1    0.15
    n MINN_A    3.15 INN  TAIL FP   1    0.15
    n MINN_B    4.20 INN  FP   TAIL 1    0.15
    n MINP_B    5.25 INP  TAIL FN   1    0.15
    n DUMMY     6.30 VSS  VSS  VSS  1    0.15
    n MCLKN     7.35 CLK  VSS  CLKB 0.84 0.15
    n MRESETP   8.40 FN   VSS  LP   1    0.15
    n MRESETN   9.45 FP   VSS  LN   1    0.15
    n DUMMY    10.50 VSS  VSS  VSS  0.75 0.15
    n MLATNP_A 11.55 LN   VSS  LP   0.75 0.15
    n MLATNN_A 12.60 LP   VSS  LN   0.75 0.15
    n MLATNN_B 13.65 LP   LN   VSS  0.75 0.15
    n MLATNP_B 14.70 LN   LP   VSS  0.75 0.15
    n DUMMY    15.75 VSS  VSS  VSS  0.75 0.15
    n MSKEWPN  16.80 LP   VSS  XP   0.7  0.15
    n MSKEWNN  17.85 LN   VSS  XN   0.7  0.15
    n MOUTPN   18.90 XP   VSS  OUTP 1    0.15
    n MOUTNN   19.95 XN   VSS  OUTN 1    0.15
    n MNORP    21.00 OUTP FOOT NOR  2    0.15
    n MNORN    22.05 OUTN NOR  FOOT 2    0.15
    n MNORFOOT 23.10 CLK  FOOT VSS  2    0.15
    n MRDYN    24.15 NOR  VSS  RDY  0.84 0.15
    p MPRESETP  1.05 CLK  VDD  FN   0.84 0.15
    p MPRESETN  6.30 CLK  VDD  FP   0.84 0.15
    p MCLKP     7.35 CLK  VDD  CLKB 1.5  0.15
    p MTAILB    9.45 CLKB VDD  TAILB 5   0.15
    p DUMMY    10.50 VDD  VDD  VDD  1    0.15
    p MLATPP_A 11.55 LN   TAILB LP  1    0.15
    p MLATPN_A 12.60 LP   TAILB LN  1    0.15
    p MLATPN_B 13.65 LP   LN   TAILB 1   0.15
    p MLATPP_B 14.70 LN   LP   TAILB 1   0.15
    p DUMMY    15.75 VDD  VDD  VDD  1    0.15
    p MSKEWPP  16.80 LP   VDD  XP   1    0.15
    p MSKEWNP  17.85 LN   VDD  XN   1    0.15
    p MOUTPP   18.90 XP   VDD  OUTP 3    0.15
    p MOUTNP   19.95 XN   VDD  OUTN 3    0.15
    p MNORPRE  23.10 CLK  NOR  VDD  0.84 0.15
    p MRDYP    24.15 NOR  VDD  RDY  3    0.15
    p MNORKEEP 25.60 RDY  VDD  NOR  0.42 1
}

# Ports entering from the edges
set left_ports {CLK}
set right_ports {OUTP OUTN RDY}
set top_ports {INP 2.625 INN 3.675}

# Draw a via from metal1 to metal2
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a vertical strip of metal1 or local interconnect
proc column {layer half x y0 y1} {
    if {$y0 > $y1} {
        set swap $y0
        set y0 $y1
        set y1 $swap
    }
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Join a net to its track
proc tap {net x} {
    global pins
    lappend pins($net) $x
    via1 $x [track_y $net]
}

# Bring a gate strip to metal1 at its track
proc gate_contact {net x} {
    set y [track_y $net]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    tap $net $x
}

# Lead a gate contact sideways on local interconnect
proc jog {x0 x1 y} {
    rect li [expr {min($x0, $x1) - 0.085}] [expr {$y - 0.085}] [expr {max($x0, $x1) + 0.085}] [expr {$y + 0.085}]
}

# Generate each device once
proc device_cell {row width length dummy} {
    global device_cells
    set key $row,$width,$length,$dummy
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    if {$row eq "n"} {
        set type sky130::sky130_fd_pr__nfet_01v8
        set top [expr {!$dummy}]
    } else {
        set type sky130::sky130_fd_pr__pfet_01v8
        set top $dummy
    }
    box 0 0 0 0
    magic::gencell $type generated w $width l $length nf 1 guard 0 \
        topc $top botc [expr {!$top}] full_metal 1 viagate [expr {$dummy ? 100 : 0}]
    set cell [instance list celldef generated]
    select cell generated
    delete
    set device_cells($key) $cell
    return $cell
}

# Paint rails and substrate and well taps
puts "comparator: rails and taps"
rect m1 $left_edge 0 $right_edge $vss_top
set tap_left [expr {$left_edge + 0.2}]
set tap_right [expr {$right_edge - 0.2}]
proc tap_strip {diffusion contact bottom top} {
    global tap_left tap_right
    rect $diffusion $tap_left [expr {$bottom + 0.12}] $tap_right [expr {$top - 0.12}]
    rect li [expr {$tap_left + 0.1}] [expr {$bottom + 0.235}] [expr {$tap_right - 0.1}] [expr {$top - 0.235}]
    rect $contact [expr {$tap_left + 0.2}] [expr {$bottom + 0.315}] [expr {$tap_right - 0.2}] [expr {$top - 0.315}]
    rect mcon [expr {$tap_left + 0.2}] [expr {$bottom + 0.315}] [expr {$tap_right - 0.2}] [expr {$top - 0.315}]
}
tap_strip psd psc 0 $vss_top
rect m1 $left_edge $vdd_bottom $right_edge $vdd_top
tap_strip nsd nsc $vdd_bottom $vdd_top

# Find the NMOS gates that a PMOS above can share, and the highest track
# that each column needs
foreach {row name x gate left right width length} $devices {
    if {$name eq "DUMMY"} {
        continue
    }
    if {$row eq "n"} {
        set nmos_gate($x) $gate
    }
    foreach net [list $gate $left $right] {
        if {[info exists track($net)]} {
            set top [expr {[info exists highest($x)] ? max($highest($x), $track($net)) : $track($net)}]
            set highest($x) $top
        }
    }
}

# Place and connect the devices
puts "comparator: devices"
set vss_reach [expr {$vss_top - 0.4}]
set well_bottom $vdd_bottom
set vdd_reach [expr {$vdd_bottom + 0.4}]
set index 0
foreach {row name x gate left right width length} $devices {
    set dummy [expr {$name eq "DUMMY"}]
    set cell [device_cell $row $width $length $dummy]
    set half [expr {$width / 2.0}]
    set offset [expr {$length / 2.0 + 0.145}]
    if {$row eq "p"} {
        if {$dummy} {
            set pmos_pad [expr {[track_y TAILB] + $clearance}]
        } else {
            set pmos_pad [expr {$track_base + $pitch * $highest($x) + $clearance}]
        }
        set well_bottom [expr {min($well_bottom, $pmos_pad - 0.25)}]
    }

    # Place the device
    if {$row eq "n" && !$dummy} {
        set origin [expr {$nmos_pad - $half - 0.12}]
    } elseif {$row eq "n"} {
        set origin [expr {$nmos_pad - 0.43 - $half}]
    } elseif {!$dummy} {
        set origin [expr {$pmos_pad + $half + 0.14}]
    } else {
        set origin [expr {$pmos_pad + 0.5 + $half}]
    }
    set instance [getcell $cell child 0 0 parent [internal $x] [internal $origin]]
    select cell $instance
    identify [string tolower $name]_$index
    incr index

    # Tie a dummy to its rail
    if {$dummy && $row eq "n"} {
        rect m1 [expr {$x - 0.335}] $vss_reach [expr {$x + 0.335}] [expr {$origin + $half}]
        continue
    }
    if {$dummy} {
        rect m1 [expr {$x - 0.335}] [expr {$origin - $half}] [expr {$x + 0.335}] $vdd_reach
        continue
    }

    # Run source and drain to their rail or track
    foreach net [list $left $right] side {-1 1} {
        set xs [expr {$x + $side * $offset}]
        if {$row eq "n"} {
            set end [expr {$nmos_pad - 0.375}]
            if {$net eq "VSS"} {
                column m1 0.085 $xs $vss_reach [expr {$end - $width + 0.2}]
            } else {
                column m1 0.085 $xs $end [expr {[track_y $net] + 0.16}]
                tap $net $xs
            }
        } else {
            set end [expr {$pmos_pad + 0.42}]
            if {$net eq "VDD"} {
                column m1 0.085 $xs [expr {$end + $width - 0.2}] $vdd_reach
            } else {
                column m1 0.085 $xs $end [expr {[track_y $net] - 0.16}]
                tap $net $xs
            }
        }
    }

    # Find the supply side, where the gate strip rises clear of the drain
    if {$left in {VSS VDD}} {
        set xg [expr {$x - $offset}]
    } elseif {$right in {VSS VDD}} {
        set xg [expr {$x + $offset}]
    } else {
        set xg $x
    }
    if {$row eq "n"} {
        set gate_side($x) $xg
    }

    # Share the gate strip of the NMOS below
    if {$row eq "p" && [info exists nmos_gate($x)] && $nmos_gate($x) eq $gate} {
        set xg $gate_side($x)
        jog $x $xg $pmos_pad
        column li 0.085 $xg $pmos_pad $nmos_pad
        continue
    }

    # Run the gate strip to its track, and to metal1
    if {$row eq "n"} {
        jog $x $xg $nmos_pad
        column li 0.085 $xg $nmos_pad [track_y $gate]
    } else {
        jog $x $xg $pmos_pad
        column li 0.085 $xg $pmos_pad [track_y $gate]
    }
    gate_contact $gate $xg
}

# Cover the PMOS devices and the well taps with one well
rect nwell [expr {$left_edge - 0.2}] $well_bottom [expr {$right_edge + 0.2}] [expr {$vdd_top + 0.25}]

# Bring the inputs down from the top on metal3
puts "comparator: inputs"
foreach {net x} $top_ports {
    set y [track_y $net]
    lappend pins($net) $x
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $vdd_top
    box [internal [expr {$x - 0.2}]] [internal [expr {$vdd_top - 0.4}]] [internal [expr {$x + 0.2}]] [internal $vdd_top]
    label $net n m3
    port make
}

# Extend the side ports to the edges
foreach net $left_ports {
    lappend pins($net) [expr {$left_edge + 0.16}]
}
foreach net $right_ports {
    lappend pins($net) [expr {$right_edge - 0.16}]
}

# Draw the tracks
puts "comparator: tracks"
foreach net [lsort [array names pins]] {
    set xs [lsort -real $pins($net)]
    set y [track_y $net]
    rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.07}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.07}]
}

# Label the ports in the schematic's order
puts "comparator: labels"
foreach net $left_ports {
    set y [track_y $net]
    box [internal $left_edge] [internal [expr {$y - 0.07}]] [internal [expr {$left_edge + 0.4}]] [internal [expr {$y + 0.07}]]
    label $net w m2
    port make
}
foreach net $right_ports {
    set y [track_y $net]
    box [internal [expr {$right_edge - 0.4}]] [internal [expr {$y - 0.07}]] [internal $right_edge] [internal [expr {$y + 0.07}]]
    label $net e m2
    port make
}
box [internal $left_edge] [internal $vdd_bottom] [internal [expr {$left_edge + 1}]] [internal $vdd_top]
label VDD w m1
port make
box [internal $left_edge] 0 [internal [expr {$left_edge + 1}]] [internal $vss_top]
label VSS w m1
port make

# Write the layout
puts "comparator: writing $output"
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
