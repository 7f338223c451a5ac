# drawing pitches in um
set track 0.62
set bus_w 0.44
set trunk_pitch 1.0
set trunk_w 0.44
set device_gap 1.0

# a new cell in the work folder, whose generated devices are saved beside it
proc open_cell {name} {
    global out_dir work_dir
    set out_dir [file normalize build/gds]
    set work_dir [file normalize build/layout]
    file mkdir $out_dir $work_dir
    cd $work_dir
    tech unlock *
    snap internal
    load $name -force
}

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contact between two metals, centred on x y
proc via {lower upper x y} {
    switch -- "$lower $upper" {
        "metal1 metal2" { square metal1 $x $y 0.40; square metal2 $x $y 0.44; square via1 $x $y 0.26 }
        "metal2 metal3" { square metal2 $x $y 0.44; square metal3 $x $y 0.44; square via2 $x $y 0.28 }
        "metal3 metal4" { square metal3 $x $y 0.50; square metal4 $x $y 0.50; square via3 $x $y 0.32 }
        "metal2 metal4" { via metal2 metal3 $x $y; via metal3 metal4 $x $y }
        default { error "no via from $lower to $upper" }
    }
}

# device cells
array set device_cache {}

proc make_device {generator args} {
    global device_cache work_dir
    set key "$generator $args"
    if {[info exists device_cache($key)]} {
        return $device_cache($key)
    }
    set parameters [sky130::${generator}_defaults]
    foreach {name value} $args {
        dict set parameters $name $value
    }
    set def [magic::gencell_makecell sky130::$generator {*}$parameters]

    # bounding box and metal shapes of the new cell, read back from its saved view
    writeall force $def
    set shapes [read_shapes $work_dir/$def.mag]
    set probe [getcell $def child 0 0 parent 0 0]
    set bbox [box values]
    set scale [expr {1.0 / 200.0}]
    set bbox [lmap value $bbox {expr {$value * $scale}}]
    select cell $probe
    delete
    set device_cache($key) [list $def $bbox $shapes]
    return $device_cache($key)
}

