# Comparator layout

# Three routing channels run between the rails: the lower one takes the NMOS
# drains, the middle one the gates and the upper one the PMOS drains. Wires
# are vertical on metal1 and horizontal on metal2, so they cross freely, and
# a net that spans channels climbs through a feedthrough column kept clear of
# the devices.

set output [lindex $argv end]
if {![string match *.gds $output]} {
    set output build/gds/comparator.gds
}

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

# Heights
set rail_width 0.8
set vss_top 0.8
set vdd_bottom 17.6
set vdd_top 18.4
set nmos_pad 5.375
set pmos_pad 9.825
set left_edge -0.6
set right_edge 30.2
array set channel_base {lower 1.3 middle 6.1 upper 15.76}
set pitch 0.6

proc track_y {channel index} {
    global channel_base pitch
    return [expr {$channel_base($channel) + $pitch * $index}]
}

# Tracks of each net
array set track {
    lower,CLKB 0 lower,FN 0 lower,LN 0 lower,XN 0 lower,NOR 0
    lower,TAIL 1 lower,LP 1 lower,XP 1 lower,OUTN 1 lower,RDY 1
    lower,FP 2 lower,OUTP 2 lower,FOOT 2
    middle,CLKB 0 middle,INP 0 middle,FN 0 middle,XP 0 middle,NOR 0
    middle,INN 1 middle,FP 1 middle,XN 1
    middle,LP 2 middle,OUTP 2
    middle,LN 3 middle,OUTN 3
    middle,RDY 4
    middle,CLK 5
    upper,CLKB 0 upper,FN 0 upper,LN 0 upper,XN 0 upper,NOR 0
    upper,TAILB 1 upper,XP 1 upper,OUTN 1 upper,RDY 1
    upper,FP 2 upper,LP 2 upper,OUTP 2
}

# Devices: row, name, x, gate, left, right, width, length
# The input pair and the NMOS and PMOS latch pairs are split in two halves
# each, placed ABBA between dummies. Each latch half sits under the PMOS half
# with the same gate, so one metal1 column joins both gates.
set devices {
    n MCLKN     1.00 CLK  VSS  CLKB 0.84 0.15
    n MTAIL     2.05 CLK  VSS  TAIL 2    0.15
    n DUMMY     3.10 VSS  VSS  VSS  1    0.15
    n MINP_A    4.15 INP  FN   TAIL 1    0.15
    n MINN_A    5.20 INN  TAIL FP   1    0.15
    n MINN_B    6.25 INN  FP   TAIL 1    0.15
    n MINP_B    7.30 INP  TAIL FN   1    0.15
    n DUMMY     8.35 VSS  VSS  VSS  1    0.15
    n MRESETP  11.00 FN   VSS  LP   1    0.15
    n DUMMY    12.05 VSS  VSS  VSS  0.75 0.15
    n MLATNP_A 13.10 LN   VSS  LP   0.75 0.15
    n MLATNN_A 14.15 LP   LN   VSS  0.75 0.15
    n MLATNN_B 15.20 LP   VSS  LN   0.75 0.15
    n MLATNP_B 16.25 LN   LP   VSS  0.75 0.15
    n DUMMY    17.30 VSS  VSS  VSS  0.75 0.15
    n MRESETN  18.35 FP   LN   VSS  1    0.15
    n MSKEWPN  19.75 LP   VSS  XP   0.7  0.15
    n MSKEWNN  21.15 LN   VSS  XN   0.7  0.15
    n MOUTPN   22.55 XP   VSS  OUTP 1    0.15
    n MOUTNN   23.95 XN   VSS  OUTN 1    0.15
    n MNORP    25.35 OUTP FOOT NOR  2    0.15
    n MNORN    26.40 OUTN NOR  FOOT 2    0.15
    n MNORFOOT 27.45 CLK  FOOT VSS  2    0.15
    n MRDYN    28.85 NOR  VSS  RDY  0.84 0.15
    p MCLKP     1.00 CLK  VDD  CLKB 1.5  0.15
    p MTAILB    2.60 CLKB VDD  TAILB 5   0.15
    p MPRESETP  3.65 CLK  VDD  FN   0.84 0.15
    p MPRESETN  7.85 CLK  VDD  FP   0.84 0.15
    p DUMMY    12.05 VDD  VDD  VDD  1    0.15
    p MLATPP_A 13.10 LN   TAILB LP  1    0.15
    p MLATPN_A 14.15 LP   LN   TAILB 1   0.15
    p MLATPN_B 15.20 LP   TAILB LN  1    0.15
    p MLATPP_B 16.25 LN   LP   TAILB 1   0.15
    p DUMMY    17.30 VDD  VDD  VDD  1    0.15
    p MSKEWPP  19.75 LP   VDD  XP   1    0.15
    p MSKEWNP  21.15 LN   VDD  XN   1    0.15
    p MOUTPP   22.55 XP   VDD  OUTP 3    0.15
    p MOUTNP   23.95 XN   VDD  OUTN 3    0.15
    p MNORKEEP 25.85 RDY  VDD  NOR  0.42 1
    p MNORPRE  27.45 CLK  VDD  NOR  0.84 0.15
    p MRDYP    28.85 NOR  VDD  RDY  3    0.15
}

