# places of the core's nets that the macro lands on, as layout/skirl_core.tcl draws them
# the pair's buses span x_bus either side of the axis
set x_bus 9.34
set y_sp {-2.75 -1.95}
set y_sn {-1.65 -0.85}
set y_dp {0.85 1.65}
set y_dn {1.95 2.75}
set x_r1 4.2
set core_top 16.43
set core_bottom -84.065
set core_side 48.98
set core_east 49.47
set x_core_vdd 27.73
set y_core_vdd -66.025
set x_core_vdd_free {21.0 31.4}
set x_core_iref -30.32
set y_core_iref -71.175
set x_core_vbuf -46.25
set y_core_vbuf -63.265
set x_trim {35.435 37.245 39.055 40.865}
set y_trim {-78.645 -78.645 -79.145 -80.145}
set x_pwrdn 41.82
set y_pwrdn -78.945
set y_core_pwrdnb -61.355
set x_lowgain [expr {$x_pwrdn + 0.955}]

# blocks above the core, each with its origin on the macro's axis
# the tank's outline, the centre of its dp plate and its control pins follow its drawing, so they are read from its gds
set y_tank 17.43
lassign [exec python3 -c {
import klayout.db as db
layout = db.Layout()
layout.read("skirl_tank.gds")
cell = layout.cell("skirl_tank")
box = cell.dbbox()
def place(layer, name):
    text = [shape.text for shape in cell.shapes(layout.layer(layer, 25)).each() if shape.is_text() and shape.text.string == name]
    return text[0].x * layout.dbu, text[0].y * layout.dbu
x_plate, y_plate = place(126, "dp")
print(box.right, box.top, -x_plate, y_plate, place(30, "pwrdn")[1], place(30, "lowgain")[1])
}] tank_side tank_top x_tank_plate y_tank_plate y_tank_pwrdn y_tank_lowgain
set tank_tab [list [expr {$x_tank_plate - 3.0}] [expr {$x_tank_plate + 3.0}]]
set tank_west_tab [list [expr {$y_tank_plate - 3.0}] [expr {$y_tank_plate + 3.0}]]
set tank_plate_top [expr {$y_tank_plate + 2.0}]
set tank_vdd [list 3.5 [expr {$tank_top - 1.88}]]
set buffer_bottom -28.68
set buffer_top 5.23
set buffer_side 18.98
set x_buffer_in 11.38
set y_buffer_in -27.65
set x_buffer_out 2.5
set y_buffer_vbuf 3.6
set y_buffer_vdd -1.75
set y_buffer_pwrdnb 1.5
set gap 1.0

set y_buffer [expr {$y_tank + $tank_top + $gap - $buffer_bottom}]

# macro outline
set x_edge 52.0
set y_south -85.5
set y_north [expr {$y_buffer + $buffer_top + 1.2}]

source [file join [file dirname [info script]] draw.tcl]

gds readonly true
gds read skirl_core.gds
gds read skirl_tank.gds
gds read skirl_buffer.gds

cellname create skirl_macro
load skirl_macro
drc off

place skirl_core 0 0
place skirl_tank 0 $y_tank
place skirl_buffer 0 $y_buffer

# source landings
# each bus is widened on metal3 away from the other, then taken up through plates to topmetal2
# the cut arrays leave out the places where the core's own stacks at r1 stand
lassign $y_sp sp_low sp_high
lassign $y_sn sn_low sn_high
set x_plate [expr {$x_bus + 0.26}]