proc read_shapes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set shapes {}
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend shapes [list $layer [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    return $shapes
}

# touching rectangles of the given layers, merged into bounding boxes
proc components {shapes layers} {
    set boxes {}
    foreach shape $shapes {
        if {[lindex $shape 0] in $layers} {
            lappend boxes [lrange $shape 1 4]
        }
    }
    set merged 1
    while {$merged} {
        set merged 0
        set result {}
        foreach b $boxes {
            set joined 0
            for {set i 0} {$i < [llength $result]} {incr i} {
                lassign [lindex $result $i] ax1 ay1 ax2 ay2
                lassign $b bx1 by1 bx2 by2
                if {$bx1 <= $ax2 + 1e-6 && $ax1 <= $bx2 + 1e-6 && $by1 <= $ay2 + 1e-6 && $ay1 <= $by2 + 1e-6} {
                    lset result $i [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
                    set joined 1
                    set merged 1
                    break
                }
            }
            if {!$joined} {
                lappend result $b
            }
        }
        set boxes $result
    }
    return [lsort -real -index 0 $boxes]
}

# pins of a generated device: MOSFET gates (up), sources and drains (down); resistor ends; MIM plates
proc mos_pins {shapes gate source drain} {
    set parts [components $shapes {metal1 viali}]
    set bottom [tcl::mathfunc::min {*}[lmap part $parts {lindex $part 1}]]
    set pins {}
    set strip 0
    foreach part $parts {
        if {abs([lindex $part 1] - $bottom) < 0.01} {
            set net [expr {$strip % 2 == 0 ? $source : $drain}]
            lappend pins [list $net down metal1 {*}$part]
            incr strip
        } else {
            lassign $part x1 y1 x2 y2
            set centre [expr {($x1 + $x2) / 2.0}]
            set half [expr {min(0.145, ($x2 - $x1) / 2.0)}]
            lappend pins [list $gate up metal1 [expr {$centre - $half}] $y1 [expr {$centre + $half}] $y2]
        }
    }
    return $pins
}

proc resistor_pins {shapes top bottom} {
    set parts [lsort -real -index 1 [components $shapes {metal1 viali}]]
    if {[llength $parts] != 2} {
        error "resistor with [llength $parts] terminals"
    }
    return [list [list $bottom down metal1 {*}[lindex $parts 0]] [list $top up metal1 {*}[lindex $parts 1]]]
}

proc mim_pins {shapes top bottom} {
    set plates [components $shapes {metal4}]
    set largest [lindex [lsort -real -decreasing -index 4 [lmap p $plates {list {*}$p [expr {([lindex $p 2] - [lindex $p 0]) * ([lindex $p 3] - [lindex $p 1])}]}]] 0]
    lassign $largest x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    set lower [components $shapes {metal3}]
    lassign [lindex $lower 0] bx1 by1 bx2 by2
    foreach part $lower {
        set by1 [expr {min($by1, [lindex $part 1])}]
        set bx2 [expr {max($bx2, [lindex $part 2])}]
    }
    return [list [list $top down metal4 [expr {$centre - 0.3}] $y1 [expr {$centre + 0.3}] $y2] \
                 [list $bottom down metal3 [expr {$bx2 - 0.9}] $by1 [expr {$bx2 - 0.3}] [expr {$by1 + 0.5}]]]
}

# tap strip along a row from x1 to x2, joined to its bus by a pad at the left end
proc tap {diffusion contact x1 x2 tap_y bus_channel net direction} {
    rect $diffusion $x1 [expr {$tap_y - 0.3}] $x2 [expr {$tap_y + 0.3}]
    rect locali $x1 [expr {$tap_y - 0.2}] $x2 [expr {$tap_y + 0.2}]
    rect $contact [expr {$x1 + 0.2}] [expr {$tap_y - 0.085}] [expr {$x2 - 0.2}] [expr {$tap_y + 0.085}]
    set pad_x [expr {$x1 - 0.6}]
    rect locali $pad_x [expr {$tap_y - 0.2}] $x1 [expr {$tap_y + 0.2}]
    square mcon $pad_x $tap_y 0.17
    square metal1 $pad_x $tap_y 0.29
    return [list $bus_channel $net metal1 [expr {$pad_x - 0.145}] [expr {$tap_y - 0.145}] [expr {$pad_x + 0.145}] [expr {$tap_y + 0.145}] $direction $pad_x]
}

# rows: each device is a name, a cell and its pins; rows are stacked downwards with a channel of buses above and
# below, in one column or, after `set column 1`, in a second column to the right; a row is of kind p (pmos in an
# n-well, tied to the well net given, VDDA by default), n, n2 (nmos too tall for one tap strip), metal, or guard
# (begin or end of a guard ring)
set rows {}
set row_kind {}
set row_column {}
set row_well {}
set column 0

proc row {kind devices {well VDDA}} {
    global rows row_kind row_column row_well column
    lappend rows $devices
    lappend row_kind $kind
    lappend row_column $column
    lappend row_well $well
}

proc mos {name generator w l nf gate source drain} {
    lassign [make_device $generator w $w l $l nf $nf guard 0 botc 0] def bbox shapes
    return [list $name $def $bbox [mos_pins $shapes $gate $source $drain]]
}

proc res {name l top bottom {generator sky130_fd_pr__res_high_po_0p69}} {
    lassign [make_device $generator l $l guard 0] def bbox shapes
    return [list $name $def $bbox [resistor_pins $shapes $top $bottom]]
}

proc mim {name top bottom side} {
    lassign [make_device sky130_fd_pr__cap_mim_m3_1 w $side l $side] def bbox shapes
    return [list $name $def $bbox [mim_pins $shapes $top $bottom]]
}

# pieces in series, placed side by side; the net between two pieces is a jumper at their ends, or with joined set to
# bus a bus of the channel, so that the pieces of several resistors can be interleaved
set jumper_nets {}

proc segments {name length count from to {generator sky130_fd_pr__res_high_po_0p69} {joined jumper}} {
    global jumper_nets
    set devices {}
    set piece [expr {$length / $count}]
    set upper $from
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $to : "${name}_$i"}]
        if {$i < $count && $joined eq "jumper"} {
            lappend jumper_nets $next
        }
        if {$i % 2} {
            lappend devices [res ${name}_$i $piece $upper $next $generator]
        } else {
            lappend devices [res ${name}_$i $piece $next $upper $generator]
        }
        set upper $next
    }
    return $devices
}

