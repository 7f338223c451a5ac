# trim DAC units: group, unit count, gate, drain and source nets
set dac_groups {
    MREF 105 iin iin sref
    MBASE 42 iin db sbase
    MCOPY 16 iin pg scopy
    MREF2 16 ng ng sref2
    MG0 1 ng dg0 sg0
    MG1 2 ng dg1 sg1
    MG2 4 ng dg2 sg2
    MG3 8 ng dg3 sg3
    MG4 16 ng dg4 sg4
}
set dac_rows 7
set dac_columns 30

proc dac_counts {groups} {
    set counts [dict create]
    foreach {group count gate drain source} $groups {
        dict set counts $group $count
    }
    return $counts
}

proc dac_mirror {rows columns r c} {
    return [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
}

# order of a row's tokens in which every group spreads evenly along the row
proc dac_interleave {tallies} {
    set total [tcl::mathop::+ 0 {*}[dict values $tallies]]
    set given [dict map {group count} $tallies {expr 0}]
    set order {}
    for {set step 1} {$step <= $total} {incr step} {
        set best ""
        set best_lag -1e9
        dict for {group count} $tallies {
            if {[dict get $given $group] >= $count} {
                continue
            }
            set lag [expr {double($count) * $step / $total - [dict get $given $group]}]
            if {$lag > $best_lag + 1e-9} {
                set best $group
                set best_lag $lag
            }
        }
        dict incr given $best
        lappend order $best
    }
    return $order
}

# the groups that hold pairs in a band, topped up with dummy pairs to its capacity
proc dac_filled {pairs capacity where} {
    set tallies [dict filter $pairs value {[1-9]*}]
    set used [tcl::mathop::+ 0 {*}[dict values $tallies]]
    if {$used > $capacity} {
        error "$where holds $used pairs in $capacity"
    }
    if {$used < $capacity} {
        dict set tallies DUMMY [expr {$capacity - $used}]
    }
    return $tallies
}

# slot of every unit, as a dictionary from "row,column" to a group or DUMMY. Slots pair through the array centre,
# so that every group keeps its centroid there, and every row takes the floor or the ceiling of count/rows units of
# each group, so that an edge effect along the columns moves every group alike.
proc dac_assign {groups rows columns} {
    if {$rows % 2 != 1 || $columns % 2 != 0} {
        error "DAC array needs an odd number of rows and an even number of columns, not $rows x $columns"
    }
    set counts [dac_counts $groups]
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total > $rows * $columns} {
        error "DAC array of $rows x $columns holds [expr {$rows * $columns}] units, needs $total"
    }

    # bands: a row and its mirror row, and the centre row alone, whose slots pair within it
    set centre [expr {($rows - 1) / 2}]
    set pairs_of [dict create]
    set odd {}
    set extras [dict create]
    for {set band 0} {$band <= $centre} {incr band} {
        dict set pairs_of $band [dict create]
    }
    dict for {group count} $counts {
        set base [expr {$count / $rows}]

        # the centre row takes the share whose parity matches the count; its odd unit stays nearest the centre
        set middle [expr {($base - $count) % 2 == 0 ? $base : $base + 1}]
        dict set pairs_of $centre $group [expr {$middle / 2}]
        if {$middle % 2} {
            lappend odd $group
        }
        set extra [expr {($count - $middle) / 2 - $base * $centre}]
        if {$extra < 0 || $extra > $centre} {
            error "group $group of $count units cannot take an equal share of $rows rows"
        }
        for {set band 0} {$band < $centre} {incr band} {
            dict set pairs_of $band $group $base
        }
        dict set extras $group $extra
    }

    # extra pairs go to the bands with the most free pairs, the inner one first
    dict for {group extra} $extras {
        for {set k 0} {$k < $extra} {incr k} {
            set best -1
            set best_free -1
            for {set band [expr {$centre - 1}]} {$band >= 0} {incr band -1} {
                if {[dict get $pairs_of $band $group] > [dict get $counts $group] / $rows} {
                    continue
                }
                set free [expr {$columns - [tcl::mathop::+ {*}[dict values [dict get $pairs_of $band]]]}]
                if {$free > $best_free} {
                    set best $band
                    set best_free $free
                }
            }
            if {$best < 0 || $best_free < 1} {
                error "no band has room for another pair of $group"
            }
            dict set pairs_of $best $group [expr {[dict get $pairs_of $best $group] + 1}]
        }
    }

    set slots [dict create]

    # outer bands: a row and its mirror, the mirror row reversed; each band's order is turned so that the end
    # columns, next to the dummies, hold the groups in proportion too
    set edge [dict map {group count} $counts {expr 0}]
    dict set edge DUMMY 0
    for {set band 0} {$band < $centre} {incr band} {
        set tallies [dac_filled [dict get $pairs_of $band] $columns "band $band"]
        set order [dac_interleave $tallies]
        set best_turn 0
        set best_cost 1e9
        for {set turn 0} {$turn < $columns} {incr turn} {
            set trial $edge
            dict incr trial [lindex $order $turn] 2
            dict incr trial [lindex $order [expr {($turn + $columns - 1) % $columns}]] 2
            set cost 0.0
            dict for {group count} $counts {
                set cost [expr {$cost + double([dict get $trial $group]) ** 2 / $count}]
            }
            if {$cost < $best_cost - 1e-12} {
                set best_turn $turn
                set best_cost $cost
            }
        }
        set order [concat [lrange $order $best_turn end] [lrange $order 0 [expr {$best_turn - 1}]]]
        dict incr edge [lindex $order 0] 2
        dict incr edge [lindex $order end] 2
        set c 0
        foreach group $order {
            lassign [dac_mirror $rows $columns $band $c] mirror_r mirror_c
            dict set slots $band,$c $group
            dict set slots $mirror_r,$mirror_c $group
            incr c
        }
    }

    # centre row: odd units share the pairs next to the centre, the other pairs fill its left half outwards
    set half [expr {$columns / 2}]
    if {[llength $odd] % 2} {
        lappend odd DUMMY
    }
    set c [expr {$half - 1}]
    foreach {left right} $odd {
        if {$c < 0} {
            error "centre row has no room for the odd units of $odd"
        }
        lassign [dac_mirror $rows $columns $centre $c] mirror_r mirror_c
        dict set slots $centre,$c $left
        dict set slots $mirror_r,$mirror_c $right
        incr c -1
    }
    set free_pairs [expr {$c + 1}]
    set tallies [dac_filled [dict get $pairs_of $centre] $free_pairs "centre row"]
    set c 0
    foreach group [dac_interleave $tallies] {
        lassign [dac_mirror $rows $columns $centre $c] mirror_r mirror_c
        dict set slots $centre,$c $group
        dict set slots $mirror_r,$mirror_c $group
        incr c
    }
    return $slots
}