# sp, south of its bus
rect m3 -$x_bus -5.0 $x_bus $sp_high
rect m4 -$x_plate -11.5 [expr {$x_r1 - 0.45}] $sp_high
rect m4 [expr {$x_r1 + 0.45}] -11.5 $x_plate $sp_high
rect m4 -$x_plate -11.5 $x_plate -7.0
foreach {x1 x2} [list [expr {-$x_bus + 0.14}] [expr {-$x_r1 - 0.7}] [expr {-$x_r1 + 0.7}] [expr {$x_r1 - 0.6}] \
                     [expr {$x_r1 + 0.6}] [expr {$x_bus - 0.14}]] {
    rect via3 $x1 -4.9 $x2 [expr {$sp_high - 0.1}]
}
rect m5 -$x_plate -11.5 $x_plate [expr {$sp_high - 0.05}]
rect via4 [expr {-$x_plate + 0.15}] -11.35 [expr {$x_r1 - 0.6}] [expr {$sp_high - 0.15}]
rect via4 [expr {$x_r1 + 0.6}] -11.35 [expr {$x_plate - 0.15}] [expr {$sp_high - 0.15}]
rect m6 -$x_plate -11.5 $x_plate -3.7
rect via5 [expr {-$x_plate + 0.45}] -11.05 [expr {$x_plate - 0.45}] -4.15
rect m7 -$x_plate -11.5 $x_edge -3.7
rect via6 [expr {-$x_plate + 0.55}] -10.95 [expr {$x_plate - 0.55}] -4.25
pin sp m7 [expr {$x_edge - 0.5}] -7.6

# sn, over its bus up to the drains, then on topmetal1 over them
rect m3 -$x_bus $sn_low $x_bus 0.6
rect m4 -$x_plate $sn_low $x_plate 0.6
foreach {x1 x2} [list [expr {-$x_bus + 0.14}] [expr {$x_r1 - 0.6}] [expr {$x_r1 + 0.6}] [expr {$x_bus - 0.14}]] {
    rect via3 $x1 [expr {$sn_low + 0.1}] $x2 0.5
}
rect m5 -8.4 $sn_low 8.4 0.6
rect via4 -8.25 [expr {$sn_low + 0.1}] 8.25 0.5
rect m6 -$x_plate -2.0 $x_plate 10.0
rect via5 -8.25 [expr {$sn_low + 0.1}] 8.25 0.5
rect m7 -$x_edge -1.6 $x_plate 10.0
rect via6 [expr {-$x_plate + 0.55}] -1.1 [expr {$x_plate - 0.55}] 9.5
pin sn m7 [expr {0.5 - $x_edge}] 4.2

# drain wires to the tank capacitors
# they carry the pair's current alone, since the coil pins sit beside the capacitors
set y_turn 16.2
foreach net {dp dn} s {-1 1} bus [list $y_dp $y_dn] {
    lassign $bus low high
    set x_wire [expr {$s * 9.0}]
    set x_tab [expr {$s * ([lindex $tank_tab 0] + 0.97)}]
    rect via4 [expr {$x_wire - 0.1}] [expr {$low + 0.1}] [expr {$x_wire + 0.1}] [expr {$high - 0.1}]
    rect m5 [expr {$x_wire - 0.3}] [expr {$low + 0.05}] [expr {$x_wire + 0.3}] [expr {$y_turn + 0.3}]
    hwire m5 $x_wire $x_tab $y_turn 0.6
    stack $x_tab $y_turn 5 6
    rect m6 [expr {$x_tab - 0.95}] [expr {$y_turn - 0.9}] [expr {$x_tab + 0.95}] [expr {$y_tank + 0.8}]
}

# coil pins on the tank capacitors' outer tabs
lassign $tank_west_tab tab_low tab_high
rect m6 -$x_edge [expr {$y_tank + $tab_low}] -$tank_side [expr {$y_tank + $tab_high}]
rect m6 $tank_side [expr {$y_tank + $tab_low}] $x_edge [expr {$y_tank + $tab_high}]
pin dp m6 [expr {0.5 - $x_edge}] [expr {$y_tank + ($tab_low + $tab_high) / 2.0}]
pin dn m6 [expr {$x_edge - 0.5}] [expr {$y_tank + ($tab_low + $tab_high) / 2.0}]

# buffer inputs from the capacitor plates, on topmetal1 over the tank
foreach s {-1 1} {
    set x_in [expr {$s * $x_buffer_in}]
    set y_in [expr {$y_buffer + $y_buffer_in + 0.3}]
    rect m6 [expr {$x_in - 0.95}] [expr {$y_tank + $tank_plate_top - 1.0}] [expr {$x_in + 0.95}] [expr {$y_in + 0.9}]
    stack $x_in $y_in 4 6
}

# outputs up to the north edge
foreach net {outp outn} s {-1 1} {
    set x_out [expr {$s * $x_buffer_out}]
    rect m4 [expr {$x_out - 1.0}] [expr {$y_buffer + $buffer_top - 1.0}] [expr {$x_out + 1.0}] $y_north
    pin $net m4 $x_out [expr {$y_north - 0.5}]
}