# placement and wiring of the rows: stubs from each pin to a metal2 bus in the channel above or below its row,
# metal3 trunks joining the buses of a net, and a p+ guard ring where a row of kind guard opens and closes a group;
# the trunk of a net in tracks also reaches up to the height given there, above the rows
proc route_rows {ports {tracks {}}} {
    global rows row_kind row_column row_well jumper_nets track bus_w trunk_pitch device_gap
    global buses taken metal3_blocks trunk_x_of channels_of right_edge

    # nets of each column; the trunks of the nets that both columns share run in the gap between them
    set column_nets {}
    foreach kind $row_kind side $row_column well $row_well {
        while {[llength $column_nets] <= $side} {
            lappend column_nets VSS
        }
        if {$kind eq "p" && $well ni [lindex $column_nets $side]} {
            lset column_nets $side [list $well {*}[lindex $column_nets $side]]
        }
    }
    foreach devices $rows kind $row_kind side $row_column {
        foreach device $devices {
            foreach pin [lindex $device 3] {
                set nets [lindex $column_nets $side]
                if {[lindex $pin 0] ni $nets} {
                    lset column_nets $side [list {*}$nets [lindex $pin 0]]
                }
            }
        }
    }
    set shared [lmap net [lindex $column_nets 0] {expr {$net in [lindex $column_nets 1] ? $net : [continue]}}]
    set gap_width [expr {2 * ([llength $shared] + 3) * $trunk_pitch}]
    set channel_column [dict create]

    # placement: rows downwards, each with its top channel, devices, taps and bottom channel
    set stubs {}
    set jumper_pins [dict create]
    set buses [dict create]
    set right_edge 0.0
    set channel 0
    set x0 0.0
    set y 0.0
    set current_column 0
    set gap_start 0.0
    set guard {}
    foreach devices $rows kind $row_kind side $row_column well $row_well {
        if {$side != $current_column} {
            set gap_start [expr {$right_edge + 2.0}]
            set x0 [expr {$gap_start + $gap_width}]
            set y 0.0
            set current_column $side
        }

        # a guard ring opens above its rows and closes below them, tied to the substrate tap of each row inside
        if {$kind eq "guard"} {
            if {$devices eq "begin"} {
                set guard [list [expr {$y - 0.5}] -1e9 {}]
                set y [expr {$y - 1.3}]
            } else {
                lassign $guard guard_top guard_right guard_taps
                guard_ring $guard_top [expr {$y - 0.5}] [expr {$x0 - 2.2}] [expr {$guard_right + 1.2}] $guard_taps
                set guard {}
                set y [expr {$y - 1.3}]
            }
            continue
        }
        set up_nets {}
        set down_nets {}
        foreach device $devices {
            foreach pin [lindex $device 3] {
                lassign $pin net direction
                if {$net in $jumper_nets} {
                    continue
                }
                if {$direction eq "up" && $net ni $up_nets} {
                    lappend up_nets $net
                }
                if {$direction eq "down" && $net ni $down_nets} {
                    lappend down_nets $net
                }
            }
        }
        if {$kind eq "p"} {
            if {$well ni $up_nets} {
                lappend up_nets $well
            }
            if {$well ni $down_nets} {
                lappend down_nets $well
            }
        }
        if {$kind in {n n2} && "VSS" ni $down_nets} {
            lappend down_nets VSS
        }
        if {$kind eq "n2" && "VSS" ni $up_nets} {
            lappend up_nets VSS
        }

        # top channel
        set top_channel $channel
        set y [channel $up_nets $y 0.6]

        # tap strip above a pmos row, and above an nmos row too tall for its strip below (kind n2)
        set height [tcl::mathfunc::max {*}[lmap device $devices {expr {[lindex $device 2 3] - [lindex $device 2 1]}}]]
        set strip_top $y
        if {$kind in {p n2}} {
            set y [expr {$y - 1.6}]
        }

        # devices, bottoms aligned
        set bottom [expr {$y - $height}]
        set gap [expr {$kind eq "metal" ? 3.0 : $device_gap}]
        set x $x0
        foreach device $devices {
            lassign $device name def bbox pins
            lassign $bbox bx1 by1 bx2 by2
            set origin_x [expr {$x - $bx1}]
            set origin_y [expr {$bottom - $by1}]
            getcell $def child 0 0 parent [um $origin_x] [um $origin_y]
            identify $name
            select clear
            foreach pin $pins {
                lassign $pin net direction layer px1 py1 px2 py2
                if {$net in $jumper_nets} {
                    dict lappend jumper_pins $net [list [expr {$origin_x + $px1}] [expr {$origin_y + $py1}] \
                        [expr {$origin_x + $px2}] [expr {$origin_y + $py2}]]
                    continue
                }
                lappend stubs [list [expr {$direction eq "up" ? $top_channel : $channel}] $net $layer \
                    [expr {$origin_x + $px1}] [expr {$origin_y + $py1}] [expr {$origin_x + $px2}] [expr {$origin_y + $py2}] $direction \
                    [expr {$origin_x + ($bx1 + $bx2) / 2.0}]]
            }
            set x [expr {$x + $bx2 - $bx1 + $gap}]
        }
        set row_right [expr {$x - $gap}]
        set right_edge [expr {max($right_edge, $row_right)}]
        set y $bottom

        # wells and taps: n-well taps above and below a pmos row, substrate taps below the others
        if {$kind eq "p"} {
            rect nwell [expr {$x0 - 1.5}] [expr {$bottom - 1.8}] [expr {$row_right + 1.5}] [expr {$strip_top + 0.2}]
            lappend stubs [tap nsd nsc $x0 $row_right [expr {$strip_top - 0.7}] $top_channel $well up]
            lappend stubs [tap nsd nsc $x0 $row_right [expr {$bottom - 0.9}] $channel $well down]
            set y [expr {$y - 1.8}]
        }
        if {$kind eq "n2"} {
            lappend stubs [tap psd psc $x0 $row_right [expr {$strip_top - 0.7}] $top_channel VSS up]
        }
        if {$kind in {n n2}} {
            lappend stubs [tap psd psc $x0 $row_right [expr {$bottom - 0.9}] $channel VSS down]
            set y [expr {$y - 1.6}]
        }
        if {$guard ne {}} {
            lset guard 1 [expr {max([lindex $guard 1], $row_right)}]
            lset guard 2 [list {*}[lindex $guard 2] [list $row_right [expr {$bottom - 0.9}]]]
        }
        if {$kind eq "metal"} {
            set y [expr {$y - 3.0}]
        }

        # bottom channel
        set y [channel $down_nets $y 0.3]
    }

    # jumpers in metal1 across the gap between the facing ends of two pieces in series
    dict for {net pads} $jumper_pins {
        if {[llength $pads] != 2} {
            error "jumper $net joins [llength $pads] pins"
        }
        lassign [lsort -real -index 0 $pads] left right
        lassign $left lx1 ly1 lx2 ly2
        lassign $right rx1 ry1 rx2 ry2
        set low [expr {max($ly1, $ry1)}]
        set high [expr {min($ly2, $ry2)}]
        if {$high - $low < 0.14} {
            error "jumper $net joins pins that do not face each other"
        }
        rect metal1 $lx1 $low $rx2 $high
    }

    # stubs from each pin to its bus, with the via at the bus
    foreach stub $stubs {
        lassign $stub bus_channel net layer x1 y1 x2 y2 direction device_centre
        lassign [dict get $buses $bus_channel,$net] bus_y low high
        set centre [expr {($x1 + $x2) / 2.0}]
        switch $layer {
            metal1 {
                set width [expr {$x2 - $x1}]
                if {$direction eq "up"} {
                    rect metal1 $x1 $y2 $x2 [expr {$bus_y + 0.2}]
                } else {
                    rect metal1 $x1 $y1 $x2 [expr {$bus_y - 0.2}]
                }
                # the via pad grows away from the device centre so that it clears the neighbouring strip
                set shift [expr {$width < 0.4 ? ($centre < $device_centre - 0.01 ? -(0.4 - $width) / 2.0 : ($centre > $device_centre + 0.01 ? (0.4 - $width) / 2.0 : 0.0)) : 0.0}]
                set via_x [expr {$centre + $shift}]
                via metal1 metal2 $via_x $bus_y
            }
            metal3 {
                rect metal3 $x1 $y1 $x2 [expr {$bus_y - 0.25}]
                set via_x $centre
                via metal2 metal3 $via_x $bus_y
            }
            metal4 {
                rect metal4 $x1 $y1 $x2 [expr {$bus_y - 0.25}]
                set via_x $centre
                via metal2 metal4 $via_x $bus_y
            }
        }
        dict set buses $bus_channel,$net [list $bus_y [expr {min($low, $via_x)}] [expr {max($high, $via_x)}]]
    }

    # vertical trunks in metal3 join the buses of a net; each takes the first free place from its leftmost pin, or from
    # the gap for a net of both columns, and stays out of the other column so that no bus crosses it
    set channels_of [dict create]
    dict for {key value} $buses {
        lassign [split $key ,] bus_channel net
        dict lappend channels_of $net $key
    }
    set taken {}
    set metal3_blocks {}
    foreach stub $stubs {
        lassign $stub bus_channel net layer x1 y1 x2 y2
        if {$layer in {metal3 metal4}} {
            lassign [dict get $buses $bus_channel,$net] bus_y
            lappend metal3_blocks [list [expr {$x1 - 1.0}] [expr {$x2 + 1.0}] [expr {$bus_y - 0.5}] [expr {$y2 + 0.5}]]
        }
    }

    # a net of both columns has a trunk in each half of the gap, joined above the rows, so that the buses of the left
    # column stop in the left half and those of the right column in the right half
    set gap_middle [expr {[llength $column_nets] > 1 ? $gap_start + $gap_width / 2.0 : 1e9}]
    set join_y 1.0
    set trunk_x_of [dict create]
    foreach net [lsort [dict keys $channels_of]] {
        set keys [dict get $channels_of $net]
        if {[llength $keys] < 2 && $net ni $ports} {
            continue
        }
        set first [expr {floor([tcl::mathfunc::min {*}[lmap key $keys {lindex [dict get $buses $key] 1}]])}]
        set extra [expr {[dict exists $tracks $net] ? [dict get $tracks $net] : {}}]
        if {$net in $shared} {
            set left [lmap key $keys {expr {[dict get $channel_column [lindex [split $key ,] 0]] == 0 ? $key : [continue]}}]
            set right [lmap key $keys {expr {[dict get $channel_column [lindex [split $key ,] 0]] == 1 ? $key : [continue]}}]
            set x_left [trunk $net $left [expr {$gap_start + 1.0}] [expr {$gap_middle - 0.5}] $join_y]
            set x_right [trunk $net $right [expr {$gap_middle + 0.5}] [expr {$x0 - 1.0}] $join_y]
            via metal2 metal3 $x_left $join_y
            via metal2 metal3 $x_right $join_y
            rect metal2 [expr {$x_left - 0.22}] [expr {$join_y - $bus_w / 2.0}] [expr {$x_right + 0.22}] [expr {$join_y + $bus_w / 2.0}]
            set join_y [expr {$join_y + $track}]
            dict set trunk_x_of $net $x_left
        } elseif {$net in [lindex $column_nets 0]} {
            dict set trunk_x_of $net [trunk $net $keys $first [expr {$gap_middle - 0.5}] $extra]
        } else {
            dict set trunk_x_of $net [trunk $net $keys $first 1e9 $extra]
        }
    }

    # buses
    dict for {key value} $buses {
        lassign $value bus_y low high
        if {$high < $low} {
            continue
        }
        rect metal2 [expr {$low - 0.22}] [expr {$bus_y - $bus_w / 2.0}] [expr {$high + 0.22}] [expr {$bus_y + $bus_w / 2.0}]
    }
}

