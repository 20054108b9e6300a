# dac_array drawing procedures, lengths in microns

# 5 nm grid
proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [on_grid $x1]] [format %.3fum [on_grid $y1]] \
        [format %.3fum [on_grid $x2]] [format %.3fum [on_grid $y2]]
    paint $layer
}

# smallest via; every wire overhangs it by 0.05
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# MOS strip of nf fingers sharing their source and drain stripes, gate
# contacts in one metal1 row on top; x0 is the diffusion's left edge, y0 the
# channel's bottom. Returns the stripe centres.
proc mos {type x0 y0 w l nf} {
    if {$type eq "p"} {
        set diffusion pdiff
        set contact pdc
    } else {
        set diffusion ndiff
        set contact ndc
    }
    set pitch [expr {$l + 0.38}]
    rect $diffusion $x0 $y0 [expr {$x0 + $nf * $pitch + 0.3}] [expr {$y0 + $w}]

    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + 0.15 + $i * $pitch}]
        lappend stripes $x
        rect $contact [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$y0 + $w - 0.07}]
        rect metal1 [expr {$x - 0.15}] [expr {$y0 + 0.07}] [expr {$x + 0.15}] [expr {$y0 + $w - 0.07}]
    }

    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x0 + 0.34 + $i * $pitch}]
        rect poly $xg [expr {$y0 - 0.18}] [expr {$xg + $l}] [expr {$y0 + $w + 0.37}]
        rect pc [expr {$xg + 0.11}] [expr {$y0 + $w + 0.14}] [expr {$xg + $l - 0.11}] [expr {$y0 + $w + 0.3}]
    }
    rect metal1 [expr {$x0 + 0.34}] [expr {$y0 + $w + 0.115}] \
        [expr {$x0 + 0.34 + ($nf - 1) * $pitch + $l}] [expr {$y0 + $w + 0.415}]
    return $stripes
}

# y of the gate contact row of a strip drawn by mos
proc gate_row {y0 w} {
    return [expr {$y0 + $w + 0.265}]
}

# width of a strip drawn by mos
proc mos_width {l nf} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# straight tap stripe
proc tap_stripe {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.17}] [expr {$y - 0.08}] [expr {$x2 - 0.17}] [expr {$y + 0.08}]
        rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.17}] [expr {$x + 0.08}] [expr {$y2 - 0.17}]
        rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }
}

# tap ring, inner edge on the box
proc tap_ring {type x1 y1 x2 y2} {
    set xo1 [expr {$x1 - 0.5}]
    set yo1 [expr {$y1 - 0.5}]
    set xo2 [expr {$x2 + 0.5}]
    set yo2 [expr {$y2 + 0.5}]
    tap_stripe $type $xo1 $yo1 $xo2 $y1
    tap_stripe $type $xo1 $y2 $xo2 $yo2
    tap_stripe $type $xo1 $y1 $x1 $y2
    tap_stripe $type $x2 $y1 $xo2 $y2
    rect metal1 [expr {$xo1 + 0.1}] [expr {$yo1 + 0.1}] [expr {$x1 - 0.1}] [expr {$yo2 - 0.1}]
    rect metal1 [expr {$x2 + 0.1}] [expr {$yo1 + 0.1}] [expr {$xo2 - 0.1}] [expr {$yo2 - 0.1}]
}

# Vertical rsil segment centred on x, body from y0 to y0 + l. Returns the y
# of its bottom and top head contacts.
proc rsil_segment {x y0 w l} {
    set half [expr {$w / 2.0}]
    set y1 [expr {$y0 + $l}]
    rect poly [expr {$x - $half}] [expr {$y0 - 0.35}] [expr {$x + $half}] [expr {$y1 + 0.35}]
    rect rsil [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    foreach yc [list [expr {$y0 - 0.2}] [expr {$y1 + 0.2}]] {
        rect pc [expr {$x - $half + 0.07}] [expr {$yc - 0.08}] [expr {$x + $half - 0.07}] [expr {$yc + 0.08}]
        rect metal1 [expr {$x - $half + 0.02}] [expr {$yc - 0.105}] [expr {$x + $half - 0.02}] [expr {$yc + 0.105}]
    }
    return [list [expr {$y0 - 0.2}] [expr {$y1 + 0.2}]]
}

# Assign horizontal intervals {x1 x2 ...} to tracks so that no two on one
# track come closer than gap. Returns the track index of each interval.
proc assign_tracks {intervals {gap 0.8}} {
    set order [lsort -real -index 0 [lmap i [lsearch -all $intervals *] \
        {list [expr {min([lindex $intervals $i 0], [lindex $intervals $i 1])}] $i}]]
    set ends {}
    set result [lrepeat [llength $intervals] 0]
    foreach item $order {
        lassign $item start index
        set stop [expr {max([lindex $intervals $index 0], [lindex $intervals $index 1])}]
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $gap > $start} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $stop
        } else {
            lset ends $track $stop
        }
        lset result $index $track
    }
    return $result
}

