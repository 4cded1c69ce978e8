# device sizes in um, as in the mdac schematic
set pair1_w 7
set pair1_l 1.5
set pair1_fingers 2
set load1_w 2
set load1_l 47
set tail1_w 6
set tail1_l 1
set tail1s_l 0.2
set tail1_count 6
set pair2_w 35
set pair2_l 0.13
set degen_w 2
set degen_l 14.2
set load2_w 2
set load2_l 31
set tail2_w 6
set tail2_l 1
set tail2s_l 0.2
set tail2_count 5
set short_inv_wp 1
set short_inv_wn 0.5
set short1_wp 4
set short2_wp 4
set short2_wn 2
set switch_l 0.13
set track_inv_wp 1
set track_inv_wn 0.5
set track_drive_wp 4
set track_drive_wn 2
set cal_nor_wp {1 1 2 4 4}
set cal_nor_wn 0.5
set cal_park_w {1 2 4 8 16}
set cal_unit 2.72

# Magic exits with 0 even when this script stops on an error, so the old GDS
# is removed first and a failed run leaves none behind
set out_dir build/layout
file mkdir $out_dir
file delete -force $out_dir/mdac.gds

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# device cells, made once for each size
array set cell_of {}
array set pin_of {}
array set bbox_of {}

proc device {model args} {
    global cell_of pin_of bbox_of
    set key [concat $model $args]
    if {[info exists cell_of($key)]} {
        return $cell_of($key)
    }
    set cell [magic::gencell_makecell sg13g2::$model {*}$args]
    load $cell
    select top cell
    set bbox_of($cell) [box values]
    foreach label {D G S R1 R2 C1 C2} {
        if {![catch {findlabel $label}]} {
            set corners [box values]
            if {[llength $corners] == 4} {
                set pin_of($cell,$label) [list \
                    [expr {([lindex $corners 0] + [lindex $corners 2]) / 2.0}] \
                    [expr {([lindex $corners 1] + [lindex $corners 3]) / 2.0}]]
            }
        }
    }
    set cell_of($key) $cell
    return $cell
}

# below 1 um the kit's via1 on source and drain sits too close to the gate
# via, so narrow devices keep them on metal1 and get their via1 outside
proc mos {model w l gate_side} {
    global metal1_pins
    set top [expr {$gate_side eq "top"}]
    set vias [expr {$w < 1.0 ? 0 : 100}]
    set cell [device $model w $w l $l nf 1 m 1 topc $top botc [expr {!$top}] viasrc $vias viadrn $vias]
    set metal1_pins($cell) [expr {$vias == 0}]
    return $cell
}

proc nmos {w l gate_side} {
    return [mos sg13_lv_nmos $w $l $gate_side]
}

proc pmos {w l gate_side} {
    return [mos sg13_lv_pmos $w $l $gate_side]
}

# bar 0, because the metal1 over contact bars in the resistor heads fails CntB.h1
proc rppd {w l} {
    return [device rppd w $w l $l m 1 nx 1 bar 0 guard 0]
}

set cap_cell [device cap_cmim w $cal_unit l $cal_unit m 1]

# amplifier rows; pairs and loads are split into halves, A B B A, and the
# halves of the stage-1 pair are its two fingers
proc dummy_mos {w l side} {
    return [list [nmos $w $l $side] {D VSSA G VSSA S VSSA}]
}

set pair1_unit [expr {double($pair1_w) / $pair1_fingers}]
set pair1_dummy [dummy_mos $pair1_unit $pair1_l top]
set pair1_a [list [nmos $pair1_unit $pair1_l top] {D o1n G INP S tail1}]
set pair1_b [list [nmos $pair1_unit $pair1_l top] {D o1p G INN S tail1}]
set row_pair1 [list $pair1_dummy $pair1_a $pair1_b $pair1_b $pair1_a $pair1_dummy]