# a channel of one bus a net, in the column of the row being placed, from the height y down; returns the height
# below it, with the space given after its last bus
proc channel {nets y after} {
    global track
    upvar buses buses channel channel channel_column channel_column side side
    set index 0
    foreach net $nets {
        dict set buses $channel,$net [list [expr {$y - 0.5 - $index * $track}] 1e9 -1e9]
        incr index
    }
    dict set channel_column $channel $side
    incr channel
    return [expr {$y - 0.5 - [llength $nets] * $track - $after}]
}

proc trunk {net keys start limit extra_y} {
    global buses taken metal3_blocks trunk_pitch trunk_w
    set ys [lmap key $keys {lindex [dict get $buses $key] 0}]
    lappend ys {*}$extra_y
    set top [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    set low_y [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set x $start
    set placed 0
    for {set attempt 0} {$attempt < 2000 && $x <= $limit} {incr attempt} {
        set clash 0
        foreach block [concat $taken $metal3_blocks] {
            lassign $block bx1 bx2 by1 by2
            if {$x + $trunk_pitch / 2.0 > $bx1 && $x - $trunk_pitch / 2.0 < $bx2 && $top + 0.5 > $by1 && $low_y - 0.5 < $by2} {
                set clash 1
                break
            }
        }
        if {!$clash} {
            set placed 1
            break
        }
        set x [expr {$x + $trunk_pitch}]
    }
    if {!$placed} {
        error "no free trunk column for $net"
    }
    lappend taken [list [expr {$x - $trunk_w / 2.0}] [expr {$x + $trunk_w / 2.0}] $low_y $top]
    rect metal3 [expr {$x - $trunk_w / 2.0}] $low_y [expr {$x + $trunk_w / 2.0}] $top
    foreach key $keys {
        lassign [dict get $buses $key] bus_y low high
        via metal2 metal3 $x $bus_y
        dict set buses $key [list $bus_y [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    return $x
}

# port labels on the trunks, at the first bus of each net
proc label_trunks {ports labels} {
    global trunk_x_of channels_of buses
    set order 1
    foreach net $ports label $labels {
        set x [dict get $trunk_x_of $net]
        set keys [dict get $channels_of $net]
        set bus_y [lindex [dict get $buses [lindex $keys 0]] 0]
        box [um [expr {$x - 0.2}]] [um [expr {$bus_y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$bus_y + 0.2}]]
        label $label c metal3
        port make $order
        incr order
    }
}

# port pins at the cell edge: each net's trunk turns into a metal2 strap at its track above the rows, which runs to the
# left or right edge, where the pin is labelled
proc edge_pins {pins} {
    global trunk_x_of
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] left bottom right top
    set order 1
    foreach {net label side y} $pins {
        set x [dict get $trunk_x_of $net]
        via metal2 metal3 $x $y
        set edge [expr {$side eq "left" ? $left : $right}]
        rect metal2 $edge [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        set inner [expr {$side eq "left" ? $edge + 0.4 : $edge - 0.4}]
        box [um [expr {min($edge, $inner)}]] [um [expr {$y - 0.15}]] [um [expr {max($edge, $inner)}]] [um [expr {$y + 0.15}]]
        label $label c metal2
        port make $order
        incr order
    }
}

proc write_cell {name} {
    global out_dir right_edge
    select top cell
    puts "$name: [box size] internal units, right edge $right_edge um"
    gds write $out_dir/$name.gds
}
# p+ ring in local interconnect around a group of rows, joined to each row's substrate tap strip at its right end
proc guard_ring {top bottom left right taps} {
    foreach y [list $top $bottom] {
        rect psd [expr {$left - 0.3}] [expr {$y - 0.3}] [expr {$right + 0.3}] [expr {$y + 0.3}]
        rect locali [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
        rect psc [expr {$left + 0.2}] [expr {$y - 0.085}] [expr {$right - 0.2}] [expr {$y + 0.085}]
    }
    foreach x [list $left $right] {
        rect psd [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
        rect locali [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
        rect psc [expr {$x - 0.085}] [expr {$bottom + 0.4}] [expr {$x + 0.085}] [expr {$top - 0.4}]
    }
    foreach tap $taps {
        lassign $tap x y
        rect locali $x [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    }
}
