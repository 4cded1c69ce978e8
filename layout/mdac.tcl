# device sizes in um, as in the mdac schematic
set pair1_w 9.5
set pair1_l 1.5
set pair1_fingers 2
set load1_w 2
set load1_l 45.4
set tail1_w 6
set tail1_l 1
set tail1s_l 0.2
set tail1_count 7
set pair2_w 34
set pair2_l 0.13
set degen_w 2
set degen_l 14.2
set load2_w 2
set load2_l 27.5
set tail2_w 6
set tail2_l 1
set tail2s_l 0.2
set tail2_count 6
set short_inv_wp 1
set short_inv_wn 0.5
set short1_wp 4
set short2_wp 4
set short2_wn 2
set switch_l 0.13
set park_inv_wp 1
set park_inv_wn 0.5
set park_drive_wp 4
set park_drive_wn 2
set cal_nor_wp {1 1 2 4 4}
set cal_nor_wn 0.5
set cal_unit 3.1
set unit_switch_w 0.5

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

# nor gates and the park buffer, in rows under the array
set row_nor_p [list \
    [list [pmos $park_inv_wp $switch_l bottom] {D parkn G PARK S VDDA}] \
    [list [pmos $park_drive_wp $switch_l bottom] {D parkd G parkn S VDDA}]]
set row_nor_n [list \
    [list [nmos $park_inv_wn $switch_l top] {D parkn G PARK S VSSA}] \
    [list [nmos $park_drive_wn $switch_l top] {D parkd G parkn S VSSA}]]
foreach bit {4 3 2 1 0} {
    set nor_wp [lindex $cal_nor_wp $bit]
    lappend row_nor_p [list [pmos $nor_wp $switch_l bottom] [list D calm$bit G CAL$bit S VDDA]]
    lappend row_nor_p [list [pmos $nor_wp $switch_l bottom] [list D calb$bit G parkd S calm$bit]]
    lappend row_nor_n [list [nmos $cal_nor_wn $switch_l top] [list D calb$bit G CAL$bit S VSSA]]
    lappend row_nor_n [list [nmos $cal_nor_wn $switch_l top] [list D calb$bit G parkd S VSSA]]
}

# calibration array, 8 by 8 inside a ring of dummies, top row first. INP and
# INN rows share one centroid, bits 1 to 4 are centred on it, bit 0 sits next
# to it, and px and nx are spare dummies. the rows go P N N P so that only four
# pairs of top-plate stripes face each other
set cal_map {
    {p4 p4 p3 p2 p2 p3 p4 p4}
    {n4 n4 n3 n2 n2 n3 n4 n4}
    {n4 n4 n3 nx n1 n3 n4 n4}
    {p4 p4 p3 px p1 p3 p4 p4}
    {p4 p4 p3 p1 p0 p3 p4 p4}
    {n4 n4 n3 n1 n0 n3 n4 n4}
    {n4 n4 n3 n2 n2 n3 n4 n4}
    {p4 p4 p3 p2 p2 p3 p4 p4}
}

# gate track of each bit in the channel under a row; bits 1 and 2 never
# share a row
array set gate_track {4 0 3 1 2 2 1 2 0 3}

# unit cell, relative to the capacitor centre. the switch sits under the plate
# with its drain stacked straight up to a short Metal5 tab, and the row's VCM
# track, well tap and gate tracks run through the channel below it
set plate_half [expr {$cal_unit / 2.0 + 0.6}]
set stack_y [expr {-$plate_half - 0.4}]
set vcm_y [expr {$stack_y - 0.65}]
set switch_y [expr {$vcm_y - 0.6}]
set tap_y [expr {$switch_y - 0.98}]
set gate_track_y0 [expr {$switch_y - 0.35}]
set gate_track_pitch 0.6
set cal_pitch_x [expr {2 * $plate_half + 0.6}]
set cal_pitch_y [expr {$plate_half - $gate_track_y0 + 3 * $gate_track_pitch + 0.4}]
set stripe_half 0.82