# rows of group names, one line a row, as a slot dictionary
proc dac_read_map {text} {
    set slots [dict create]
    set r 0
    set columns -1
    foreach line [split [string trim $text] "\n"] {
        set names [regexp -all -inline {\S+} $line]
        if {$columns < 0} {
            set columns [llength $names]
        } elseif {[llength $names] != $columns} {
            error "row $r has [llength $names] slots, row 0 has $columns"
        }
        set c 0
        foreach name $names {
            dict set slots $r,$c $name
            incr c
        }
        incr r
    }
    return [list $slots $r $columns]
}

# each group's units in each row
proc dac_row_counts {slots groups rows} {
    set table [dict create]
    foreach group [dict keys [dac_counts $groups]] {
        set per_row {}
        for {set r 0} {$r < $rows} {incr r} {
            lappend per_row [llength [dict keys [dict filter $slots script {slot owner} {
                expr {$owner eq $group && [lindex [split $slot ,] 0] == $r}
            }]]]
        }
        dict set table $group $per_row
    }
    return $table
}

# what breaks the rules of the array: unknown or missing slots, wrong counts, a row whose share of a group is off
# count/rows by a unit or more, and units whose mirror slot holds another group beyond one odd unit a group
proc dac_share_errors {slots groups rows columns} {
    set counts [dac_counts $groups]
    set errors {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {![dict exists $slots $r,$c]} {
                lappend errors "slot $r,$c is empty"
            } elseif {[dict get $slots $r,$c] ne "DUMMY" && ![dict exists $counts [dict get $slots $r,$c]]} {
                lappend errors "slot $r,$c holds unknown group [dict get $slots $r,$c]"
            }
        }
    }
    if {[dict size $slots] != $rows * $columns} {
        lappend errors "[dict size $slots] slots for $rows x $columns"
    }
    dict for {group per_row} [dac_row_counts $slots $groups $rows] {
        set count [dict get $counts $group]
        set placed [tcl::mathop::+ {*}$per_row]
        if {$placed != $count} {
            lappend errors "$group has $placed units, needs $count"
        }
        set low [expr {$count / $rows}]
        set high [expr {$count % $rows ? $low + 1 : $low}]
        set r 0
        foreach units $per_row {
            if {$units < $low || $units > $high} {
                lappend errors "$group has $units units in row $r, needs $low to $high"
            }
            incr r
        }
        set unpaired 0
        dict for {slot owner} $slots {
            if {$owner ne $group} {
                continue
            }
            lassign [dac_mirror $rows $columns {*}[split $slot ,]] mirror_r mirror_c
            if {![dict exists $slots $mirror_r,$mirror_c] || [dict get $slots $mirror_r,$mirror_c] ne $group} {
                incr unpaired
            }
        }
        if {$unpaired > $count % 2} {
            lappend errors "$group has $unpaired units without a mirror unit"
        }
    }
    return $errors
}
