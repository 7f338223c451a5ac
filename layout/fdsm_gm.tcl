# sizes that follow the schematic
set pair_w 10
set pair_l 4
set tail_w 24
set tail_l 12
set load_w 20
set load_l 1
set mirror_w 8
set mirror_l 8
set bias_w 16
set bias_l 8
set bias_r_l 157.08
set load_r_l 52.36
set rs_l 86.68
set rt_l 3.22

source layout/primitives.tcl

open_cell fdsm_gm

set nmos sky130_fd_pr__nfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set poly sky130_fd_pr__res_high_po_0p69

# running index of the units of a group, which names each instance
set unit_count [dict create]

proc next_unit {group} {
    global unit_count
    dict incr unit_count $group
    return "${group}_[expr {[dict get $unit_count $group] - 1}]"
}

# units of one group by pattern letter: the letter's device, its gate, source and drain; "." is a dummy tied to the
# rail, which ends every row of units
proc units {pattern table generator w l rail} {
    set devices {}
    foreach letter [split $pattern ""] {
        if {$letter eq "."} {
            set group DUMMY
            set nets [list $rail $rail $rail]
        } else {
            lassign [dict get $table $letter] group gate source drain
            set nets [list $gate $source $drain]
        }
        lappend devices [mos [next_unit $group] $generator $w $l 1 {*}$nets]
    }
    return $devices
}

proc dummy_piece {length} {
    global poly
    return [res [next_unit RDUMMY] $length VSS VSS $poly]
}

# pmos row: the IBIAS diode MB0, the four IB copies MB1 to MB4 and the tail feed MB5, two units each, then the loads
# and their copies (ML1 a, MC1 b, ML2 c, MC2 d), every group in common centroid
set bias {
    0 {MB0 IBIAS SB0 IBIAS}
    1 {MB1 IBIAS SB1 IOUT}
    2 {MB2 IBIAS SB2 IOUT}
    3 {MB3 IBIAS SB3 IOUT}
    4 {MB4 IBIAS SB4 IOUT}
    5 {MB5 IBIAS SB5 NBT}
}
set loads {
    a {ML1 D1 SL1 D1}
    b {MC1 D1 SC1 IOUT}
    c {ML2 D2 SL2 D2}
    d {MC2 D2 SC2 M2}
}
set devices [units .120534435021. $bias $plvt $bias_w $bias_l VDDA]
lappend devices {*}[units .abcddcbaabcddcba. $loads $plvt $load_w $load_l VDDA]
row p $devices

# resistor row: the IB degeneration chains in the order of their devices; the load, copy and NMOS mirror pieces
# interleaved in common centroid; Rs with its pieces between S1 and S2; the tail degeneration interleaved; the NMOS
# mirror units; every group of pieces between two dummy pieces of its length
set devices [list [dummy_piece [expr {$bias_r_l / 6}]]]
foreach k {1 2 0 5 3 4} {
    lappend devices {*}[segments RB$k $bias_r_l 6 VDDA SB$k]
}
lappend devices [dummy_piece [expr {$bias_r_l / 6}]]

set piece [dict create]
foreach {name from to} {RL1 VDDA SL1 RC1 VDDA SC1 RL2 VDDA SL2 RC2 VDDA SC2 RM1 SM1 VSS RM2 SM2 VSS} {
    lassign [segments $name $load_r_l 2 $from $to $poly bus] first second
    dict set piece ${name}_1 $first
    dict set piece ${name}_2 $second
}
lappend devices [dummy_piece [expr {$load_r_l / 2}]]
foreach name {RL1_1 RC1_1 RL2_1 RC2_1 RM1_1 RM2_1 RM2_2 RM1_2 RC2_2 RL2_2 RC1_2 RL1_2} {
    lappend devices [dict get $piece $name]
}
lappend devices [dummy_piece [expr {$load_r_l / 2}]]

lappend devices [dummy_piece [expr {$rs_l / 4}]]
lappend devices {*}[segments RS $rs_l 4 S1 S2 $poly bus]
lappend devices [dummy_piece [expr {$rs_l / 4}]]

set piece [dict create]
foreach {name count from} {RT0 4 ST0 RT1 3 ST1 RT2 3 ST2} {
    set index 0
    foreach device [segments $name [expr {$count * $rt_l}] $count $from VSS $poly bus] {
        dict set piece ${name}_[incr index] $device
    }
}
lappend devices [dummy_piece $rt_l]
foreach name {RT0_1 RT1_1 RT2_1 RT2_2 RT0_2 RT1_2 RT1_3 RT2_3 RT0_3 RT0_4} {
    lappend devices [dict get $piece $name]
}
lappend devices [dummy_piece $rt_l]

set mirror {
    1 {MM1 M2 SM1 M2}
    2 {MM2 M2 SM2 IOUT}
}
lappend devices {*}[units .12211221. $mirror $nmos $mirror_w $mirror_l VSS]
row n $devices

# tails: the reference MT0 (0) and the tails MT1 (1) and MT2 (2) in common centroid, 3:4:4 identical units
set tails {
    0 {MT0 NBT ST0 NBT}
    1 {MT1 NBT ST1 S1}
    2 {MT2 NBT ST2 S2}
}
row n2 [units .12021012021. $tails $nmos $tail_w $tail_l VSS]

# input pair: M1 (a) and M2 (b) cross-coupled over two rows, a row of dummies above and below, in a guard ring
set pair {
    a {M1 INP S1 D1}
    b {M2 INN S2 D2}
}
row guard begin
row n [units .................. {} $nmos $pair_w $pair_l VSS]
row n [units .abbaabbaabbaabba. $pair $nmos $pair_w $pair_l VSS]
row n [units .baabbaabbaabbaab. $pair $nmos $pair_w $pair_l VSS]
row n [units .................. {} $nmos $pair_w $pair_l VSS]
row guard end

# pins: the inputs, bias and supplies on the left edge, the output on the right edge that faces fdsm_vco
set pins {
    VDDA VDDA left 1.0
    VSS VSS left 1.62
    INP INP left 2.24
    INN INN left 2.86
    IBIAS IBIAS left 3.48
    IOUT IOUT right 4.1
}
set tracks [dict create]
foreach {net label side y} $pins {
    dict set tracks $net $y
}
route_rows [dict keys $tracks] $tracks
edge_pins $pins
write_cell fdsm_gm
quit -noprompt