# Feedthroughs between the channels
set feedthroughs {
    CLKB 0.00 FN 9.10 FP 9.70 LP 10.30 LN 19.05 XP 20.45 XN 21.85
    OUTP 23.25 OUTN 24.65 NOR 28.15 RDY 29.55
}

# Ports entering from the edges
set left_ports {CLK}
set right_ports {OUTP OUTN RDY}
set top_ports {INP 4.70 INN 5.75}

# Draw a via from metal1 to metal2
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a metal1 column
proc column {x y0 y1} {
    if {$y0 > $y1} {
        set swap $y0
        set y0 $y1
        set y1 $swap
    }
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# Remember where a net meets its track
proc tap {channel net x} {
    global pins
    lappend pins($channel,$net) $x
    via1 $x [track_y $channel $::track($channel,$net)]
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
        topc $top botc [expr {!$top}] full_metal 1
    set cell [instance list celldef generated]
    select cell generated
    delete
    set device_cells($key) $cell
    return $cell
}

# Paint rails and substrate and well taps
puts "comparator: rails and taps"
rect m1 $left_edge 0 $right_edge $vss_top
rect psd -0.4 0.12 29.9 0.68
rect psc -0.2 0.315 29.7 0.485
rect li -0.3 0.235 29.8 0.565
rect mcon -0.2 0.315 29.7 0.485
rect m1 $left_edge $vdd_bottom $right_edge $vdd_top
rect nwell -0.8 9.55 30.4 18.65
rect nsd -0.4 17.72 29.9 18.28
rect nsc -0.2 17.915 29.7 18.085
rect li -0.3 17.835 29.8 18.165
rect mcon -0.2 17.915 29.7 18.085

# Place and connect the devices
puts "comparator: devices"
set vss_reach [expr {$vss_top - 0.4}]
set vdd_reach [expr {$vdd_bottom + 0.4}]
set index 0
foreach {row name x gate left right width length} $devices {
    set dummy [expr {$name eq "DUMMY"}]
    set cell [device_cell $row $width $length $dummy]
    set half [expr {$width / 2.0}]
    set offset [expr {$length / 2.0 + 0.145}]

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

    # Run the gate to its middle track
    set y [track_y middle $track(middle,$gate)]
    if {$row eq "n"} {
        column $x $nmos_pad [expr {$y + 0.16}]
    } else {
        column $x $pmos_pad [expr {$y - 0.16}]
    }
    tap middle $gate $x

    # Run source and drain to their rail or track
    foreach net [list $left $right] side {-1 1} {
        set xs [expr {$x + $side * $offset}]
        if {$row eq "n"} {
            set end [expr {$nmos_pad - $width - 0.275 + 0.1}]
            if {$net eq "VSS"} {
                column $xs $vss_reach $end
            } else {
                column $xs [expr {[track_y lower $track(lower,$net)] - 0.16}] $end
                tap lower $net $xs
            }
        } else {
            set end [expr {$pmos_pad + $width + 0.32 - 0.1}]
            if {$net eq "VDD"} {
                column $xs $end $vdd_reach
            } else {
                column $xs $end [expr {[track_y upper $track(upper,$net)] + 0.16}]
                tap upper $net $xs
            }
        }
    }
}

# Climb through the feedthroughs
puts "comparator: feedthroughs"
foreach {net x} $feedthroughs {
    set heights {}
    foreach channel {lower middle upper} {
        if {[info exists track($channel,$net)]} {
            lappend heights [track_y $channel $track($channel,$net)]
            tap $channel $net $x
        }
    }
    set heights [lsort -real $heights]
    column $x [expr {[lindex $heights 0] - 0.16}] [expr {[lindex $heights end] + 0.16}]
}

# Bring the inputs down from the top on metal3
foreach {net x} $top_ports {
    set y [track_y middle $track(middle,$net)]
    lappend pins(middle,$net) $x
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $vdd_top
    box [internal [expr {$x - 0.2}]] [internal [expr {$vdd_top - 0.4}]] [internal [expr {$x + 0.2}]] [internal $vdd_top]
    label $net n m3
    port make
}

# Extend the side ports to the edges
foreach net $left_ports {
    lappend pins(middle,$net) [expr {$left_edge + 0.16}]
}
foreach net $right_ports {
    lappend pins(middle,$net) [expr {$right_edge - 0.16}]
}

# Draw the tracks
puts "comparator: tracks"
foreach key [lsort [array names pins]] {
    lassign [split $key ,] channel net
    set xs [lsort -real $pins($key)]
    set y [track_y $channel $track($key)]
    rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.16}]
}

# Label the ports in the schematic's order
puts "comparator: labels"
foreach net $left_ports {
    set y [track_y middle $track(middle,$net)]
    box [internal $left_edge] [internal [expr {$y - 0.16}]] [internal [expr {$left_edge + 0.4}]] [internal [expr {$y + 0.16}]]
    label $net w m2
    port make
}
foreach net $right_ports {
    set y [track_y middle $track(middle,$net)]
    box [internal [expr {$right_edge - 0.4}]] [internal [expr {$y - 0.16}]] [internal $right_edge] [internal [expr {$y + 0.16}]]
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
