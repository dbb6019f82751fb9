# sizes, as in cells/skirl_core.spice
set pair_w 40.0
set pair_l 0.13
set pair_ng 10
set rep_w 4.0
set rep_l 0.13

set cc_w 20.0
set cc_l 20.0
set cbf_w 20.0
set cbf_l 20.0
set cvb_w 20.0
set cvb_l 20.0

# one rsil unit, r1 is r1_units in parallel and the replica resistor rr_units in series
set rsil_w 0.5
set rsil_l 31.0
set r1_units 2
set rr_units 5

set rg_w 0.5
set rg_l 8.0
set rbf_w 0.5
set rbf_l 4.0

# reference diode, base leg and binary legs, in units of dac_w
set dac_w 0.5
set dac_l 1.0
set dac_units {8 5 1 2 4 8}
set dac_nets {iref db0 du0 du1 du2 du3}

# leg switches, base leg first
set sw_l 0.13
set sw_w {2.0 0.5 0.5 1.0 2.0}
set sw_gates {vdd trim0 trim1 trim2 trim3}
set sw_sources {db0 du0 du1 du2 du3}

# pmos mirror, fingers of mp_w
set mp_w 4.0
set mp_l 0.5
set mp0_ng 4
set mp1_ng 8

# spacings
set gap 0.42
set track 0.6
set wire 0.3

random seed 1

proc snap {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# a mos cell with gate contacts on one side only has its origin off the channel centre
proc mos {kind w l nf side {viagate 100}} {
    global lift
    set top [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sg13g2::$kind w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}] viagate $viagate]
    set lift($cell) [expr {$top ? 0.095 : -0.095}]
    return $cell
}