# Rows of MOS strips over which every source and drain net has its own
# metal2 track, each track running out to the metal3 line of its net.
#   pattern   rows of device names, bottom row first; a "dummy" is tied to the ring
#   devices   name -> {source drain gate}
#   tracks    nets of the tracks over a row, bottom first; the ring's net, if
#             listed, is a shield over the whole row tied to the dummies
#   trimmed   nets whose track starts at its first via rather than at the
#             first device
#   line_x    net -> x of its metal3 line, right of the array
# Returns net -> {lowest highest} via on its line, and ring -> the ring's inner box.
proc device_array {type x0 y0 w l nf gap row_pitch pattern devices tracks trimmed gate_net ring_net line_x} {
    set width [mos_width $l $nf]
    set pitch [expr {$width + $gap}]
    set columns [llength [lindex $pattern 0]]
    set x_end [expr {$x0 + ($columns - 1) * $pitch + $width}]
    set track_end 0
    foreach net [concat $tracks $gate_net] {
        if {$net ne $ring_net} {
            set track_end [expr {max($track_end, [dict get $line_x $net])}]
        }
    }
    set reach [dict create]

    set row 0
    foreach names $pattern {
        set yb [expr {$y0 + $row * $row_pitch}]
        set y_gate [gate_row $yb $w]
        set track_y [dict create]
        set start [dict create]
        set k 0
        foreach net $tracks {
            dict set track_y $net [expr {$yb + 0.6 + $k * 0.8}]
            incr k
        }
        set x_first ""
        set x_last ""
        set column 0
        foreach name $names {
            set xd [expr {$x0 + $column * $pitch}]
            set stripes [mos $type $xd $yb $w $l $nf]
            if {$name eq "dummy"} {
                # stripes and gate row in one piece, bridged to the ring
                rect metal1 $xd [expr {$yb + $w - 0.07}] [expr {$xd + $width}] [expr {$yb + $w + 0.2}]
                if {$column == 0} {
                    rect metal1 [expr {$xd - 0.8}] [expr {$yb + 0.07}] [expr {$xd + 0.3}] [expr {$yb + $w - 0.07}]
                } else {
                    rect metal1 [expr {$xd + $width - 0.3}] [expr {$yb + 0.07}] [expr {$xd + $width + 0.8}] [expr {$yb + $w - 0.07}]
                }
                if {[dict exists $track_y $ring_net]} {
                    foreach x $stripes {
                        via via1 $x [dict get $track_y $ring_net]
                    }
                }
                set x_last [lindex $stripes end]
            } else {
                if {$x_first eq ""} {
                    set x_first [lindex $stripes 0]
                }
                lassign [dict get $devices $name] source drain gate
                set i 0
                foreach x $stripes {
                    set net [expr {$i % 2 ? $drain : $source}]
                    via via1 $x [dict get $track_y $net]
                    if {![dict exists $start $net]} {
                        dict set start $net $x
                    }
                    incr i
                }
                for {set g 0} {$g < $nf} {incr g} {
                    via via1 [expr {([lindex $stripes $g] + [lindex $stripes [expr {$g + 1}]]) / 2.0}] $y_gate
                }
            }
            incr column
        }

        if {[dict exists $track_y $ring_net]} {
            set x_shield [expr {$x0 + 0.15}]
            hwire metal2 $x_shield $x_last [dict get $track_y $ring_net]
            dict unset track_y $ring_net
        }
        dict set track_y $gate_net,gate $y_gate
        dict for {key y} $track_y {
            set net [lindex [split $key ,] 0]
            if {$net in $trimmed && [dict exists $start $net] && $key eq $net} {
                hwire metal2 [dict get $start $net] $track_end $y
            } else {
                hwire metal2 $x_first $track_end $y
            }
            set x [dict get $line_x $net]
            via via2 $x $y
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] low high
                dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
            } else {
                dict set reach $net [list $y $y]
            }
        }
        incr row
    }

    # taps: a ring and a bar between rows
    set rows [llength $pattern]
    set ring_x1 [expr {$x0 - 0.6}]
    set ring_x2 [expr {$x_end + 0.6}]
    set ring_y1 [expr {$y0 - 0.8}]
    set ring_y2 [expr {$y0 + ($rows - 1) * $row_pitch + $w + 1.0}]
    set tap [expr {$type eq "p" ? "n" : "p"}]
    tap_ring $tap $ring_x1 $ring_y1 $ring_x2 $ring_y2
    for {set row 1} {$row < $rows} {incr row} {
        set yt [expr {$y0 + $row * $row_pitch - ($row_pitch - $w) / 2.0}]
        tap_bar $tap $ring_x1 $ring_x2 $yt
    }
    if {$type eq "p"} {
        rect nwell [expr {$ring_x1 - 0.81}] [expr {$ring_y1 - 0.81}] [expr {$ring_x2 + 0.81}] [expr {$ring_y2 + 0.81}]
    }

    dict set reach ring [list $ring_x1 $ring_y1 $ring_x2 $ring_y2]
    return $reach
}

