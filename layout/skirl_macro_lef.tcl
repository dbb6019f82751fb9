gds readonly true
gds read skirl_macro.gds
load skirl_macro
select top cell

# ports for the macro's pins only, not for the core's probe labels
# direction and use as the pin table of the README gives them
foreach {name class use} {
    sp inout analog
    sn inout analog
    dp inout analog
    dn inout analog
    outp output analog
    outn output analog
    iref input analog
    trim3 input signal
    trim2 input signal
    trim1 input signal
    trim0 input signal
    pwrdn input signal
    lowgain input signal
} {
    findlabel $name
    port make
    port class $class
    port use $use
}

# each supply has a labelled box for each of its ports, which findlabel would take one at a time
# so each port is made at its label's centre, where no other label lies
set centres [exec python3 -c {
import klayout.db as db
layout = db.Layout()
layout.read("skirl_macro.gds")
cell = layout.cell("skirl_macro")
for shape in cell.shapes(layout.layer(134, 25)).each():
    if shape.is_text() and shape.text.string in ("vdd", "vss"):
        print(shape.text.string, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
}]
foreach {name x y} $centres {
    box values ${x}um ${y}um ${x}um ${y}um
    port make
    port class inout
    port use [expr {$name eq "vdd" ? "power" : "ground"}]
}
lef write skirl_macro.lef -hide
quit -noprompt
