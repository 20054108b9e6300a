# dac_array on the kit's Magic technology; the GDS goes to the file named
# by DAC_ARRAY_GDS

source [file join [file dirname [file normalize [info script]]] devices.tcl]

drc off
load dac_array -silent

# unit sources: 4 rows of 8 two-finger strips, one of each unit and the
# master per row, point-symmetric about the array centre, dummies at the ends
set unit_w 14.375
set unit_l 4.0
set unit_rows {
    {dummy u0 u1 u2 u3 u4 u5 u6 m dummy}
    {dummy u4 u5 u6 m u0 u1 u2 u3 dummy}
    {dummy u3 u2 u1 u0 m u6 u5 u4 dummy}
    {dummy m u6 u5 u4 u3 u2 u1 u0 dummy}
}
set units {u0 u1 u2 u3 u4 u5 u6 m}
set drains {u0 u1 u2 u3 u4 u5 u6 md}
set sources {s0 s1 s2 s3 s4 s5 s6 sm}
set unit_devices [dict create]
foreach unit $units drain $drains source $sources {
    dict set unit_devices $unit [list $source $drain pg]
}

# Each drain track runs from its unit to the channel only, and the rows'
# point symmetry gives every unit the same total length. Full-length source
# tracks flank every unit's drain track, and the channel lines alternate the
# same way, so that the seven units see the same neighbours; the master's
# drain takes the odd place next to the vdd shield.
set unit_tracks {}
set unit_lines [dict create pg 98.5]
set x 99.3
foreach drain $drains source $sources {
    lappend unit_tracks $source $drain
    dict set unit_lines $source $x
    dict set unit_lines $drain [expr {$x + 0.8}]
    set x [expr {$x + 1.6}]
}
lappend unit_tracks vdd

set unit_reach [device_array p 0.0 0.0 $unit_w $unit_l 2 0.6 16.375 $unit_rows \
    $unit_devices $unit_tracks $drains pg vdd $unit_lines]
lassign [dict get $unit_reach ring] ring_x1 ring_y1 ring_x2 ring_y2
set unit_ring_top [expr {$ring_y2 + 0.25}]

# unit source resistors: 10 segments of 123.1 um each, columns in the order
# 0..7 7..0 repeated, so that every unit's centroid is the field's centre
set segment_l 123.1
set field_y 74.0
set columns {}
set chains [dict create]
for {set i 0} {$i < 80} {incr i} {
    set k [expr {$i % 16 < 8 ? $i % 16 : 15 - $i % 16}]
    lappend columns [list [expr {1.0 + $i * 0.98}] 0.8 $segment_l]
    dict lappend chains $k $i
}
set unit_chains {}
dict for {k indices} $chains {
    lappend unit_chains [list vdd [lindex $sources $k] $indices]
}
set exits [dict create]
foreach net $sources {
    dict set exits $net [dict get $unit_lines $net]
}
# the resistors' vdd ends drop onto a bar that a strap left of the array feeds
set strap_vdd -3.0
set bar_vdd [expr {$unit_ring_top + 1.2}]
set exit_y [resistor_field $columns $field_y $unit_chains $exits [dict create vdd $bar_vdd]]
rect metal2 [expr {$strap_vdd - 0.75}] [expr {$bar_vdd - 0.5}] [expr {[lindex $columns 7 0] + 0.2}] [expr {$bar_vdd + 0.5}]

# channel lines: sources up to the field, drains and pg down to the ports;
# every drain line runs to the same height so that all have one length
set port_y -7.0
set drain_top 0
foreach net $drains {
    set drain_top [expr {max($drain_top, [lindex [dict get $unit_reach $net] 1])}]
}
foreach net $sources {
    vwire metal3 [dict get $unit_lines $net] [lindex [dict get $unit_reach $net] 0] [dict get $exit_y $net]
}
foreach net $drains {
    vwire metal3 [dict get $unit_lines $net] $port_y $drain_top
}

# common-mode sinks: single fingers, MSP and MSN point-symmetric with MSD
# among them, dummies at the row ends
set sink_w 5.76
set sink_l 6.0
set sink_rows {
    {dummy p n p n p n p n dummy}
    {dummy n p d n p d p n dummy}
    {dummy n p d p n d p n dummy}
    {dummy n p n p n p n p dummy}
}
set sink_devices [dict create p {ssp ioutp ns} n {ssn ioutn ns} d {ssd ns ns}]