set pair2_unit [expr {$pair2_w / 2.0}]
set pair2_dummy [dummy_mos $pair2_unit $pair2_l top]
set pair2_a [list [nmos $pair2_unit $pair2_l top] {D OUTP G o1n S tail2a}]
set pair2_b [list [nmos $pair2_unit $pair2_l top] {D OUTN G o1p S tail2b}]
set row_pair2 [list $pair2_dummy $pair2_a $pair2_b $pair2_b $pair2_a $pair2_dummy]

# tails, long and short devices alternating
set row_tail1 {}
for {set i 0} {$i < $tail1_count} {incr i} {
    lappend row_tail1 [list [nmos $tail1_w $tail1_l top] {D tail1 G VBN S tail1s}]
    lappend row_tail1 [list [nmos $tail1_w $tail1s_l top] {D tail1s G VBN S VSSA}]
}

set row_tail2 {}
for {set i 0} {$i < $tail2_count} {incr i} {
    lappend row_tail2 [list [nmos $tail2_w $tail2_l top] {D tail2a G VBN S tail2as}]
    lappend row_tail2 [list [nmos $tail2_w $tail2s_l top] {D tail2as G VBN S VSSA}]
    lappend row_tail2 [list [nmos $tail2_w $tail2_l top] {D tail2b G VBN S tail2bs}]
    lappend row_tail2 [list [nmos $tail2_w $tail2s_l top] {D tail2bs G VBN S VSSA}]
}

# loads in series halves
proc load_row {w l plus_net minus_net middle} {
    set half [expr {$l / 2.0}]
    set cell [rppd $w $half]
    set a1 [list $cell [list R1 VDDA R2 ${plus_net}_mid]]
    set a2 [list $cell [list R1 $plus_net R2 ${plus_net}_mid]]
    set b1 [list $cell [list R1 VDDA R2 ${minus_net}_mid]]
    set b2 [list $cell [list R1 $minus_net R2 ${minus_net}_mid]]
    set dummy [list $cell {R1 VSSA R2 VSSA}]
    return [concat [list $dummy $a1 $b1] $middle [list $b2 $a2 $dummy]]
}

set row_load1 [load_row $load1_w $load1_l o1n o1p {}]
set degen [list [rppd $degen_w $degen_l] {R1 tail2a R2 tail2b}]
set row_load2 [load_row $load2_w $load2_l OUTP OUTN [list $degen]]

# output shorts
set row_logic_n [list \
    [list [nmos $short_inv_wn $switch_l top] {D shortb G SHORT S VSSA}] \
    [list [nmos $short2_wn $switch_l top] {D OUTP G SHORT S OUTN}]]
set row_logic_p [list \
    [list [pmos $short_inv_wp $switch_l bottom] {D shortb G SHORT S VDDA}] \
    [list [pmos $short1_wp $switch_l bottom] {D o1p G shortb S o1n}] \
    [list [pmos $short2_wp $switch_l bottom] {D OUTP G shortb S OUTN}]]

# park switches, nor gates and the track buffer, in rows under the array.
# wiring on a bottom-plate net loads the top plate through the off units, so
# these nets stay on the park row's upper tracks and the column tracks
set row_park {}
foreach bit {4 3 2 1 0} {
    set park_w [lindex $cal_park_w $bit]
    lappend row_park [list [pmos $park_w $switch_l bottom] [list D calp$bit G calb$bit S VCM]]
    lappend row_park [list [pmos $park_w $switch_l bottom] [list D caln$bit G calb$bit S VCM]]
}
set row_nor_p [list \
    [list [pmos $track_inv_wp $switch_l bottom] {D trkn G TRK S VDDA}] \
    [list [pmos $track_drive_wp $switch_l bottom] {D trkd G trkn S VDDA}]]
set row_nor_n [list \
    [list [nmos $track_inv_wn $switch_l top] {D trkn G TRK S VSSA}] \
    [list [nmos $track_drive_wn $switch_l top] {D trkd G trkn S VSSA}]]