# tap bar across a ring
proc tap_bar {type x1 x2 y} {
    if {$type eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion [expr {$x1 - 0.5}] [expr {$y - 0.25}] [expr {$x2 + 0.5}] [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.17}] [expr {$y - 0.08}] [expr {$x2 - 0.17}] [expr {$y + 0.08}]
    rect metal1 [expr {$x1 - 0.5}] [expr {$y - 0.15}] [expr {$x2 + 0.5}] [expr {$y + 0.15}]
}

# Field of vertical rsil segments, bodies starting at y0, chained in series
# with metal2 jumpers on tracks above and below the heads, alternately.
#   columns   {x w l} of each segment
#   chains    {start_net end_net column_indices} with an even count of columns,
#             so that both ends of a chain are bottom heads
#   exits     net -> x of a metal3 line: a metal2 run below the field to it
#   drops     net -> y: a metal1 stub from the head straight down to a
#             metal2 bar at y
# Returns net -> y of the exit run, for each net in exits.
proc resistor_field {columns y0 chains exits drops} {
    set heads {}
    set top 0
    foreach column $columns {
        lassign $column x w l
        lappend heads [rsil_segment $x $y0 $w $l]
        set top [expr {max($top, $y0 + $l + 0.2)}]
    }

    set upper {}
    set lower {}
    set terminals {}
    foreach chain $chains {
        lassign $chain start_net end_net indices
        lappend terminals [list $start_net [lindex $indices 0]] [list $end_net [lindex $indices end]]
        for {set k 1} {$k < [llength $indices]} {incr k} {
            set a [lindex $indices [expr {$k - 1}]]
            set b [lindex $indices $k]
            set pair [list [lindex $columns $a 0] [lindex $columns $b 0] $a $b]
            if {$k % 2} {
                lappend upper $pair
            } else {
                lappend lower $pair
            }
        }
    }
    foreach terminal $terminals {
        lassign $terminal net index
        if {[dict exists $exits $net]} {
            lappend lower [list [lindex $columns $index 0] [dict get $exits $net] $index exit $net]
        }
    }

    # jumpers above
    set tracks [assign_tracks $upper]
    foreach jumper $upper track $tracks {
        lassign $jumper xa xb a b
        set y [expr {$top + 1.0 + $track * 0.8}]
        foreach x [list $xa $xb] index [list $a $b] {
            vwire metal1 $x [lindex $heads $index 1] $y
            via via1 $x $y
        }
        hwire metal2 $xa $xb $y
    }

    # jumpers and exits below
    set tracks [assign_tracks $lower]
    set result [dict create]
    foreach jumper $lower track $tracks {
        lassign $jumper xa xb a b
        set y [expr {$y0 - 1.2 - $track * 0.8}]
        vwire metal1 $xa [lindex $heads $a 0] $y
        via via1 $xa $y
        if {$b eq "exit"} {
            via via2 $xb $y
            dict set result [lindex $jumper 4] $y
        } else {
            vwire metal1 $xb [lindex $heads $b 0] $y
            via via1 $xb $y
        }
        hwire metal2 $xa $xb $y
    }

    foreach terminal $terminals {
        lassign $terminal net index
        if {[dict exists $drops $net]} {
            set x [lindex $columns $index 0]
            vwire metal1 $x [lindex $heads $index 0] [dict get $drops $net]
            via via1 $x [dict get $drops $net]
        }
    }
    return $result
}

# via array, 0.05 inside the overlap of two wires
proc via_block {type x1 y1 x2 y2} {
    rect $type [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# metal1 to metal3, with a metal2 pad of legal area
proc stack13 {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via2 $x $y
}
