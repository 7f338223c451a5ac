# sizes that follow the schematics
set unit_w 4
set unit_l 16
set rref_l 16.25
set rbase_l 41.18
set rbase_segments 2
set rcopy_l 108.4
set rcopy_segments 5
set group_r_l 47.2
set turnaround_w 8
set turnaround_l 12
set turnaround_fingers 1
set turnaround_r_l 23.6
set ring_r_l 15.7
set ring_rn_l 15.9
set load_cap_side 10.47
source layout/dac_array.tcl

source layout/primitives.tcl

open_cell fdsm_vco

# ring nets: stage k takes A from the stage before and drives Y
set stage_in {OUT n1 n2 n3 n4}
set stage_out {n1 n2 n3 n4 OUT}

set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# load capacitors
set devices {}
for {set k 0} {$k < 5} {incr k} {
    lappend devices [mim CL[expr {$k + 1}] [lindex $stage_out $k] VSS $load_cap_side]
}
row metal $devices

# ring pmos row on VR: starve devices with the Vbp diode and the Vbn copy among them, switches
set devices {}
for {set k 0} {$k < 5} {incr k} {
    set s [expr {$k + 1}]
    lappend devices [mos MPS$s $plvt 24 1.5 2 idac rps$s sp$s]
    lappend devices [mos MPI$s $pmos 6 0.15 1 [lindex $stage_in $k] sp$s [lindex $stage_out $k]]
    if {$k == 1} {
        lappend devices [mos MPD $plvt 24 3 4 idac rpd idac]
    }
    if {$k == 2} {
        lappend devices [mos MPQ $plvt 24 3 4 idac rpq vbn]
    }
}
row p $devices VR

# nmos row: DAC output switches, ring switches and starve devices, then the Vbn diode
set devices [list [mos MSB $nmos 1 0.15 1 VDDA db idac]]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend devices [mos MS$bit $nmos 1 0.15 1 TRIM\[$bit\] dg$bit idac]
}
for {set k 0} {$k < 5} {incr k} {
    set s [expr {$k + 1}]
    lappend devices [mos MNI$s $nmos 1 0.15 1 [lindex $stage_in $k] sn$s [lindex $stage_out $k]]
    lappend devices [mos MNS$s $nlvt 8 2 1 vbn rns$s sn$s]
}
lappend devices [mos MND $nlvt 10 10 4 vbn rnd vbn]
row n $devices

# poly resistors
set devices [list [res RREF $rref_l sref VSS]]
lappend devices {*}[segments RBASE $rbase_l $rbase_segments sbase VSS]
lappend devices {*}[segments RCOPY $rcopy_l $rcopy_segments scopy VSS]
for {set k 0} {$k < 5} {incr k} {
    set s [expr {$k + 1}]
    lappend devices [res RP$s $ring_r_l VR rps$s]
    if {$k == 1} {
        lappend devices [res RPD $ring_r_l VR rpd]
        lappend devices [res RPQ $ring_r_l VR rpq]
    }
    lappend devices [res RN$s $ring_rn_l rns$s VSS]
    if {$k == 2} {
        lappend devices [res RND $ring_rn_l rnd VSS]
    }
}
row n $devices

# group and turnaround degeneration: identical 0.35 um pieces, in series for the smaller groups
set piece sky130_fd_pr__res_high_po_0p35
set devices [list [res RPG $turnaround_r_l VDDA spg $piece] [res RPG2 $turnaround_r_l VDDA spg2 $piece]]
lappend devices [res RREF2 $group_r_l sref2 VSS $piece] [res RG4 $group_r_l sg4 VSS $piece]
foreach {bit pieces} {3 2 2 4 1 8 0 16} {
    lappend devices {*}[segments RG$bit [expr {$pieces * $group_r_l}] $pieces sg$bit VSS $piece]
}
row n $devices

# DAC turnaround above the array, in an n-well on VDDA. Its sources are on VDDA and must stay out of the VR well to
# avoid a forward-biased junction there.
set column 1
set devices [list [mos MPG $plvt $turnaround_w $turnaround_l $turnaround_fingers pg spg pg]]
lappend devices [mos MPG2 $plvt $turnaround_w $turnaround_l $turnaround_fingers pg spg2 ng]
row p $devices VDDA

# DAC array: one unit device, common centroid, every group spread evenly over the rows, a ring of dummies
set slot_of [dac_assign $dac_groups $dac_rows $dac_columns]
set problems [dac_share_errors $slot_of $dac_groups $dac_rows $dac_columns]
if {[llength $problems]} {
    error "DAC array: [join $problems {; }]"
}
dict for {group per_row} [dac_row_counts $slot_of $dac_groups $dac_rows] {
    puts [format "rows %-6s %s" $group [join $per_row " "]]
}

# centroid of each group from the array centre, in unit pitches
set middle_row [expr {($dac_rows - 1) / 2.0}]
set middle_column [expr {($dac_columns - 1) / 2.0}]
foreach {group count gate drain source} $dac_groups {
    set sum_r 0.0
    set sum_c 0.0
    dict for {slot owner} $slot_of {
        if {$owner eq $group} {
            lassign [split $slot ,] r c
            set sum_r [expr {$sum_r + $r - $middle_row}]
            set sum_c [expr {$sum_c + $c - $middle_column}]
        }
    }
    puts [format "centroid %-6s %3d units: row %+.3f, column %+.3f" $group $count [expr {$sum_r / $count}] [expr {$sum_c / $count}]]
}

set nets_of [dict create DUMMY {VSS VSS VSS}]
foreach {group count gate drain source} $dac_groups {
    dict set nets_of $group [list $gate $drain $source]
}
set unit_count [dict create]
for {set r -1} {$r <= $dac_rows} {incr r} {
    set devices {}
    for {set c -1} {$c <= $dac_columns} {incr c} {
        if {$r < 0 || $r == $dac_rows || $c < 0 || $c == $dac_columns} {
            set group DUMMY
        } else {
            set group [dict get $slot_of $r,$c]
        }
        set index [expr {[dict exists $unit_count $group] ? [dict get $unit_count $group] : 0}]
        dict set unit_count $group [expr {$index + 1}]
        lassign [dict get $nets_of $group] gate drain source
        lappend devices [mos ${group}_$index $nmos $unit_w $unit_l 1 $gate $source $drain]
    }
    row n $devices
}

set ports {VDDA VSS iin TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] OUT VR}
route_rows $ports
label_trunks $ports {VDDA VSS IIN TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] OUT VR}
write_cell fdsm_vco
quit -noprompt