# vdd from the south stripe past the core and the tank to the buffer, with the tank's rail
set x_vdd 28.15
set stripe 8.0
set y_vdd_stripe [expr {$y_south + $stripe + 5.5}]
rect m4 [expr {$x_vdd - 1.25}] $y_vdd_stripe [expr {$x_vdd + 1.25}] [expr {$y_buffer + $y_buffer_vdd + 1.0}]
rect m4 [expr {$buffer_side - 1.0}] [expr {$y_buffer + $y_buffer_vdd - 1.0}] $x_vdd [expr {$y_buffer + $y_buffer_vdd + 1.0}]
lassign $tank_vdd rail_half rail_bottom
rect m4 $rail_half [expr {$y_tank + $rail_bottom}] $x_vdd [expr {$y_tank + $tank_top}]

# onto the core's vdd track through a row of cuts along the stretch that the core's own metal4 leaves free
lassign $x_core_vdd_free free_west free_east
rect m4 $free_west [expr {$y_core_vdd - 0.21}] $free_east [expr {$y_core_vdd + 0.21}]
rect via3 [expr {$free_west + 0.1}] [expr {$y_core_vdd - 0.1}] [expr {$free_east - 0.1}] [expr {$y_core_vdd + 0.1}]

# vbuf round the west side of the core to the buffer
set x_vbuf [expr {-$core_side - 1.4}]
hwire m4 $x_core_vbuf $x_vbuf $y_core_vbuf 0.6
vwire m4 $x_vbuf $y_core_vbuf [expr {$y_buffer + $y_buffer_vbuf}] 0.6
hwire m4 $x_vbuf -$buffer_side [expr {$y_buffer + $y_buffer_vbuf}] 0.6

# pwrdnb round the east side of the core and the tank to the buffer, above the buffer's vdd landing
set x_pwrdnb [expr {$core_east + 0.93}]
hwire m4 [expr {$core_east - 0.8}] $x_pwrdnb $y_core_pwrdnb 0.6
vwire m4 $x_pwrdnb $y_core_pwrdnb [expr {$y_buffer + $y_buffer_pwrdnb}] 0.6
hwire m4 $x_pwrdnb [expr {$buffer_side - 1.0}] [expr {$y_buffer + $y_buffer_pwrdnb}] 0.6

# bias and control pins down to the south edge
stack $x_core_iref $y_core_iref 3 4
vwire m4 $x_core_iref [expr {$y_south + 0.2}] $y_core_iref 0.4
pin iref m4 $x_core_iref [expr {$y_south + 0.5}]
foreach net {trim0 trim1 trim2 trim3 pwrdn} x [concat $x_trim $x_pwrdn] y [concat $y_trim $y_pwrdn] {
    vwire m2 $x [expr {$y_south + 0.1}] [expr {$y - 0.2}] 0.2
    pin $net m2 $x [expr {$y_south + 0.5}]
}

# pwrdn and lowgain up the east side, outside the core and east of pwrdnb, into the tank under its dn capacitor
# the inner riser turns lower, so the two never cross on one layer
set x_control [expr {$x_pwrdnb + 0.7}]
set y_control [list [expr {$core_bottom - 0.035}] [expr {$core_bottom - 0.585}]]
foreach net {pwrdn lowgain} x_pin [list $x_pwrdn $x_lowgain] y_south_turn $y_control x_riser [list $x_control [expr {$x_control + 0.55}]] \
        y_tank_pin [list $y_tank_pwrdn $y_tank_lowgain] {
    set y_north_turn [expr {$y_tank + $y_tank_pin}]
    via2 $x_pin [expr {$y_south_turn - 0.15}] [expr {$y_south_turn + 0.15}]
    hwire m3 $x_pin $x_riser $y_south_turn
    via3 $x_riser [expr {$y_south_turn - 0.15}] [expr {$y_south_turn + 0.15}]
    vwire m4 $x_riser $y_south_turn $y_north_turn
    via3 $x_riser [expr {$y_north_turn - 0.15}] [expr {$y_north_turn + 0.15}]
    hwire m3 [expr {$tank_side - 0.5}] $x_riser $y_north_turn
}
vwire m2 $x_lowgain [expr {$y_south + 0.1}] [lindex $y_control 1] 0.2
pin lowgain m2 $x_lowgain [expr {$y_south + 0.5}]