foreach bit {4 3 2 1 0} {
    set nor_wp [lindex $cal_nor_wp $bit]
    lappend row_nor_p [list [pmos $nor_wp $switch_l bottom] [list D calm$bit G CAL$bit S VDDA]]
    lappend row_nor_p [list [pmos $nor_wp $switch_l bottom] [list D calb$bit G trkd S calm$bit]]
    lappend row_nor_n [list [nmos $cal_nor_wn $switch_l top] [list D calb$bit G CAL$bit S VSSA]]
    lappend row_nor_n [list [nmos $cal_nor_wn $switch_l top] [list D calb$bit G trkd S VSSA]]
}

# calibration array, 8 by 8 inside a ring of dummies; the p and n columns
# share one centroid, bits 1 to 4 are centred on it, bit 0 sits next to it,
# and px and nx are spare dummies
set cal_map {
    {p4 n4 p4 n4 n4 p4 n4 p4}
    {p4 n4 p4 n4 n4 p4 n4 p4}
    {p3 n3 p3 n3 n3 p3 n3 p3}
    {p2 n2 p1 n0 n1 px n2 p2}
    {p2 n2 p0 n1 nx p1 n2 p2}
    {p3 n3 p3 n3 n3 p3 n3 p3}
    {p4 n4 p4 n4 n4 p4 n4 p4}
    {p4 n4 p4 n4 n4 p4 n4 p4}
}
set cal_pitch_x 8.0
set cal_pitch_y 5.5

# the Metal4 bottom-plate tracks of a column run the height of the array side by
# side, so they are 1 um apart to keep the coupling between bits down. spreading
# them further cut bits 3 and 4 more than bits 0 to 2 and made the 15 to 16 step
# of the calibration larger
set column_track_pitch 1.0

# the routing grid
set track_pitch 0.8
set device_gap 1.0
set trunk_pitch 1.2
set ports {VDDA VSSA INP INN OUTP OUTN VBN SHORT TRK CAL0 CAL1 CAL2 CAL3 CAL4 VCM}

# vertical trunks, nearest the rows first; the two nets of a signal pair are kept apart
set trunks {VSSA OUTP VDDA OUTN VBN o1p VCM o1n tail2a SHORT tail2b shortb INP tail1 INN}

# trunks of the calibration rows, left of those rows
set cal_trunks {TRK CAL4 CAL3 CAL2 CAL1 CAL0 trkn trkd calb4 calb3 calb2 calb1 calb0}

set rows_x0 0.0
set trunk_x0 [expr {$rows_x0 - 3.0}]
array set trunk_x {}
set index 0
foreach net $trunks {
    set trunk_x($net) [expr {$trunk_x0 - $index * $trunk_pitch}]
    incr index
}

# calibration array left of the trunks, with its rows under it
set last_trunk [expr {$trunk_x0 - ([llength $trunks] - 1) * $trunk_pitch}]
set array_right [expr {$last_trunk - 4.0}]
set cal_x0 [expr {$array_right - 10 * $cal_pitch_x}]
set cal_y0 [expr {$cal_pitch_y}]
set cal_rows_x0 [expr {$cal_x0 + 4.0 + [llength $cal_trunks] * $trunk_pitch}]
set index 0
foreach net $cal_trunks {
    set trunk_x($net) [expr {$cal_rows_x0 - 3.0 - $index * $trunk_pitch}]
    incr index
}

array set trunk_span {}
array set zone_count {}

proc trunk_reach {net y} {
    global trunk_span
    if {[info exists trunk_span($net)]} {
        lassign $trunk_span($net) low high
        set trunk_span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set trunk_span($net) [list $y $y]
    }
}

cellname create mdac
load mdac

