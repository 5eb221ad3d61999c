# drawing procedures of the comparator core

set rows {}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc paint_centered {layer x y half_width half_height} {
    paint_rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc row {name kind elements {ring ""}} {
    global rows row_kind row_elements row_ring
    lappend rows $name
    set row_kind($name) $kind
    set row_elements($name) $elements
    set row_ring($name) [expr {$ring eq "ring"}]
}

# offsets of the PDK's MOS drawing, gate contact below
proc diff_offset {type} {
    return [expr {[string index $type 0] eq "p" ? 0.18 : 0.155}]
}

proc gate_drop {type} {
    return [expr {[string index $type 0] eq "p" ? 0.32 : 0.275}]
}

proc element_width {element} {
    global tap_size
    if {[lindex $element 0] eq "tap"} {
        return $tap_size
    }
    lassign $element - - type w l nf
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

proc element_height {element} {
    global tap_size
    if {[lindex $element 0] eq "tap"} {
        return $tap_size
    }
    return [lindex $element 3]
}

# place rows in x and collect pins
proc place_rows {} {
    global rows row_elements row_x row_height device_gap pins
    set pins {}
    foreach name $rows {
        set total 0.0
        set height 0.0
        foreach element $row_elements($name) {
            set total [expr {$total + [element_width $element] + $device_gap}]
            set height [expr {max($height, [element_height $element])}]
        }
        set row_height($name) $height
        set x [expr {-($total - $device_gap) / 2.0}]
        set centers {}
        foreach element $row_elements($name) {
            set width [element_width $element]
            set center [grid [expr {$x + $width / 2.0}]]
            lappend centers $center
            set x [expr {$x + $width + $device_gap}]
            add_pins $name $element $center
        }
        set row_x($name) $centers
    }
}

proc add_pins {name element center} {
    global pins
    if {[lindex $element 0] eq "tap"} {
        lappend pins [list $name drain [lindex $element 1] $center tap 0]
        return
    }
    lassign $element - - type w l nf left gate right
    set pitch [expr {$l + 0.29}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 == 0 ? $left : $right}]
        set x [grid [expr {$center + ($i - $nf / 2.0) * $pitch}]]
        lappend pins [list $name drain $net $x $type $w]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set x [grid [expr {$center + ($i - ($nf - 1) / 2.0) * $pitch}]]
        lappend pins [list $name gate $gate $x $type $w]
    }
}

# place a net's trunks from their slots
proc trunk_x {net} {
    global trunks trunk_pitch
    set xs {}
    foreach slot [dict get $trunks $net] {
        lappend xs [expr {$slot * $trunk_pitch}]
    }
    return $xs
}

# span each track from its net's leftmost to rightmost pin or trunk
proc index_tracks {} {
    global rows tracks track_of trunks pins
    array unset track_of
    set xs {}
    foreach pin $pins {
        lassign $pin name side net x
        dict lappend xs $name.$side,$net $x
    }
    foreach name $rows {
        foreach side {gate drain} {
            set channel $name.$side
            if {![info exists tracks($channel)]} {
                set tracks($channel) {}
            }
            set index 0
            foreach track $tracks($channel) {
                foreach net $track {
                    if {![dict exists $xs $channel,$net]} {
                        puts "layout: $net has no pin in $channel, track left out"
                        continue
                    }
                    set list [dict get $xs $channel,$net]
                    if {[dict exists $trunks $net]} {
                        lappend list {*}[trunk_x $net]
                    }
                    set sorted [lsort -real $list]
                    set track_of($channel,$net) [list $index [lindex $sorted 0] [lindex $sorted end]]
                }
                incr index
            }
        }
    }
}

# give a track its drawn extent
proc drawn_span {lo hi} {
    set middle [expr {($lo + $hi) / 2.0}]
    set half [expr {max(($hi - $lo) / 2.0 + 0.21, 0.4)}]
    return [list [expr {$middle - $half}] [expr {$middle + $half}]]
}

# stack rows and channels from the bottom
proc place_bands {} {
    global rows row_y row_height row_ring tracks track_pitch band_gap tap_size ring_y
    set cursor 0.0
    set ring_y(bottom) [expr {$cursor + $tap_size / 2.0}]
    set cursor [expr {$cursor + $tap_size + 0.8}]
    foreach name $rows {
        if {$row_ring($name)} {
            set ring_y(top) [expr {$cursor + 0.4 + $tap_size / 2.0}]
            set cursor [expr {$cursor + 0.4 + $tap_size + 0.8}]
        }
        set count [llength $tracks($name.gate)]
        if {$count == 0} {
            set y0 [expr {$cursor + 0.9}]
        } else {
            set y0 [expr {$cursor + 0.5 + ($count - 1) * $track_pitch + 1.1}]
        }
        set row_y($name) [grid $y0]
        set top [expr {$row_y($name) + $row_height($name)}]
        set count [llength $tracks($name.drain)]
        if {$count == 0} {
            set cursor [expr {$top + 0.4 + $band_gap}]
        } else {
            set cursor [expr {$top + 0.7 + ($count - 1) * $track_pitch + 0.5 + $band_gap}]
        }
    }
}