# vss, the tie rings joined across the gaps between the blocks
foreach x {-22.0 22.0} {
    rect m1 [expr {$x - 1.0}] [expr {$core_top - 0.6}] [expr {$x + 1.0}] [expr {$y_tank + 0.6}]
}
foreach x {-17.0 17.0} {
    rect m1 [expr {$x - 1.0}] [expr {$y_tank + $tank_top - 0.6}] [expr {$x + 1.0}] [expr {$y_buffer + $buffer_bottom + 0.6}]
}

# supply pins on topmetal2 for a power grid's straps, kept off the rf nodes
# a stripe of each across the south edge over the bias, and a column of each beside the tank and the buffer
set y_column 40.0
set x_column [expr {$x_vdd - 1.25}]
set y_column_cuts [expr {$y_north - 3.0}]

# vss stripe onto the core's south tie ring, either side of the iref wire
# the pads below topmetal1 end inside the ring, whose metal1 reaches y = -83.235
foreach {x1 x2} [list [expr {1.4 - $core_side}] [expr {$x_core_iref - 1.2}] [expr {$x_core_iref + 1.2}] [expr {$x_column - 1.0}]] {
    plate $x1 [expr {$y_south + 0.2}] $x2 -83.3 1 5
    plate $x1 [expr {$y_south + 0.2}] $x2 [expr {$y_south + $stripe - 0.2}] 5 7
}
pinbox vss m7 -$x_edge $y_south $x_edge [expr {$y_south + $stripe}]

# vdd stripe onto the vdd wire, clear of its cuts down to the core
plate $x_column $y_vdd_stripe [expr {$x_vdd + 1.25}] [expr {$y_core_vdd - 0.5}] 4 5
plate [expr {$x_vdd - 3.2}] $y_vdd_stripe [expr {$x_vdd + 3.2}] [expr {$y_vdd_stripe + $stripe}] 5 7
pinbox vdd m7 -$x_edge $y_vdd_stripe $x_edge [expr {$y_vdd_stripe + $stripe}]

# vdd column over the vdd wire east of the tank and the buffer
plate $x_column $y_column [expr {$x_vdd + 1.25}] [expr {$y_buffer + $y_buffer_vdd + 1.0}] 4 5
plate $x_column $y_column [expr {$x_column + $stripe}] $y_column_cuts 5 7
pinbox vdd m7 $x_column $y_column [expr {$x_column + $stripe}] $y_north

# vss column west of the tank and the buffer, down to metal1 level with the gap between them
set y_gap_low [expr {$y_tank + $tank_top}]
set y_gap_high [expr {$y_buffer + $buffer_bottom}]
set y_gap [expr {($y_gap_low + $y_gap_high) / 2.0}]
plate -$x_column [expr {$y_gap - $stripe / 2.0}] [expr {-$x_column - $stripe}] [expr {$y_gap + $stripe / 2.0}] 1 5
plate -$x_column $y_column [expr {-$x_column - $stripe}] $y_column_cuts 5 7
pinbox vss m7 -$x_column $y_column [expr {-$x_column - $stripe}] $y_north

# metal1 across the gap, joining the tank's north ring and the buffer's south ring to the column
# it stops short of the buffer inputs' topmetal1, which carries the drains over the gap
foreach {x1 x2} [list -$x_column [expr {-$x_buffer_in - 1.6}] [expr {1.6 - $x_buffer_in}] [expr {$x_buffer_in - 1.6}]] {
    rect m1 $x1 [expr {$y_gap_low - 0.13}] $x2 [expr {$y_gap_high + 0.13}]
}

# the core's probe nets labelled in the macro's own cell too, so a bench finds them in an extraction that lvs refused
foreach {net layer x y} {gp m2 -15.45 3.4 gn m2 15.45 -3.4 vb m4 15.15 3.7 pd m3 -32.57 -65.425} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pin $net $layer $x $y
}

write_gds skirl_macro {}
quit -noprompt