# one row of devices, with M2 stubs from the pins to M3 tracks above and
# below it, and via3 onto the M4 trunks beside the rows; a dry run only
# returns the height
proc draw_row {devices kind gate_side y_floor {x0 ""} {dry 0}} {
    global bbox_of pin_of trunk_x device_gap track_pitch rows_x0 metal1_pins zone_count track_at
    if {$x0 eq ""} {
        set x0 $rows_x0
    }
    set sd_side [expr {$gate_side eq "top" ? "bottom" : "top"}]

    # x placement and vertical extent with the gate line at 0
    set x $x0
    set placed {}
    set low 1e9
    set high -1e9
    foreach device $devices {
        lassign $device cell nets
        lassign $bbox_of($cell) bx1 by1 bx2 by2
        if {$kind eq "res"} {
            set dy 0.0
        } else {
            set dy [expr {-[lindex $pin_of($cell,G) 1]}]
        }
        set origin_x [expr {$x - $bx1}]
        lappend placed [list $cell $nets $origin_x $dy]
        set low [expr {min($low, $by1 + $dy)}]
        set high [expr {max($high, $by2 + $dy)}]
        set x [expr {$origin_x + $bx2 + $device_gap}]
    }
    set row_x1 [expr {$x - $device_gap}]

    # pins by side
    set pins {}
    set lifts {}
    foreach entry $placed {
        lassign $entry cell nets origin_x dy
        lassign $bbox_of($cell) bx1 by1 bx2 by2
        dict for {label net} $nets {
            lassign $pin_of($cell,$label) px py
            if {$kind eq "res"} {
                set side [expr {$label eq "R1" ? "top" : "bottom"}]
            } else {
                set side [expr {$label eq "G" ? $gate_side : $sd_side}]
            }
            set px [snap [expr {$origin_x + $px}]]
            set py [expr {$py + $dy}]
            if {$label ne "G" && $kind ne "res" && $metal1_pins($cell)} {
                set via_y [expr {$side eq "top" ? $by2 + $dy + 0.2 : $by1 + $dy - 0.2}]
                lappend lifts [list $px $py $via_y]
                lappend pins [list $net $px $via_y $side 1]
            } else {
                lappend pins [list $net $px $py $side 0]
            }
        }
    }

    # body taps on the source-drain side
    set tap_net ""
    if {$kind eq "nmos"} {
        set tap_net VSSA
    } elseif {$kind eq "pmos"} {
        set tap_net VDDA
    }
    if {$tap_net ne ""} {
        if {$sd_side eq "top"} {
            set tap_y [expr {$high + 0.6}]
            set high [expr {$tap_y + 0.6}]
        } else {
            set tap_y [expr {$low - 1.2}]
            set low $tap_y
        }
        lappend pins [list $tap_net [expr {$x0 - 1.0}] [expr {$tap_y + 0.3}] $sd_side 1]
    }

    # nets of each zone; a net without a trunk must stay in one zone
    set zone(top) {}
    set zone(bottom) {}
    foreach pin $pins {
        lassign $pin net px py side
        if {[lsearch -exact $zone($side) $net] < 0} {
            lappend zone($side) $net
            if {$dry} {
                continue
            }
            incr zone_count($net)
            if {$zone_count($net) > 1 && ![info exists trunk_x($net)]} {
                error "net $net leaves its zone but has no trunk"
            }
        }
    }

    # shift the row so that its lower tracks clear the floor
    set lower_tracks [llength $zone(bottom)]
    set shift [expr {$y_floor + 1.0 + $lower_tracks * $track_pitch + 1.0 - $low}]
    foreach side {top bottom} {
        set index 0
        foreach net $zone($side) {
            if {$side eq "top"} {
                set track_y($net,top) [expr {$high + $shift + 1.2 + $index * $track_pitch}]
            } else {
                set track_y($net,bottom) [expr {$low + $shift - 1.2 - $index * $track_pitch}]
            }
            incr index
        }
    }
    set row_top [expr {$high + $shift + 1.2 + ([llength $zone(top)] - 1) * $track_pitch + 0.15}]
    if {$dry} {
        return [expr {$row_top - $y_floor}]
    }

    # devices
    foreach entry $placed {
        lassign $entry cell nets origin_x dy
        set origin_y [expr {$dy + $shift}]
        box [snap $origin_x] [snap $origin_y] [snap $origin_x] [snap $origin_y]
        getcell $cell child 0 0
    }

    # metal1 source and drain pins lifted to via1 beyond the device
    foreach lift $lifts {
        lassign $lift px py via_y
        set py [expr {$py + $shift}]
        set via_y [expr {$via_y + $shift}]
        if {$via_y > $py} {
            rect m1 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$via_y + 0.15}]
        } else {
            rect m1 [expr {$px - 0.13}] [expr {$via_y - 0.15}] [expr {$px + 0.13}] $py
        }
        rect v1 [expr {$px - 0.1}] [expr {$via_y - 0.1}] [expr {$px + 0.1}] [expr {$via_y + 0.1}]
    }

    # taps
    if {$tap_net ne ""} {
        set y [expr {$tap_y + $shift}]
        set x1 [expr {$x0 - 1.6}]
        set x2 [expr {$row_x1 + 0.4}]
        if {$kind eq "nmos"} {
            rect psd $x1 $y $x2 [expr {$y + 0.6}]
            rect psc [expr {$x1 + 0.15}] [expr {$y + 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.45}]
        } else {
            rect nsd $x1 $y $x2 [expr {$y + 0.6}]
            rect nsc [expr {$x1 + 0.15}] [expr {$y + 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.45}]
        }
        rect m1 [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.5}]
        set tap_pin_x [expr {$x0 - 1.0}]
        rect v1 [expr {$tap_pin_x - 0.1}] [expr {$y + 0.2}] [expr {$tap_pin_x + 0.1}] [expr {$y + 0.4}]
        rect m2 [expr {$tap_pin_x - 0.1}] [expr {$y + 0.1}] [expr {$tap_pin_x + 0.1}] [expr {$y + 0.5}]
    }

    # stubs and vias
    array set span {}
    foreach pin $pins {
        lassign $pin net px py side lifted
        set py [expr {$py + $shift}]
        set ty $track_y($net,$side)
        set back [expr {$lifted ? 0.15 : 0.0}]
        if {$side eq "top"} {
            rect m2 [expr {$px - 0.1}] [expr {$py - $back}] [expr {$px + 0.1}] [expr {$ty + 0.25}]
        } else {
            rect m2 [expr {$px - 0.1}] [expr {$ty - 0.25}] [expr {$px + 0.1}] [expr {$py + $back}]
        }
        rect v2 [expr {$px - 0.1}] [expr {$ty - 0.15}] [expr {$px + 0.1}] [expr {$ty + 0.15}]
        set key $net,$side
        if {[info exists span($key)]} {
            lassign $span($key) a b
            set span($key) [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
        } else {
            set span($key) [list $px $px]
        }
    }

    # tracks, and trunks for nets that leave the row
    foreach key [array names span] {
        lassign [split $key ,] net side
        lassign $span($key) a b
        set ty $track_y($key)
        if {[info exists trunk_x($net)]} {
            set a [expr {min($a, $trunk_x($net) - 0.1)}]
            set b [expr {max($b, $trunk_x($net) + 0.1)}]
            rect v3 [expr {$trunk_x($net) - 0.15}] [expr {$ty - 0.15}] [expr {$trunk_x($net) + 0.15}] [expr {$ty + 0.15}]
            trunk_reach $net $ty
        }
        rect m3 [expr {$a - 0.25}] [expr {$ty - 0.15}] [expr {$b + 0.25}] [expr {$ty + 0.15}]
        set track_at($key) [list $ty $a $b]
    }

    # one n-well over the pmos row and its taps
    if {$kind eq "pmos"} {
        rect nwell [expr {$x0 - 2.0}] [expr {$low + $shift}] [expr {$row_x1 + 0.8}] [expr {$high + $shift + 0.3}]
    }

    return $row_top
}