proc track_y {channel index} {
    global row_y row_height track_pitch
    lassign [split $channel .] name side
    if {$side eq "drain"} {
        return [grid [expr {$row_y($name) + $row_height($name) + 0.7 + $index * $track_pitch}]]
    }
    return [grid [expr {$row_y($name) - 1.1 - $index * $track_pitch}]]
}

# draw vias between metals
proc via1_at {x y} {
    paint_centered via1 $x $y 0.13 0.13
    paint_centered m1 $x $y 0.13 0.18
    paint_centered m2 $x $y 0.13 0.18
}

proc via2_at {x y} {
    paint_centered via2 $x $y 0.14 0.14
    paint_centered m2 $x $y 0.14 0.19
    paint_centered m3 $x $y 0.19 0.165
}

proc via3_at {x y} {
    paint_centered via3 $x $y 0.16 0.16
    paint_centered m4 $x $y 0.165 0.165
    paint_centered m3 $x $y 0.21 0.165
}

# draw substrate and well taps
proc tap_at {x y well} {
    global tap_size
    set half [expr {$tap_size / 2.0}]
    if {$well eq "p"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    paint_rect $diffusion [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $tap_size}]
    set yc [expr {$y + $half}]
    paint_centered li $x $yc 0.085 0.165
    paint_centered $contact $x $yc 0.085 0.085
    paint_centered mcon $x $yc 0.085 0.085
    paint_centered m1 $x $yc 0.145 0.18
}

# draw a PDK device as a cell and place it
proc device_cell {type w l nf} {
    global model device_cells
    set key $type,$w,$l,$nf
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    set name cmp_device_[array size device_cells]
    set device_cells($key) $name
    load $name -silent
    box values 0 0 0 0
    set defaults [sky130::$model($type)_defaults]
    set params [dict merge $defaults [list w $w l $l nf $nf m 1 guard 0 topc 0 botc 1]]
    sky130::$model($type)_draw $params
    load cmp_work -silent
    return $name
}

proc draw_rows {} {
    global rows row_elements row_x row_y row_kind row_height
    foreach name $rows {
        set y0 $row_y($name)
        set xmin 1e9
        set xmax -1e9
        foreach element $row_elements($name) center $row_x($name) {
            set half [expr {[element_width $element] / 2.0}]
            set xmin [expr {min($xmin, $center - $half)}]
            set xmax [expr {max($xmax, $center + $half)}]
            if {[lindex $element 0] eq "tap"} {
                tap_at $center $y0 $row_kind($name)
                continue
            }
            lassign $element - - type w l nf
            set cell [device_cell $type $w $l $nf]
            set origin [grid [expr {$y0 - [diff_offset $type] + $w / 2.0}]]
            box values 0 0 0 0
            getcell $cell child 0 0 parent ${center}um ${origin}um
        }
        if {$row_kind($name) eq "p"} {
            paint_rect nwell [expr {$xmin - 0.8}] [expr {$y0 - 0.75}] [expr {$xmax + 0.8}] [expr {$y0 + $row_height($name) + 0.4}]
        }
        puts "layout: row $name at y = $y0, x from [grid $xmin] to [grid $xmax]"
    }
}

# draw stubs from pins to tracks
proc add_length {net layer length} {
    global wire_length
    if {![info exists wire_length($net,$layer)]} {
        set wire_length($net,$layer) 0.0
    }
    set wire_length($net,$layer) [expr {$wire_length($net,$layer) + abs($length)}]
}

proc draw_wires {} {
    global pins row_y track_of m1_stub m2_stub m3_width m4_width
    foreach pin $pins {
        lassign $pin name side net x type w
        set channel $name.$side
        if {![info exists track_of($channel,$net)]} continue
        set ty [track_y $channel [lindex $track_of($channel,$net) 0]]
        if {$side eq "drain"} {
            if {$type eq "tap"} {
                set ya [expr {$row_y($name) + 0.3}]
            } else {
                set ya [expr {$row_y($name) + $w - 0.18}]
            }
            via1_at $x $ya
            paint_rect m2 [expr {$x - $m2_stub / 2}] $ya [expr {$x + $m2_stub / 2}] $ty
            add_length $net m2 [expr {$ty - $ya}]
            via2_at $x $ty
        } else {
            set yg [expr {$row_y($name) - [gate_drop $type]}]
            paint_rect m1 [expr {$x - $m1_stub / 2}] $ty [expr {$x + $m1_stub / 2}] $yg
            add_length $net m1 [expr {$yg - $ty}]
            via1_at $x $ty
            via2_at $x $ty
        }
    }
    foreach key [array names track_of] {
        lassign [split $key ,] channel net
        lassign $track_of($key) index lo hi
        set ty [track_y $channel $index]

        # stretch short tracks to the minimum metal3 area
        lassign [drawn_span $lo $hi] left right
        add_length $net m3 [expr {$hi - $lo}]
        paint_rect m3 $left [expr {$ty - $m3_width / 2}] $right [expr {$ty + $m3_width / 2}]
    }
}