# right channel, shared by the sinks and the sink bias
set right_lines [dict create]
set x 191.3
foreach net {ns ioutp ioutn ssp ssn ssd pc pd pg ng vdd vss} {
    dict set right_lines $net $x
    set x [expr {$x + 0.8}]
}
set sink_reach [device_array n 117.0 0.0 $sink_w $sink_l 1 0.6 7.76 $sink_rows \
    $sink_devices {vss ssp ioutp ns ioutn ssn ssd} {} ns vss $right_lines]
lassign [dict get $sink_reach ring] sink_x1 sink_y1 sink_x2 sink_y2
set sink_ring_top [expr {$sink_y2 + 0.25}]

# sink resistors: RSP and RSN in 6 segments of 105.5 um, interleaved,
# RSD in 10 segments of 111.9 um, five at each side
set columns {}
set order {d d d d d p n n p p n n p p n n p d d d d d}
set chains [dict create]
set i 0
foreach name $order {
    if {$name eq "d"} {
        lappend columns [list [expr {118.0 + $i * 1.2}] 0.5 111.9]
    } else {
        lappend columns [list [expr {118.0 + $i * 1.2}] 1.0 105.5]
    }
    dict lappend chains $name $i
    incr i
}
set sink_chains [list \
    [list vss ssp [dict get $chains p]] \
    [list vss ssn [dict get $chains n]] \
    [list vss ssd [dict get $chains d]]]
set exits [dict create]
foreach net {ssp ssn ssd} {
    dict set exits $net [dict get $right_lines $net]
}
set strap_vss 113.5
set bar_vss [expr {$sink_ring_top + 1.1}]
set exit_y [resistor_field $columns 37.0 $sink_chains $exits [dict create vss $bar_vss]]
rect metal2 [expr {$strap_vss - 0.75}] [expr {$bar_vss - 0.5}] [expr {[lindex $columns 6 0] + 0.2}] [expr {$bar_vss + 0.5}]
foreach net {ssp ssn ssd} {
    vwire metal3 [dict get $right_lines $net] [lindex [dict get $sink_reach $net] 0] [dict get $exit_y $net]
}
foreach net {ioutp ioutn} {
    vwire metal3 [dict get $right_lines $net] $port_y [lindex [dict get $sink_reach $net] 1]
}

# sink bias, stacked under the right channel: MNC, MNK, the MPD and MPM
# mirror, and the start-up device MST
set bias_right 189.4
set mnc [device_array n [expr {$bias_right - [mos_width 6.0 2]}] 40.0 4.0 6.0 2 0.6 6.0 \
    {{c}} [dict create c {vss pc ng}] {vss pc} {} ng none $right_lines]
set mnk [device_array n [expr {$bias_right - [mos_width 10.0 4]}] 48.0 4.0 10.0 4 0.6 6.0 \
    {{k} {k} {k} {k} {k} {k}} [dict create k {pc pd ns}] {pc pd} {} ns none $right_lines]
set mirror_width [expr {8 * [mos_width 1.0 2] + 7 * 0.6}]
set mirror [device_array p [expr {$bias_right - $mirror_width}] 87.0 10.0 1.0 2 0.6 14.0 \
    {{a b b a a b b a}} [dict create a {vdd pd pd} b {vdd ns pd}] {vdd pd ns} {} pd none $right_lines]

# MST is too narrow for tracks over it: its drain takes a via on the
# stripe, its source a bridge to the ring
set mst_x [expr {$bias_right - [mos_width 20.0 1]}]
set mst_y 103.0
lassign [mos p $mst_x $mst_y 0.5 20.0 1] mst_source mst_drain
tap_ring n [expr {$mst_x - 0.6}] [expr {$mst_y - 0.8}] [expr {$bias_right + 0.6}] [expr {$mst_y + 1.5}]
rect nwell [expr {$mst_x - 1.91}] [expr {$mst_y - 2.11}] [expr {$bias_right + 1.91}] [expr {$mst_y + 2.81}]
rect metal1 [expr {$mst_x - 0.8}] [expr {$mst_y + 0.07}] [expr {$mst_x + 0.3}] [expr {$mst_y + 0.43}]
set mst_ns [expr {$mst_y + 0.25}]
set mst_pg [gate_row $mst_y 0.5]
via via1 $mst_drain $mst_ns
hwire metal2 $mst_drain [dict get $right_lines ns] $mst_ns
via via2 [dict get $right_lines ns] $mst_ns
via via1 [expr {$mst_x + 10.34}] $mst_pg
hwire metal2 [expr {$mst_x + 10.34}] [dict get $right_lines pg] $mst_pg
via via2 [dict get $right_lines pg] $mst_pg