# amplifier rows, bottom to top
set floor 0.0
foreach {devices kind side} [list \
        $row_tail1 nmos top \
        $row_pair1 nmos top \
        $row_load1 res top \
        $row_logic_p pmos bottom \
        $row_logic_n nmos top \
        $row_pair2 nmos top \
        $row_load2 res top \
        $row_tail2 nmos top] {
    set floor [draw_row $devices $kind $side $floor]
}

proc unit_center {row column} {
    global cal_x0 cal_y0 cal_pitch_x cal_pitch_y
    return [list [expr {$cal_x0 + ($column + 1) * $cal_pitch_x}] [expr {$cal_y0 + ($row + 1) * $cal_pitch_y}]]
}

proc column_net {column} {
    global cal_map
    if {$column < 0} {
        return INP
    } elseif {$column > 7} {
        return INN
    }
    return [expr {[string index [lindex $cal_map 0 $column] 0] eq "p" ? "INP" : "INN"}]
}

proc unit_net {row column} {
    global cal_map
    if {$row < 0 || $row > 7 || $column < 0 || $column > 7} {
        return ""
    }
    set code [lindex $cal_map [expr {7 - $row}] $column]
    if {[string index $code 1] eq "x"} {
        return ""
    }
    return [expr {[string index $code 0] eq "p" ? "calp" : "caln"}][string index $code 1]
}