proc trunk_extent {net} {
    global track_of
    set ys {}
    foreach key [array names track_of *,$net] {
        lassign [split $key ,] channel
        lappend ys [track_y $channel [lindex $track_of($key) 0]]
    }
    return $ys
}

proc ring_stack {x y} {
    via1_at $x $y
    via2_at $x $y
    via3_at $x $y
    paint_centered m3 $x $y 0.4 0.165
}

proc draw_trunks {} {
    global trunks m4_width ring_y
    foreach net [dict keys $trunks] {
        foreach x [trunk_x $net] {
            set ys [trunk_extent $net]
            foreach y $ys {
                via3_at $x $y
            }
            if {$net eq "VSS"} {
                ring_stack $x $ring_y(bottom)
                ring_stack $x $ring_y(top)
                lappend ys $ring_y(bottom) $ring_y(top)
            }
            set ys [lsort -real $ys]
            set low [lindex $ys 0]
            set high [lindex $ys end]
            paint_rect m4 [expr {$x - $m4_width / 2}] [expr {$low - 0.165}] [expr {$x + $m4_width / 2}] [expr {$high + 0.165}]
            add_length $net m4 [expr {$high - $low}]
        }
    }
}

# draw the substrate ring around the core
proc draw_ring {} {
    global ring_y ring_x tap_size
    set half [expr {$tap_size / 2.0}]
    set left [expr {-$ring_x}]
    set right $ring_x
    set bottom $ring_y(bottom)
    set top $ring_y(top)
    foreach {layer width} {psd 0.6 li 0.17 m1 0.33} {
        set w [expr {$width / 2.0}]
        paint_rect $layer [expr {$left - $w}] [expr {$bottom - $w}] [expr {$right + $w}] [expr {$bottom + $w}]
        paint_rect $layer [expr {$left - $w}] [expr {$top - $w}] [expr {$right + $w}] [expr {$top + $w}]
        paint_rect $layer [expr {$left - $w}] [expr {$bottom - $w}] [expr {$left + $w}] [expr {$top + $w}]
        paint_rect $layer [expr {$right - $w}] [expr {$bottom - $w}] [expr {$right + $w}] [expr {$top + $w}]
    }
    foreach layer {psc mcon} {
        paint_rect $layer [expr {$left + 0.4}] [expr {$bottom - 0.085}] [expr {$right - 0.4}] [expr {$bottom + 0.085}]
        paint_rect $layer [expr {$left + 0.4}] [expr {$top - 0.085}] [expr {$right - 0.4}] [expr {$top + 0.085}]
        paint_rect $layer [expr {$left - 0.085}] [expr {$bottom + 0.4}] [expr {$left + 0.085}] [expr {$top - 0.4}]
        paint_rect $layer [expr {$right - 0.085}] [expr {$bottom + 0.4}] [expr {$right + 0.085}] [expr {$top - 0.4}]
    }
    puts "layout: guard ring from x = $left to $right, y = $bottom to $top"
}

# label ports on their trunks
proc draw_labels {} {
    global ports trunks
    set index 0
    foreach net $ports {
        incr index
        if {![dict exists $trunks $net]} {
            error "port $net has no trunk to label"
        }
        set ys [lsort -real [trunk_extent $net]]
        set x [lindex [trunk_x $net] 0]
        set y [lindex $ys 0]
        set_box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        label $net c metal4
        select clear
        select area label
        port make $index
        select clear
    }
}

proc build_layout {} {
    global cell_name out_dir trunks tracks rows report_nets wire_length
    file mkdir $out_dir
    load cmp_work -silent
    place_rows
    index_tracks
    place_bands
    puts "layout: [dict size $trunks] trunks"
    foreach name $rows {
        puts "layout: $name has [llength $tracks($name.gate)] gate tracks and [llength $tracks($name.drain)] drain tracks"
    }
    draw_rows
    draw_ring
    draw_wires
    draw_trunks
    draw_labels
    foreach net $report_nets {
        set line "layout: $net wiring"
        foreach layer {m1 m2 m3 m4} {
            if {[info exists wire_length($net,$layer)]} {
                append line [format " %s %.2f um" $layer $wire_length($net,$layer)]
            }
        }
        puts $line
    }

    # flatten into the extracted cell
    flatten $cell_name
    load $cell_name
    select top cell
    puts "layout: $cell_name bounding box [box values] (internal units)"
    save $out_dir/$cell_name
    gds write $out_dir/$cell_name.gds
    puts "layout: wrote $out_dir/$cell_name.mag and $cell_name.gds"
}
