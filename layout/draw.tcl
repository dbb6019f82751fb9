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
proc mos {kind w l nf side {viagate 100} {viasrc 100} {viadrn 100}} {
    global lift
    set up [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sg13g2::$kind w $w l $l nf $nf guard 0 topc $up botc [expr {!$up}] \
        viagate $viagate viasrc $viasrc viadrn $viadrn]
    set lift($cell) [expr {$up ? 0.095 : -0.095}]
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

# vias from metal lo up to metal hi, with a topmetal1 pad of at least 1.64 um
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

# metals lo to hi over one box, joined by arrays of cuts set in from its edges
proc plate {x1 y1 x2 y2 lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} {
        rect m$k $x1 $y1 $x2 $y2
    }
    for {set k $lo} {$k < $hi} {incr k} {
        set inset [expr {$k == 5 ? 0.45 : ($k == 6 ? 0.55 : 0.15)}]
        rect via$k [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# a label over a whole box, so that the lef's port covers the box and not only the tile under a point
proc pinbox {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc via2 {x y1 y2} {rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2}

proc via3 {x y1 y2} {rect via3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2}

proc tie {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect ptapc [expr {min($x1, $x2) + 0.15}] [expr {min($y1, $y2) + 0.15}] [expr {max($x1, $x2) - 0.15}] [expr {max($y1, $y2) - 0.15}]
}

# a layer over the psd of a generated rhigh or rppd
proc implant {layer x y w l} {
    list $layer [expr {$x - $w / 2.0 - 0.18}] [expr {$y - $l / 2.0 - 0.61}] [expr {$x + $w / 2.0 + 0.18}] [expr {$y + $l / 2.0 + 0.61}]
}

# gate contact pad half width of the kit's mos generator
proc padhalf {l} {expr {$l >= 0.42 ? ($l - 0.22) / 2.0 : 0.1}}

# magic writes rhigh and rppd without extblock (111/0) and rhigh without nsd (7/0)
# so the gds is written here and each mark, a list of layer and box, is added with klayout
proc write_gds {cell marks} {
    gds write $cell.gds
    if {![llength $marks]} return
    exec python3 -c {
import sys
import klayout.db as db
path, name = sys.argv[1:3]
layout = db.Layout()
layout.read(path)
top = layout.cell(name)
for mark in sys.argv[3:]:
    layer, *box = mark.split()
    top.shapes(layout.layer(int(layer), 0)).insert(db.DBox(*map(float, box)))
layout.write(path)
} $cell.gds $cell {*}$marks
}