# bias lines
set line_ns [dict get $right_lines ns]
vwire metal3 $line_ns [lindex [dict get $sink_reach ns] 0] $mst_ns
vwire metal3 [dict get $right_lines pc] [lindex [dict get $mnc pc] 0] [lindex [dict get $mnk pc] 1]
vwire metal3 [dict get $right_lines pd] [lindex [dict get $mnk pd] 0] [lindex [dict get $mirror pd] 1]
vwire metal3 [dict get $right_lines ng] $port_y [lindex [dict get $mnc ng] 1]

# pg joins the unit channel to MST over metal4
set line_pg [dict get $right_lines pg]
set unit_pg [dict get $unit_lines pg]
vwire metal3 $unit_pg $port_y $mst_pg
vwire metal3 $line_pg $mst_pg [expr {$mst_pg - 1.0}]
via via3 $unit_pg $mst_pg
via via3 $line_pg $mst_pg
hwire metal4 $unit_pg $line_pg $mst_pg

# supplies: each ring's corner tied to its line, the unit ring over metal4
set line_vdd [dict get $right_lines vdd]
set line_vss [dict get $right_lines vss]
foreach {array net} [list $mnc vss $mnk vss $mirror vdd] {
    lassign [dict get $array ring] x1 y1 x2 y2
    set y [expr {$y1 - 0.25}]
    via via1 [expr {$x2 + 0.25}] $y
    hwire metal2 [expr {$x2 + 0.25}] [dict get $right_lines $net] $y
    via via2 [dict get $right_lines $net] $y
}
set y [expr {$mst_y - 1.05}]
via via1 [expr {$bias_right + 0.85}] $y
hwire metal2 [expr {$bias_right + 0.85}] $line_vdd $y
via via2 $line_vdd $y
vwire metal3 $line_vdd $port_y $y

set y [expr {$sink_y1 - 0.25}]
via via1 [expr {$sink_x2 + 0.25}] $y
hwire metal2 [expr {$sink_x2 + 0.25}] $line_vss $y
via via2 $line_vss $y
vwire metal3 $line_vss $port_y [expr {[lindex [dict get $mnk ring] 1] - 0.25}]

# Supply straps: the unit resistors draw 8 I_u from vdd and the sink
# resistors 7.5 I_u into vss, so each has a 1.5 um metal3 strap and a
# metal4 bus to its line, and the rings tie to the straps.
set bus_vdd -2.5
set bus_vss -5.0
foreach {strap bar bus line} [list $strap_vdd $bar_vdd $bus_vdd $line_vdd $strap_vss $bar_vss $bus_vss $line_vss] {
    rect metal3 [expr {$strap - 0.75}] [expr {$bus - 0.75}] [expr {$strap + 0.75}] [expr {$bar + 0.5}]
    via_block via2 [expr {$strap - 0.75}] [expr {$bar - 0.5}] [expr {$strap + 0.75}] [expr {$bar + 0.5}]
    rect metal4 [expr {$strap - 0.75}] [expr {$bus - 0.75}] [expr {$line + 0.75}] [expr {$bus + 0.75}]
    via_block via3 [expr {$strap - 0.75}] [expr {$bus - 0.75}] [expr {$strap + 0.75}] [expr {$bus + 0.75}]
    via_block via3 [expr {$line - 0.15}] [expr {$bus - 0.75}] [expr {$line + 0.15}] [expr {$bus + 0.75}]
}
foreach {strap x1 y1 y2} [list $strap_vdd $ring_x1 $ring_y1 $ring_y2 $strap_vss $sink_x1 $sink_y1 $sink_y2] {
    set x [expr {$x1 - 0.25}]
    for {set y [expr {$y1 + 2.0}]} {$y < $y2} {set y [expr {$y + 8.0}]} {
        via via1 $x $y
        hwire metal2 $x $strap $y
        via via2 $strap $y
    }
}

# ports on the bottom edge
foreach {net x} [list \
        pg $unit_pg vdd $line_vdd vss $line_vss ng [dict get $right_lines ng] \
        ioutp [dict get $right_lines ioutp] ioutn [dict get $right_lines ioutn]] {
    port_label $net metal3 [expr {$x - 0.15}] [expr {$port_y - 0.2}] [expr {$x + 0.15}] [expr {$port_y + 0.1}]
}
foreach net $drains {
    set x [dict get $unit_lines $net]
    port_label $net metal3 [expr {$x - 0.15}] [expr {$port_y - 0.2}] [expr {$x + 0.15}] [expr {$port_y + 0.1}]
}

gds write $env(DAC_ARRAY_GDS)
quit -noprompt