# calibration rows, measured first so that the park row ends under the INN stripe
lassign [unit_center -1 0] unused bottom_y
set inn_y [expr {$bottom_y - 5.0}]
set cal_rows [list $row_nor_n nmos top $row_nor_p pmos bottom $row_park pmos bottom]
set height 0.0
foreach {devices kind side} $cal_rows {
    set height [expr {$height + [draw_row $devices $kind $side 0.0 $cal_rows_x0 1]}]
}
set floor [expr {$inn_y - 1.5 - $height}]
foreach {devices kind side} $cal_rows {
    set floor [draw_row $devices $kind $side $floor $cal_rows_x0]
}

proc track_x {column net} {
    global track_of column_track_pitch
    lassign [unit_center 0 $column] cx
    return [expr {$cx + 2.4 + [lsearch -exact $track_of($column) $net] * $column_track_pitch}]
}

# units, with each dummy shorted to its column's top plate through TopVia1
for {set column -1} {$column <= 8} {incr column} {
    set nets {}
    for {set row -1} {$row <= 8} {incr row} {
        set net [unit_net $row $column]
        if {$net ne "" && [lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    set nets [lsort -decreasing $nets]
    set track_of($column) $nets
    for {set row -1} {$row <= 8} {incr row} {
        lassign [unit_center $row $column] cx cy
        box [snap $cx] [snap $cy] [snap $cx] [snap $cy]
        getcell $cap_cell child 0 0
        set net [unit_net $row $column]
        if {$net eq ""} {
            rect m5 [expr {$cx + 1.5}] [expr {$cy - 0.45}] [expr {$cx + 3.2}] [expr {$cy + 0.45}]
            rect v5 [expr {$cx + 2.45}] [expr {$cy - 0.31}] [expr {$cx + 3.07}] [expr {$cy + 0.31}]
            rect m6 [expr {$cx + 1.0}] [expr {$cy - 0.82}] [expr {$cx + 3.45}] [expr {$cy + 0.82}]
        } else {
            set tx [track_x $column $net]
            rect m5 [expr {$cx + 1.5}] [expr {$cy - 0.25}] [expr {$tx + 0.3}] [expr {$cy + 0.25}]
            rect v4 [expr {$tx - 0.15}] [expr {$cy - 0.15}] [expr {$tx + 0.15}] [expr {$cy + 0.15}]
            if {![info exists track_top($column,$net)]} {
                set track_top($column,$net) $cy
            }
            set track_top($column,$net) [expr {max($track_top($column,$net), $cy)}]
        }
    }
}

# bottom-plate buses on the upper tracks of the park row
set bus_nets {calp4 caln4 calp3 caln3 calp2 caln2 calp1 caln1 calp0 caln0}
foreach net $bus_nets {
    lassign $track_at($net,top) bus_y($net) bus_left($net) bus_right($net)
}
foreach key [array names track_top] {
    lassign [split $key ,] column net
    set tx [track_x $column $net]
    set by $bus_y($net)
    rect m4 [expr {$tx - 0.15}] [expr {$by - 0.25}] [expr {$tx + 0.15}] [expr {$track_top($key) + 0.25}]
    rect v3 [expr {$tx - 0.15}] [expr {$by - 0.15}] [expr {$tx + 0.15}] [expr {$by + 0.15}]
    set bus_left($net) [expr {min($bus_left($net), $tx)}]
    set bus_right($net) [expr {max($bus_right($net), $tx)}]
}
foreach net $bus_nets {
    set by $bus_y($net)
    rect m3 [expr {$bus_left($net) - 0.25}] [expr {$by - 0.15}] [expr {$bus_right($net) + 0.25}] [expr {$by + 0.15}]
}

# top-plate stripes on TopMetal1, INP leaves at the top and INN at the bottom
lassign [unit_center 8 0] unused top_y
set inp_y [expr {$top_y + 1.16 + 1.64 + 1.2}]
for {set column -1} {$column <= 8} {incr column} {
    lassign [unit_center 0 $column] cx
    if {[column_net $column] eq "INP"} {
        rect m6 [expr {$cx - 1.16}] [expr {$bottom_y - 1.16}] [expr {$cx + 1.16}] [expr {$inp_y + 1.0}]
    } else {
        rect m6 [expr {$cx - 1.16}] [expr {$inn_y - 1.0}] [expr {$cx + 1.16}] [expr {$top_y + 1.16}]
    }
}
lassign [unit_center 0 -1] left_x
foreach {net y} [list INP $inp_y INN $inn_y] {
    set tx $trunk_x($net)
    rect m6 [expr {$left_x - 1.16}] [expr {$y - 1.0}] [expr {$tx + 1.6}] [expr {$y + 1.0}]
    rect v5 [expr {$tx + 0.6}] [expr {$y - 0.31}] [expr {$tx + 1.22}] [expr {$y + 0.31}]
    rect m5 [expr {$tx - 0.3}] [expr {$y - 0.45}] [expr {$tx + 1.32}] [expr {$y + 0.45}]
    rect v4 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
    trunk_reach $net $y
}

# trunks and port labels
foreach net [concat $trunks $cal_trunks] {
    if {![info exists trunk_span($net)]} {
        error "trunk $net reaches nothing"
    }
    lassign $trunk_span($net) low high
    set tx $trunk_x($net)
    rect m4 [expr {$tx - 0.15}] [expr {$low - 0.25}] [expr {$tx + 0.15}] [expr {$high + 0.25}]
}
foreach net $ports {
    lassign $trunk_span($net) low high
    set tx $trunk_x($net)
    box [snap [expr {$tx - 0.15}]] [snap [expr {$high - 0.1}]] [snap [expr {$tx + 0.15}]] [snap [expr {$high + 0.2}]]
    label $net c m4
    port make
}

select top cell
puts "mdac bounding box: [box values]"
drc check
drc catchup
puts "magic drc count: [drc list count total]"
gds write $out_dir/mdac_magic.gds

# Magic writes rppd without EXTBlock (111/0), so it is added here over the
# resistor body and heads, grown by 0.18 um as the kit's PCell draws it
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
body = (poly.interacting(polyres) + polyres).merged()
block = body.sized(int(round(0.18 / layout.dbu))).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[2])
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c $extblock $out_dir/mdac_magic.gds $out_dir/mdac.gds
file delete $out_dir/mdac_magic.gds
quit -noprompt