proc place {cell x y} {
    global lift
    if {[info exists lift($cell)]} {set y [expr {$y + $lift($cell)}]}
    set x [snap $x]
    set y [snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x y} {
    set x [snap $x]
    set y [snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# vias from metal lo up to metal hi; a TopMetal1 pad must be 1.64 um wide
proc stack {x y lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} {
        set h [expr {$k == 6 ? 0.9 : ($k == 5 && $hi == 6 ? 0.4 : 0.21)}]
        rect m$k [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set k $lo} {$k < $hi} {incr k} {
        set h [expr {$k == 5 ? 0.31 : 0.1}]
        rect via$k [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc via2 {x y1 y2} {rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2}

proc tie {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect ptapc [expr {min($x1, $x2) + 0.15}] [expr {min($y1, $y2) + 0.15}] [expr {max($x1, $x2) - 0.15}] [expr {max($y1, $y2) - 0.15}]
}

# gate contact pad half width of the kit's mos generator
proc padhalf {l} {expr {$l >= 0.42 ? ($l - 0.22) / 2.0 : 0.1}}

# common centroid: {row col} -> leg index, or -1 for a dummy
proc centroid {rows cols counts} {
    set pairs {}
    set middle {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set rr [expr {$rows - 1 - $r}]
            set cc [expr {$cols - 1 - $c}]
            set far [expr {abs($c - ($cols - 1) / 2.0) + 0.1 * abs($r - ($rows - 1) / 2.0)}]
            if {$r == $rr && $c == $cc} {
                set middle [list $r $c]
            } elseif {$r * $cols + $c < $rr * $cols + $cc} {
                lappend pairs [list $far $r $c $rr $cc]
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    set map [dict create]
    set left $counts
    set odd {}
    for {set leg 0} {$leg < [llength $counts]} {incr leg} {
        if {[lindex $counts $leg] % 2} {lappend odd $leg}
    }
    if {$middle ne {} && [llength $odd]} {
        dict set map $middle [lindex $odd 0]
        lset left [lindex $odd 0] [expr {[lindex $left [lindex $odd 0]] - 1}]
        set odd [lrange $odd 1 end]
    }
    while {[llength $odd]} {
        lassign [lindex $pairs 0] far r c rr cc
        set pairs [lrange $pairs 1 end]
        set one [lindex $odd 0]
        set two [expr {[llength $odd] > 1 ? [lindex $odd 1] : -1}]
        dict set map [list $r $c] $one
        dict set map [list $rr $cc] $two
        lset left $one [expr {[lindex $left $one] - 1}]
        if {$two >= 0} {lset left $two [expr {[lindex $left $two] - 1}]}
        set odd [lrange $odd 2 end]
    }
    set pairs_of {}
    foreach n $left {lappend pairs_of [expr {$n / 2}]}
    set used [lrepeat [llength $counts] 0]
    foreach pair $pairs {
        lassign $pair far r c rr cc
        set best -1
        set most 0.0
        for {set leg 0} {$leg < [llength $counts]} {incr leg} {
            set total [lindex $pairs_of $leg]
            if {$total == 0} continue
            set share [expr {1.0 - double([lindex $used $leg]) / $total}]
            if {$share > $most} {
                set most $share
                set best $leg
            }
        }
        if {$best >= 0} {lset used $best [expr {[lindex $used $best] + 1}]}
        dict set map [list $r $c] $best
        dict set map [list $rr $cc] $best
    }
    return $map
}

# device cells
set fw [expr {$pair_w / $pair_ng}]
set pp [expr {$pair_l + 0.38}]
set pair_top [mos sg13_lv_nmos $fw $pair_l 2 top]
set pair_bottom [mos sg13_lv_nmos $fw $pair_l 2 bottom]
set rep_cell [mos sg13_lv_nmos $rep_w $rep_l 1 top]
set pd [expr {$dac_l + 0.38}]
set dac_top [mos sg13_lv_nmos $dac_w $dac_l 1 top]
set dac_bottom [mos sg13_lv_nmos $dac_w $dac_l 1 bottom]
set ps [expr {$sw_l + 0.38}]
set sw_cells {}
foreach w $sw_w {
    lappend sw_cells [mos sg13_lv_nmos $w $sw_l 1 top 0]
}
set pm [expr {$mp_l + 0.38}]
set mp_cell [mos sg13_lv_pmos $mp_w $mp_l 2 top]
set rsil_cell [magic::gencell_makecell sg13g2::rsil w $rsil_w l $rsil_l bar 0 guard 0]
set rg_cell [magic::gencell_makecell sg13g2::rhigh w $rg_w l $rg_l bar 0 guard 0]
set rbf_cell [magic::gencell_makecell sg13g2::rppd w $rbf_w l $rbf_l bar 0 guard 0]
set cc_cell [magic::gencell_makecell sg13g2::cap_cmim w $cc_w l $cc_l guard 0]
set cbf_cell [magic::gencell_makecell sg13g2::cap_cmim w $cbf_w l $cbf_l guard 0]
set cvb_cell [magic::gencell_makecell sg13g2::cap_cmim w $cvb_w l $cvb_l guard 0]

cellname create skirl_core
load skirl_core
drc off

# pair row, p and n units alternating about x = 0, then a dummy, the replica and a dummy
set unit [expr {2 * $pp + 0.3}]
set pitch [expr {$unit + $gap}]
set top [expr {$fw / 2.0}]
for {set i -1} {$i <= $pair_ng} {incr i} {
    set x($i) [expr {($i - ($pair_ng - 1) / 2.0) * $pitch}]
}
set rep_unit [expr {$rep_l + 0.68}]
set x_rep [expr {$x($pair_ng) + $unit / 2.0 + $gap + $rep_unit / 2.0}]
set x_end [expr {$x_rep + $rep_unit / 2.0 + $gap + $unit / 2.0}]
set y_rep [expr {$rep_w / 2.0 - $top}]
set x_vb [expr {$x_end + $unit / 2.0 + 0.9}]
set x_sr [expr {$x_vb + 1.3}]
set x_sl [expr {-$x_sr}]

# the generator leaves the two gate contacts of a short unit 0.08 um apart in metal1
for {set i -1} {$i <= $pair_ng + 1} {incr i} {
    set xu [expr {$i > $pair_ng ? $x_end : $x($i)}]
    set up [expr {$i >= $pair_ng || ($i >= 0 && $i % 2 == 0)}]
    place [expr {$up ? $pair_top : $pair_bottom}] $xu 0
    if {$pair_l < 0.3} {
        set yp [expr {$up ? $top + 0.22 : -$top - 0.22}]
        rect m1 [expr {$xu - 0.15}] [expr {$yp - 0.105}] [expr {$xu + 0.15}] [expr {$yp + 0.105}]
    }
}
place $rep_cell $x_rep $y_rep

# buses over the pair: sp, dp, dn, sn from the top
set bus [expr {min(0.8, ($fw - 1.4) / 4.0)}]
foreach net {sp dp dn sn} k {0 1 2 3} {
    set hi($net) [expr {$top - 0.25 - $k * ($bus + 0.3)}]
    set lo($net) [expr {$hi($net) - $bus}]
    set yc($net) [expr {($hi($net) + $lo($net)) / 2.0}]
}
set x_first [expr {$x(0) - $pp - 0.3}]
set x_last [expr {$x([expr {$pair_ng - 1}]) + $pp + 0.3}]
rect m3 $x_first $lo(dp) $x_last $hi(dp)
rect m3 $x_first $lo(dn) $x_last $hi(dn)
rect m3 $x_first $lo(sp) [expr {$x_sr + 0.21}] $hi(sp)
rect m3 [expr {$x_sl - 0.21}] $lo(sn) $x_last $hi(sn)
for {set i 0} {$i < $pair_ng} {incr i} {
    set side [expr {$i % 2 ? "n" : "p"}]
    foreach dx [list -$pp $pp] {
        via2 [expr {$x($i) + $dx}] [expr {$lo(d$side) + 0.05}] [expr {$hi(d$side) - 0.05}]
    }
    via2 $x($i) [expr {$lo(s$side) + 0.05}] [expr {$hi(s$side) - 0.05}]
}

# gate buses, gp above the row and gn below
set y_gp [expr {$top + 0.4}]
set y_gn [expr {-$top - 0.4}]
set h [expr {[padhalf $pair_l] + 0.2}]
rect m2 [expr {$x_sl - 0.21}] [expr {$top + 0.2}] [expr {$x([expr {$pair_ng - 2}]) + $pp / 2.0 + $h}] [expr {$top + 0.6}]
rect m2 [expr {$x(1) - $pp / 2.0 - $h}] [expr {-$top - 0.6}] [expr {$x_sr + 0.21}] [expr {-$top - 0.2}]

# pair dummies, drain, source and gate tied to the tie row below
set y_t1 [expr {-$top - 1.5}]
foreach i [list -1 $pair_ng end] {
    set xd [expr {$i eq "end" ? $x_end : $x($i)}]
    if {$i == -1} {
        rect m2 [expr {$xd - $pp - 0.1}] [expr {-$top - 0.365}] [expr {$xd + $pp + 0.1}] [expr {$top - 0.2}]
    } else {
        rect m2 [expr {$xd - $pp - 0.1}] [expr {-$top + 0.2}] [expr {$xd + $pp + 0.1}] [expr {$top + 0.365}]
    }
    vwire m1 [expr {$xd - $pp}] $y_t1 [expr {-$top + 0.3}] 0.26
}

# replica, diode connected to vb above it, source sr from its foot
set x_rd [expr {$x_rep - ($rep_l + 0.38) / 2.0}]
set x_rs [expr {$x_rep + ($rep_l + 0.38) / 2.0}]
set rep_top [expr {$rep_w - $top}]
rect m2 [expr {$x_rd - 0.1}] [expr {$rep_top + 0.075}] [expr {$x_rep + [padhalf $rep_l]}] [expr {$rep_top + 0.9}]
rect m2 [expr {$x_rd - 0.1}] [expr {$rep_top - 0.4}] [expr {$x_rd + 0.1}] [expr {$rep_top + 0.2}]
set y_vbt [expr {$rep_top + 0.7}]
stack $x_rd $y_vbt 2 3
hwire m3 $x_rd $x_vb $y_vbt
stack $x_vb $y_vbt 3 4
set y_srv [expr {-$top + 0.5}]
via2 $x_rs [expr {$y_srv - 0.1}] [expr {$y_srv + 0.1}]
stack $x_rs $y_srv 3 4

# cross-coupling capacitors, mirrored about x = 0
set x_ccn [expr {$x_sr + 2.1 + $cc_w / 2.0}]
set x_ccp [expr {-$x_ccn}]
place $cc_cell $x_ccp 0
place $cc_cell $x_ccn 0
stack $x_sl $y_gp 2 6
stack $x_sr $y_gn 2 6
rect m6 [expr {$x_sl + 0.9}] [expr {$y_gp - 0.9}] [expr {$x_ccp + $cc_w / 2.0 - 1.0}] [expr {$y_gp + 0.9}]
rect m6 [expr {$x_sr - 0.9}] [expr {$y_gn - 0.9}] [expr {$x_ccn - $cc_w / 2.0 + 1.0}] [expr {$y_gn + 0.9}]
stack $x_sl $yc(sn) 3 5
stack $x_sr $yc(sp) 3 5
hwire m5 $x_sl [expr {$x_ccp + $cc_w / 2.0}] $yc(sn) 0.6
hwire m5 $x_sr [expr {$x_ccn - $cc_w / 2.0}] $yc(sp) 0.6

# resistor row: r1p units, replica units, r1n units
set n_res [expr {2 * $r1_units + $rr_units}]
set res_pitch [expr {$rsil_w + 0.7}]
set y_sr [expr {$y_t1 - 1.0}]
set y_rt [expr {$y_sr - 1.0}]
set y_rb [expr {$y_rt - $rsil_l - 0.4}]
for {set k 0} {$k < $n_res} {incr k} {
    set xr($k) [expr {($k - ($n_res - 1) / 2.0) * $res_pitch}]
    place $rsil_cell $xr($k) [expr {$y_rt - $rsil_l / 2.0 - 0.2}]
}
set y_rg [expr {$y_rt - $rg_l / 2.0 - 0.28}]
set y_rgb [expr {$y_rt - $rg_l - 0.56}]
set x_rgn [expr {$xr([expr {$n_res - 1}]) + $res_pitch + 0.6}]
set x_rgp [expr {-$x_rgn}]
place $rg_cell $x_rgp $y_rg
place $rg_cell $x_rgn $y_rg
set y_t2 [expr {min($y_rb, $y_rgb) - 1.2}]

# r1 tops to the sources, bottoms to the tie row below
set last [expr {$n_res - 1}]
set r1n_first [expr {$n_res - $r1_units}]
hwire m2 $xr(0) $xr([expr {$r1_units - 1}]) $y_rt 0.29
hwire m2 $xr($r1n_first) $xr($last) $y_rt 0.29
set x_r1p [expr {($xr(0) + $xr([expr {$r1_units - 1}])) / 2.0}]
set x_r1n [expr {-$x_r1p}]
stack $x_r1p $y_rt 2 4
stack $x_r1n $y_rt 2 4
vwire m4 $x_r1p $y_rt $yc(sp)
vwire m4 $x_r1n $y_rt $yc(sn)
stack $x_r1p $yc(sp) 3 4
stack $x_r1n $yc(sn) 3 4
for {set k 0} {$k < $n_res} {incr k} {
    if {$k < $r1_units || $k >= $r1n_first} {
        vwire m1 $xr($k) $y_rb $y_t2 0.46
        rect m2 [expr {$xr($k) - 0.21}] [expr {$y_rb - 0.21}] [expr {$xr($k) + 0.21}] [expr {$y_rb + 0.21}]
    }
}

# replica resistor in series from its strip next to r1n
set j 0
for {set k [expr {$r1n_first - 1}]} {$k >= $r1_units} {incr k -1} {
    if {$j == 0} {
        vwire m2 $xr($k) $y_rt $y_sr 0.2
        stack $xr($k) $y_sr 2 3
    }
    if {$k > $r1_units} {
        set y_link [expr {$j % 2 ? $y_rt : $y_rb}]
        hwire m2 $xr($k) $xr([expr {$k - 1}]) $y_link 0.29
    } else {
        set y_end [expr {$j % 2 ? $y_rt : $y_rb}]
        vwire m1 $xr($k) $y_end [expr {$j % 2 ? $y_t1 : $y_t2}] 0.46
        rect m2 [expr {$xr($k) - 0.21}] [expr {$y_end - 0.21}] [expr {$xr($k) + 0.21}] [expr {$y_end + 0.21}]
    }
    incr j
}
set x_rr [expr {$xr([expr {$r1n_first - 1}])}]
hwire m3 $x_rr $x_rs $y_sr
vwire m4 $x_rs $y_srv $y_sr
stack $x_rs $y_sr 3 4

# gate feed resistors, gp and gn above, vb below
stack $x_rgp $y_rt 2 4
stack $x_rgn $y_rt 2 4
vwire m4 $x_rgp $y_rt $y_gp
vwire m4 $x_rgn $y_rt $y_gn
stack $x_rgp $y_gp 2 4
stack $x_rgn $y_gn 2 4
stack $x_rgp $y_rgb 2 3
stack $x_rgn $y_rgb 2 3
hwire m3 $x_rgp $x_vb $y_rgb
stack $x_vb $y_rgb 3 4

# filter and decoupling capacitors under the cross-coupling ones
set y_cbf [expr {-$cc_l / 2.0 - 2.5 - $cbf_l / 2.0}]
set y_cvb [expr {-$cc_l / 2.0 - 2.5 - $cvb_l / 2.0}]
place $cbf_cell $x_ccp $y_cbf
place $cvb_cell $x_ccn $y_cvb
stack $x_sl $y_cbf 4 6
stack $x_sr $y_cvb 3 6
rect m6 [expr {$x_sl + 0.9}] [expr {$y_cbf - 0.9}] [expr {$x_ccp + $cbf_w / 2.0 - 1.0}] [expr {$y_cbf + 0.9}]
rect m6 [expr {$x_sr - 0.9}] [expr {$y_cvb - 0.9}] [expr {$x_ccn - $cvb_w / 2.0 + 1.0}] [expr {$y_cvb + 0.9}]
hwire m3 $x_vb $x_sr $y_cvb
stack $x_vb $y_cvb 3 4

# bottom band: pmos row top edge, then row a, the channel and row b of the dac
set nwell_top [expr {$y_t2 - 1.6}]
set y_ntap [expr {$nwell_top - 0.61}]
set y_mp [expr {$y_ntap - 1.2 - 0.365 - $mp_w / 2.0}]
set y_a [expr {$y_mp - $mp_w / 2.0}]
set tracks {{iref pd} vdd vb du3 du2 du1 du0 db0 vss}
set k 0
foreach names $tracks {
    foreach net $names {set y_track($net) [expr {$y_a - 0.65 - $k * $track}]}
    incr k
}
set y_b [expr {$y_track(vss) - 0.65}]

# dac units in common centroid, dummies at the row ends and in empty places
set total 0
foreach n $dac_units {incr total $n}
set cols [expr {($total + 1) / 2}]
set map [centroid 2 $cols $dac_units]
set px [expr {2 * $pd}]
set x_rbf [expr {$x_ccp - $cc_w / 2.0 + 0.3}]
set x_dac0 [expr {$x_rbf + 2.0 + $px}]
foreach net {iref pd vdd vb du3 du2 du1 du0 db0 vss} {set at($net) {}}
for {set r 0} {$r < 2} {incr r} {
    set used {}
    for {set c -1} {$c <= $cols} {incr c} {
        set leg -1
        if {[dict exists $map [list $r $c]]} {set leg [dict get $map [list $r $c]]}
        set xc [expr {$x_dac0 + $c * $px + $r * $pd / 2.0}]
        if {$r == 0} {
            set yc0 [expr {$y_a + $dac_w / 2.0}]
            place $dac_top $xc $yc0
            set edge [expr {$y_a + 0.2}]
            set pad [expr {$y_a + $dac_w}]
        } else {
            set yc0 [expr {$y_b - $dac_w / 2.0}]
            place $dac_bottom $xc $yc0
            set edge [expr {$y_b - 0.2}]
            set pad [expr {$y_b - $dac_w}]
        }
        set xd [expr {$xc - $pd / 2.0}]
        set xs [expr {$xc + $pd / 2.0}]
        if {$leg < 0} {
            set drain vss
            set s [expr {$r == 0 ? 1 : -1}]
            rect m2 [expr {$xc - [padhalf $dac_l]}] [expr {$pad + $s * 0.075}] [expr {$xs + 0.1}] [expr {$pad + $s * 0.365}]
            rect m2 [expr {$xs - 0.1}] [expr {$pad - $s * 0.1}] [expr {$xs + 0.1}] [expr {$pad + $s * 0.365}]
        } else {
            set drain [lindex $dac_nets $leg]
            lappend used $xc
        }
        foreach xx [list $xd $xs] net [list $drain vss] {
            vwire m2 $xx $edge $y_track($net) 0.2
            via2 $xx [expr {$y_track($net) - 0.15}] [expr {$y_track($net) + 0.15}]
            lappend at($net) $xx
        }
    }
    set x_g1 [expr {[tcl::mathfunc::min {*}$used] - [padhalf $dac_l] - 0.1}]
    set x_g2 [expr {[tcl::mathfunc::max {*}$used] + [padhalf $dac_l] + 0.1}]
    if {$r == 0} {
        rect m2 $x_g1 [expr {$y_a + $dac_w + 0.2}] $x_g2 [expr {$y_a + $dac_w + 0.6}]
        set x_tie [lindex $used 0]
        stack $x_tie [expr {$y_a + $dac_w + 0.4}] 2 3
        vwire m3 $x_tie [expr {$y_a + $dac_w + 0.4}] $y_track(iref)
    } else {
        rect m2 $x_g1 [expr {$y_b - $dac_w - 0.6}] $x_g2 [expr {$y_b - $dac_w - 0.2}]
        set x_tie [lindex $used end]
        stack $x_tie [expr {$y_b - $dac_w - 0.4}] 2 4
        vwire m4 $x_tie [expr {$y_b - $dac_w - 0.4}] $y_track(iref)
        stack $x_tie $y_track(iref) 3 4
    }
    lappend at(iref) $x_tie
}
set x_dac_end [expr {$x_dac0 + $cols * $px + $pd}]

# buffer sink filter resistor, iref below and vbuf above
set y_rbf [expr {$y_track(iref) + $rbf_l / 2.0 + 0.28}]
set y_vbuf [expr {$y_track(iref) + $rbf_l + 0.56}]
place $rbf_cell $x_rbf $y_rbf
stack $x_rbf $y_track(iref) 2 3
lappend at(iref) $x_rbf
stack $x_rbf $y_vbuf 2 3
hwire m3 $x_rbf $x_sl $y_vbuf
stack $x_sl $y_vbuf 3 4
vwire m4 $x_sl $y_vbuf $y_cbf

# leg switches, drains to pd, gates up to their pins
# their gate contacts get no via from the generator, which would sit too close to a narrow switch's drain
set xw [expr {$x_dac_end + 1.5}]
foreach cell $sw_cells w $sw_w gate $sw_gates source $sw_sources {
    set xw [expr {$xw + ($ps + 0.3) / 2.0}]
    place $cell $xw [expr {$y_a + $w / 2.0}]
    foreach xx [list [expr {$xw - $ps / 2.0}] [expr {$xw + $ps / 2.0}]] net [list pd $source] {
        vwire m2 $xx [expr {$y_a + 0.2}] $y_track($net) 0.2
        via2 $xx [expr {$y_track($net) - 0.15}] [expr {$y_track($net) + 0.15}]
        lappend at($net) $xx
    }
    set y_pad [expr {$y_a + $w + 0.22}]
    vwire m1 $xw [expr {$y_pad + 0.1}] [expr {$y_pad + 0.6}] 0.2
    stack $xw [expr {$y_pad + 0.6}] 1 2
    set gate_top($gate) [expr {$y_pad + 1.4}]
    if {$gate eq "vdd"} {set gate_top($gate) $y_ntap}
    vwire m2 $xw [expr {$y_pad + 0.6}] $gate_top($gate) 0.2
    set x_gate($gate) $xw
    set xw [expr {$xw + ($ps + 0.3) / 2.0 + 1.0}]
}

# pmos mirror, mp0 and mp1 units interleaved, sources to vdd
set mp_units [expr {($mp0_ng + $mp1_ng) / 2}]
set mp_map [centroid 1 $mp_units [list [expr {$mp0_ng / 2}] [expr {$mp1_ng / 2}]]]
set mp_pitch [expr {2 * $pm + 0.3 + $gap}]
set x_mp0 [expr {$xw + 1.2 + $pm + 0.15}]
set used {}
for {set c 0} {$c < $mp_units} {incr c} {
    set xc [expr {$x_mp0 + $c * $mp_pitch}]
    place $mp_cell $xc $y_mp
    set drain [expr {[dict get $mp_map [list 0 $c]] == 0 ? "pd" : "vb"}]
    foreach dx [list -$pm 0 $pm] net [list $drain vdd $drain] {
        set xx [expr {$xc + $dx}]
        vwire m2 $xx [expr {$y_a + 0.2}] $y_track($net) 0.2
        via2 $xx [expr {$y_track($net) - 0.15}] [expr {$y_track($net) + 0.15}]
        lappend at($net) $xx
    }
    lappend used $xc
}
set x_mp_end [expr {[lindex $used end] + $pm + 0.15}]
set y_mpg [expr {$y_mp + $mp_w / 2.0 + 0.4}]
rect m2 [expr {$x_mp0 - $pm / 2.0 - [padhalf $mp_l] - 0.1}] [expr {$y_mpg - 0.2}] [expr {[lindex $used end] + $pm / 2.0 + [padhalf $mp_l] + 0.1}] [expr {$y_mpg + 0.2}]
set x_mpg [expr {$x_mp0 + $pm / 2.0}]
stack $x_mpg $y_mpg 2 3
vwire m3 $x_mpg $y_mpg $y_track(pd)

# n well with its tie strip on top, tied to vdd at the right end
set x_nw1 [expr {$x_mp0 - $pm - 0.15 - 0.8}]
set x_nw2 [expr {$x_mp_end + 1.6}]
rect nwell $x_nw1 [expr {$y_a - 0.31}] $x_nw2 $nwell_top
rect ntap [expr {$x_nw1 + 0.5}] [expr {$y_ntap - 0.3}] [expr {$x_nw2 - 0.5}] [expr {$y_ntap + 0.3}]
rect m1 [expr {$x_nw1 + 0.5}] [expr {$y_ntap - 0.3}] [expr {$x_nw2 - 0.5}] [expr {$y_ntap + 0.3}]
rect ntapc [expr {$x_nw1 + 0.65}] [expr {$y_ntap - 0.15}] [expr {$x_nw2 - 0.65}] [expr {$y_ntap + 0.15}]
set x_vdd [expr {$x_nw2 - 0.8}]
vwire m1 $x_vdd $y_ntap $y_track(vdd)
stack $x_vdd $y_track(vdd) 1 3
lappend at(vdd) $x_vdd
stack $x_gate(vdd) $y_ntap 2 3
hwire m3 $x_gate(vdd) [expr {$x_nw1 + 0.8}] $y_ntap
stack [expr {$x_nw1 + 0.8}] $y_ntap 1 3

# vb down to the channel
vwire m4 $x_vb $y_vbt $y_track(vb)
stack $x_vb $y_track(vb) 3 4
lappend at(vb) $x_vb

# channel tracks
foreach net {iref pd vdd vb du3 du2 du1 du0 db0 vss} {
    if {![llength $at($net)]} continue
    set x1 [tcl::mathfunc::min {*}$at($net)]
    set x2 [tcl::mathfunc::max {*}$at($net)]
    hwire m3 $x1 $x2 $y_track($net)
}

# outer tie ring and tie rows across
select top cell
lassign [box values] bx1 by1 bx2 by2
set rx1 [expr {$bx1 - 1.8}]
set rx2 [expr {$bx2 + 1.8}]
set ry1 [expr {$by1 - 1.8}]
set ry2 [expr {$by2 + 1.8}]
tie $rx1 $ry1 $rx2 [expr {$ry1 + 0.8}]
tie $rx1 [expr {$ry2 - 0.8}] $rx2 $ry2
tie $rx1 $ry1 [expr {$rx1 + 0.8}] $ry2
tie [expr {$rx2 - 0.8}] $ry1 $rx2 $ry2
tie $rx1 [expr {$y_t1 - 0.3}] $rx2 [expr {$y_t1 + 0.3}]
tie $rx1 [expr {$y_t2 - 0.3}] $rx2 [expr {$y_t2 + 0.3}]

# channel vss to the ring, filter and decoupling capacitor bottoms to the ring
set x_ring_l [expr {$rx1 + 0.4}]
set x_ring_r [expr {$rx2 - 0.4}]
hwire m3 $x_ring_l [tcl::mathfunc::min {*}$at(vss)] $y_track(vss)
stack $x_ring_l $y_track(vss) 1 3
stack $x_ring_l $y_cbf 1 5
stack $x_ring_r $y_cvb 1 5
hwire m5 $x_ring_l $x_ccp $y_cbf 0.6
hwire m5 $x_ring_r $x_ccn $y_cvb 0.6

# pins
pin sp m3 0 $yc(sp)
pin dp m3 0 $yc(dp)
pin dn m3 0 $yc(dn)
pin sn m3 0 $yc(sn)
pin gp m2 [expr {$x_sl + 1.0}] $y_gp
pin gn m2 [expr {$x_sr - 1.0}] $y_gn
pin iref m3 $x_rbf $y_track(iref)
pin vbuf m3 [expr {($x_rbf + $x_sl) / 2.0}] $y_vbuf
pin vdd m3 $x_vdd $y_track(vdd)
pin vss m1 [expr {($rx1 + $rx2) / 2.0}] [expr {$ry1 + 0.4}]
foreach gate {trim0 trim1 trim2 trim3} {
    pin $gate m2 $x_gate($gate) [expr {$gate_top($gate) - 0.1}]
}

# magic leaves the implant block and, on rhigh, nsd out of the gds
gds write skirl_core.gds
set marks {}
foreach xc [list $x_rgp $x_rgn] {
    lappend marks [list 7 [expr {$xc - $rg_w / 2 - 0.18}] [expr {$y_rg - $rg_l / 2 - 0.61}] [expr {$xc + $rg_w / 2 + 0.18}] [expr {$y_rg + $rg_l / 2 + 0.61}]]
    lappend marks [list 111 [expr {$xc - $rg_w / 2 - 0.18}] [expr {$y_rg - $rg_l / 2 - 0.61}] [expr {$xc + $rg_w / 2 + 0.18}] [expr {$y_rg + $rg_l / 2 + 0.61}]]
}
lappend marks [list 111 [expr {$x_rbf - $rbf_w / 2 - 0.18}] [expr {$y_rbf - $rbf_l / 2 - 0.61}] [expr {$x_rbf + $rbf_w / 2 + 0.18}] [expr {$y_rbf + $rbf_l / 2 + 0.61}]]
exec python3 -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read("skirl_core.gds")
top = layout.cell("skirl_core")
for mark in sys.argv[1:]:
    layer, *box = mark.split()
    top.shapes(layout.layer(int(layer), 0)).insert(db.DBox(*map(float, box)))
layout.write("skirl_core.gds")
} {*}$marks
quit -noprompt
