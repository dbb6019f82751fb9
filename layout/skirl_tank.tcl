# sizes, as in cells/skirl_tank.spice
set rsil_w 0.5
set rsil_l 35.5
set rppd_w 2.0
set rppd_l 0.92
set ct_w 17.6
set ct_l 17.6

# ring, clearances and the tabs of the top plates
set ring 0.8
set ring_gap 0.6
set x_res 3.0
set res_gap 1.0
set res_gap_y 1.3
set tab 6.0
set psd 0.03
set vss_reach 6.5

random seed 2

source [file join [file dirname [info script]] draw.tcl]

# device cells
set rsil_cell [magic::gencell_makecell sg13g2::rsil w $rsil_w l $rsil_l bar 0 guard 0]
set rppd_cell [magic::gencell_makecell sg13g2::rppd w $rppd_w l $rppd_l bar 0 guard 0]
set ct_cell [magic::gencell_makecell sg13g2::cap_cmim w $ct_w l $ct_l guard 0]

cellname create skirl_tank
load skirl_tank
drc off

# contact heads, poly ends and plates about each generated cell's centre
set rsil_head [expr {$rsil_l / 2.0 + 0.2}]
set rsil_end [expr {$rsil_head + 0.15}]
set rppd_head [expr {$rppd_l / 2.0 + 0.28}]
set rppd_end [expr {$rppd_head + 0.15}]
set rppd_mark [expr {$rppd_w / 2.0 + 0.18}]
set plate [expr {$ct_w / 2.0 + 0.6}]
set top_plate [expr {$ct_w / 2.0 - 0.2}]

# x from the axis out, and y from the south edge up
set x_ct [expr {$x_res + $rppd_mark + $res_gap + $plate}]
set x_edge [expr {$x_ct + $plate + $ring_gap + $ring + $psd}]
set y_ct [expr {$psd + $ring + $ring_gap + $plate}]
# the dp stack's topmetal1 pad lies level with the top plate, so its strap runs straight across
set y_dp [expr {$y_ct - $top_plate + 1.1}]
set y_rppd [expr {$y_dp + $rppd_head}]
set y_tdp [expr {$y_rppd + $rppd_head}]
set y_rsil [expr {$y_rppd + $rppd_end + $res_gap_y + $rsil_end}]
set y_vdd [expr {$y_rsil + $rsil_head}]
set y_edge [expr {$y_rsil + $rsil_end + $ring_gap + $ring + $psd}]

# one half a side, dp at the west and dn at the east
set marks {}
foreach net {dp dn} s {-1 1} {
    set x_r [expr {$s * $x_res}]
    set x_c [expr {$s * $x_ct}]
    set x_e [expr {$s * $x_edge}]

    # damping strip, its rppd at the end next to the cap
    place $rsil_cell $x_r $y_rsil
    place $rppd_cell $x_r $y_rppd
    vwire m2 $x_r $y_tdp [expr {$y_rsil - $rsil_head}] 0.36
    lappend marks [implant 111 $x_r $y_rppd $rppd_w $rppd_l]

    # tank capacitor, its top plate reached from the rppd on topmetal1
    place $ct_cell $x_c $y_ct
    stack $x_r $y_dp 2 6
    rect m6 [expr {$x_r - $s * 0.9}] [expr {$y_dp - 0.9}] [expr {$x_c - $s * ($top_plate - 1.0)}] [expr {$y_dp + 0.9}]

    # tabs from the top plate to the outer and the south edge
    rect m6 $x_e [expr {$y_ct - $tab / 2.0}] $x_c [expr {$y_ct + $tab / 2.0}]
    rect m6 [expr {$x_c - $tab / 2.0}] 0 [expr {$x_c + $tab / 2.0}] $y_ct
    pin $net m6 $x_c $y_ct

    # bottom plate down to the ring, clear of the tabs
    set x_ring [expr {$x_e - $s * ($psd + $ring / 2.0)}]
    set y_ring [expr {$psd + $ring / 2.0}]
    foreach d [list -$vss_reach $vss_reach] {
        stack $x_ring [expr {$y_ct + $d}] 1 5
        hwire m5 $x_ring [expr {$x_c + $s * ($plate - 1.0)}] [expr {$y_ct + $d}] 0.6
        stack [expr {$x_c + $d}] $y_ring 1 5
        vwire m5 [expr {$x_c + $d}] $y_ring [expr {$y_ct - $plate + 1.0}] 0.6
    }

    # strip top up to the vdd rail
    stack $x_r $y_vdd 2 4
}

# vdd rail on metal4 along the north edge
rect m4 [expr {-$x_res - 0.5}] [expr {$y_vdd - 0.3}] [expr {$x_res + 0.5}] $y_edge
pin vdd m4 0 [expr {$y_edge - 0.5}]

# tie ring, inside the edge by the psd's overhang of its active
set x_tie [expr {$x_edge - $psd}]
set y_tie1 $psd
set y_tie2 [expr {$y_edge - $psd}]
tie -$x_tie $y_tie1 $x_tie [expr {$y_tie1 + $ring}]
tie -$x_tie [expr {$y_tie2 - $ring}] $x_tie $y_tie2
tie -$x_tie $y_tie1 [expr {-$x_tie + $ring}] $y_tie2
tie [expr {$x_tie - $ring}] $y_tie1 $x_tie $y_tie2
pin vss m1 0 [expr {$y_tie1 + $ring / 2.0}]

write_gds skirl_tank $marks
quit -noprompt