# the routing grid
set track_pitch 0.8
set device_gap 1.0
set trunk_pitch 1.2
set ports {VDDA VSSA OUTP OUTN VBN SHORT PARK CAL0 CAL1 CAL2 CAL3 CAL4 VCM}

# vertical trunks, nearest the rows first; the two nets of a signal pair are kept apart
set trunks {VSSA OUTP VDDA OUTN VBN o1p o1n tail2a SHORT tail2b shortb tail1}

set rows_x0 0.0
set trunk_x0 [expr {$rows_x0 - 3.0}]
array set trunk_x {}
set index 0
foreach net $trunks {
    set trunk_x($net) [expr {$trunk_x0 - $index * $trunk_pitch}]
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

# unit cells; the rails of a row run through every cell, so a row of cells
# joins them by abutment
set cap_cell [device cap_cmim w $cal_unit l $cal_unit m 1]
set switch_cell [pmos $unit_switch_w $switch_l bottom]

proc channel_rails {} {
    global cal_pitch_x vcm_y tap_y switch_y
    set half [expr {$cal_pitch_x / 2.0}]
    rect m2 -$half [expr {$vcm_y - 0.15}] $half [expr {$vcm_y + 0.15}]
    rect nwell -$half [expr {$tap_y - 0.62}] $half [expr {$switch_y + 0.655}]
    rect nsd [expr {0.3 - $half}] [expr {$tap_y - 0.3}] [expr {$half - 0.3}] [expr {$tap_y + 0.3}]
    rect nsc [expr {0.45 - $half}] [expr {$tap_y - 0.15}] [expr {$half - 0.45}] [expr {$tap_y + 0.15}]
    rect m1 -$half [expr {$tap_y - 0.2}] $half [expr {$tap_y + 0.2}]
}

proc plate_stack {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect v3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# the capacitor and its switch with the drain stacked up to Metal4, then the
# via4 and Metal5 tab that join the stack to the bottom plate
set drain_x [lindex $pin_of($switch_cell,D) 0]
set source_x [lindex $pin_of($switch_cell,S) 0]
proc unit_devices {} {
    global cap_cell switch_cell switch_y drain_x source_x stack_y vcm_y pin_of
    box 0 0 0 0
    getcell $cap_cell child 0 0
    box 0 [snap $switch_y] 0 [snap $switch_y]
    getcell $switch_cell child 0 0
    set pin_y [expr {$switch_y + [lindex $pin_of($switch_cell,D) 1]}]
    plate_stack $drain_x $stack_y
    rect m1 [expr {$drain_x - 0.13}] $pin_y [expr {$drain_x + 0.13}] $stack_y
    rect m1 [expr {$source_x - 0.13}] $pin_y [expr {$source_x + 0.13}] [expr {$vcm_y + 0.15}]
    rect v1 [expr {$source_x - 0.1}] [expr {$vcm_y - 0.1}] [expr {$source_x + 0.1}] [expr {$vcm_y + 0.1}]
    channel_rails
}

cellname create cal_unit
load cal_unit
unit_devices
rect v4 [expr {$drain_x - 0.15}] [expr {$stack_y - 0.15}] [expr {$drain_x + 0.15}] [expr {$stack_y + 0.15}]
rect m5 [expr {$drain_x - 0.25}] [expr {$stack_y - 0.25}] [expr {$drain_x + 0.25}] [expr {0.1 - $plate_half}]

# dummies have their plates tied together through TopVia1. the spares inside
# the array and the ring cells that the INN stripes cross sit on their row's
# stripe, the rest of the ring goes to the VCM track of its channel, so that
# it adds nothing to the top plates
set via_y [expr {$stack_y - 0.45}]
proc tied_plates {} {
    global cap_cell via_y plate_half
    box 0 0 0 0
    getcell $cap_cell child 0 0
    rect m5 -0.45 [expr {$via_y - 0.45}] 0.45 [expr {0.1 - $plate_half}]
    rect v5 -0.31 [expr {$via_y - 0.31}] 0.31 [expr {$via_y + 0.31}]
    rect m6 -0.82 [expr {$via_y - 0.82}] 0.82 0
    channel_rails
}

cellname create cal_spare
load cal_spare
tied_plates

cellname create cal_dummy
load cal_dummy
tied_plates
set tie_x 1.1
rect m5 0.4 [expr {$via_y - 0.45}] [expr {$tie_x + 0.25}] [expr {$vcm_y + 0.25}]
rect v4 [expr {$tie_x - 0.15}] [expr {$vcm_y - 0.15}] [expr {$tie_x + 0.15}] [expr {$vcm_y + 0.15}]
rect m4 [expr {$tie_x - 0.25}] [expr {$vcm_y - 0.25}] [expr {$tie_x + 0.25}] [expr {$vcm_y + 0.25}]
rect v3 [expr {$tie_x - 0.15}] [expr {$vcm_y - 0.15}] [expr {$tie_x + 0.15}] [expr {$vcm_y + 0.15}]
rect m3 [expr {$tie_x - 0.2}] [expr {$vcm_y - 0.2}] [expr {$tie_x + 0.2}] [expr {$vcm_y + 0.2}]
rect v2 [expr {$tie_x - 0.1}] [expr {$vcm_y - 0.1}] [expr {$tie_x + 0.1}] [expr {$vcm_y + 0.1}]

cellname create mdac
load mdac

# one row of devices, with M2 stubs from the pins to M3 tracks above and
# below it, and via3 onto the M4 trunks beside the rows; a dry run only
# returns the height
proc draw_row {devices kind gate_side y_floor {x0 ""} {dry 0}} {
    global bbox_of pin_of trunk_x device_gap track_pitch rows_x0 metal1_pins zone_count track_at row_extents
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

    lappend row_extents [list $y_floor $row_top [expr {$row_x1 + 0.8}]]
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

# calibration array right of the stage-1 pair, centred on the pair's INP and
# INN tracks so that the top plates reach the gates on one short Metal3 pair.
# the INP bar is TopMetal2 over the first column of units, and the INN bar is
# TopMetal1 between the array and the pair, reached through the spare column
lassign $track_at(INP,top) inp_y inp_left
lassign $track_at(INN,top) inn_y inn_left
set cal_y0 [expr {$inp_y - 4.5 * $cal_pitch_y}]
set array_bottom [expr {$cal_y0 + $gate_track_y0 - 3 * $gate_track_pitch - 1.0}]
set array_top [expr {$cal_y0 + 9 * $cal_pitch_y + $plate_half + 1.0}]
set pair_right 0.0
set rows_right 0.0
foreach extent $row_extents {
    lassign $extent low high right
    if {$low < $inp_y && $high > $inp_y} {
        set pair_right $right
    }
    if {$low < $array_top && $high > $array_bottom} {
        set rows_right [expr {max($rows_right, $right)}]
    }
}
set array_left [expr {max($pair_right + 4.55, $rows_right + 2.0)}]
set array_right [expr {$array_left + 10 * $cal_pitch_x}]
set inp_bar_x [expr {$array_left + 1.5 * $cal_pitch_x}]
set inn_bar_x [expr {$array_left + 0.5 * $cal_pitch_x - 4.0}]

# trunks of the array and the calibration rows, right of the array
set cal_trunks {calb4 calb3 calb2 calb1 calb0 VCM parkd parkn PARK CAL0 CAL1 CAL2 CAL3 CAL4}
set cal_trunk_x0 [expr {$array_right + 1.5}]
set index 0
foreach net $cal_trunks {
    set trunk_x($net) [expr {$cal_trunk_x0 + $index * $trunk_pitch}]
    incr index
}
set cal_rows_x0 [expr {$array_left + 2.0}]
set strap_x [expr {$cal_trunk_x0 + [llength $cal_trunks] * $trunk_pitch + 0.3}]

proc unit_center {row column} {
    global array_left cal_y0 cal_pitch_x cal_pitch_y
    return [list [expr {$array_left + ($column + 1.5) * $cal_pitch_x}] [expr {$cal_y0 + ($row + 1) * $cal_pitch_y}]]
}

proc row_net {row} {
    global cal_map
    return [expr {[string index [lindex $cal_map [expr {7 - $row}] 0] 0] eq "p" ? "INP" : "INN"}]
}

proc unit_bit {row column} {
    global cal_map
    if {$row < 0 || $row > 7 || $column < 0 || $column > 7} {
        return ""
    }
    set bit [string index [lindex $cal_map [expr {7 - $row}] $column] 1]
    return [expr {$bit eq "x" ? "" : $bit}]
}

# calibration rows, measured first so that they end under the array
set cal_rows [list $row_nor_n nmos top $row_nor_p pmos bottom]
set height 0.0
foreach {devices kind side} $cal_rows {
    set height [expr {$height + [draw_row $devices $kind $side 0.0 $cal_rows_x0 1]}]
}
set floor [expr {$array_bottom - 1.0 - $height}]
foreach {devices kind side} $cal_rows {
    set floor [draw_row $devices $kind $side $floor $cal_rows_x0]
}
lassign $track_at(VDDA,top) rows_vdda_y rows_vdda_left rows_vdda_right

# units, each switch gate dropped to its bit's track in the channel
array set gate_reach {}
for {set row -1} {$row <= 8} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        lassign [unit_center $row $column] cx cy
        set bit [unit_bit $row $column]
        box [snap $cx] [snap $cy] [snap $cx] [snap $cy]
        if {$row < 0 || $row > 7 || $column > 7 || ($column < 0 && [row_net $row] eq "INP")} {
            getcell cal_dummy child 0 0
            continue
        }
        if {$bit eq ""} {
            getcell cal_spare child 0 0
            continue
        }
        getcell cal_unit child 0 0
        set ty [expr {$cy + $gate_track_y0 - $gate_track($bit) * $gate_track_pitch}]
        set pad_y [expr {$cy + $switch_y - 0.23}]
        rect m2 [expr {$cx - 0.1}] [expr {min($ty - 0.15, $pad_y - 0.75)}] [expr {$cx + 0.1}] [expr {max($ty + 0.15, $pad_y)}]
        rect v2 [expr {$cx - 0.1}] [expr {$ty - 0.1}] [expr {$cx + 0.1}] [expr {$ty + 0.1}]
        if {![info exists gate_reach($row,$bit)]} {
            set gate_reach($row,$bit) $cx
        }
    }
}

# row rails out to the trunks right of the array: VCM on Metal2, the well taps
# on Metal1 to a VDDA strap beyond the trunks, the gate tracks on Metal3
set strap_low $rows_vdda_y
set strap_high $rows_vdda_y
for {set row -1} {$row <= 8} {incr row} {
    lassign [unit_center $row 0] unused cy
    set y [expr {$cy + $vcm_y}]
    set tx $trunk_x(VCM)
    rect m2 $array_right [expr {$y - 0.15}] [expr {$tx + 0.2}] [expr {$y + 0.15}]
    rect v2 [expr {$tx - 0.1}] [expr {$y - 0.1}] [expr {$tx + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$tx - 0.2}] [expr {$y - 0.2}] [expr {$tx + 0.2}] [expr {$y + 0.2}]
    rect v3 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
    trunk_reach VCM $y

    set y [expr {$cy + $tap_y}]
    rect m1 $array_right [expr {$y - 0.2}] [expr {$strap_x + 0.2}] [expr {$y + 0.2}]
    plate_stack $strap_x $y
    set strap_high [expr {max($strap_high, $y)}]

    foreach key [array names gate_reach $row,*] {
        set bit [lindex [split $key ,] 1]
        set ty [expr {$cy + $gate_track_y0 - $gate_track($bit) * $gate_track_pitch}]
        set tx $trunk_x(calb$bit)
        rect m3 [expr {$gate_reach($key) - 0.25}] [expr {$ty - 0.15}] [expr {$tx + 0.25}] [expr {$ty + 0.15}]
        rect v3 [expr {$tx - 0.15}] [expr {$ty - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
        trunk_reach calb$bit $ty
    }
}
rect m3 $rows_vdda_right [expr {$rows_vdda_y - 0.15}] [expr {$strap_x + 0.25}] [expr {$rows_vdda_y + 0.15}]
rect v3 [expr {$strap_x - 0.15}] [expr {$rows_vdda_y - 0.15}] [expr {$strap_x + 0.15}] [expr {$rows_vdda_y + 0.15}]
rect m4 [expr {$strap_x - 0.15}] [expr {$strap_low - 0.25}] [expr {$strap_x + 0.15}] [expr {$strap_high + 0.25}]

# top-plate stripes out to the bars
array set bar_span {}
for {set row 0} {$row <= 7} {incr row} {
    lassign [unit_center $row 7] cx cy
    set net [row_net $row]
    if {$net eq "INP"} {
        rect m6 $inp_bar_x [expr {$cy - $stripe_half}] $cx [expr {$cy + $stripe_half}]
        rect v6 [expr {$inp_bar_x - 0.95}] [expr {$cy - 0.95}] [expr {$inp_bar_x + 0.95}] [expr {$cy + 0.95}]
    } else {
        rect m6 [expr {$inn_bar_x - 1.0}] [expr {$cy - $stripe_half}] $cx [expr {$cy + $stripe_half}]
    }
    if {![info exists bar_span($net)]} {
        set bar_span($net) [list $cy $cy]
    }
    lassign $bar_span($net) low high
    set bar_span($net) [list [expr {min($low, $cy)}] [expr {max($high, $cy)}]]
}
lassign $bar_span(INP) low high
rect m7 [expr {$inp_bar_x - 1.0}] [expr {$low - 0.95}] [expr {$inp_bar_x + 1.0}] [expr {$high + 0.95}]
lassign $bar_span(INN) low high
rect m6 [expr {$inn_bar_x - 1.0}] [expr {$low - $stripe_half}] [expr {$inn_bar_x + 1.0}] [expr {$high + $stripe_half}]

# down to the pair's gate tracks, INP from a pad between two INP rows
proc drop_to_m3 {x y} {
    rect v5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect v4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect v3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
if {[row_net 3] ne "INP" || [row_net 4] ne "INP"} {
    error "the INP pad needs INP rows on both sides of the pair's track"
}
set drop_x [expr {$inp_bar_x - 1.4}]
rect m6 [expr {$inp_bar_x - 2.35}] [expr {$inp_y - 0.95}] [expr {$inp_bar_x + 0.95}] [expr {$inp_y + 0.95}]
rect v6 [expr {$inp_bar_x - 0.95}] [expr {$inp_y - 0.95}] [expr {$inp_bar_x + 0.95}] [expr {$inp_y + 0.95}]
drop_to_m3 $drop_x $inp_y
rect m3 $inp_left [expr {$inp_y - 0.15}] [expr {$drop_x + 0.25}] [expr {$inp_y + 0.15}]
drop_to_m3 $inn_bar_x $inn_y
rect m3 $inn_left [expr {$inn_y - 0.15}] [expr {$inn_bar_x + 0.25}] [expr {$inn_y + 0.15}]
foreach {net y} [list INP $inp_y INN $inn_y] {
    set x [expr {$inn_bar_x - 1.8}]
    box [snap $x] [snap [expr {$y - 0.15}]] [snap [expr {$x + 0.3}]] [snap [expr {$y + 0.15}]]
    label $net c m3
    port make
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
