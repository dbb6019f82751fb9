SKIRL voltage gain at 2.44 GHz
.include cells/skirl.spice
.include cells/skirl_macro.spice
.include benches/fixture.inc
.param tramp=10n
vemf emf 0 dc 0 ac 1
.include benches/trim.inc
.control
ac lin 9 2.40g 2.48g
let vport = v(inp)-v(inn)
let vsource = v(xdut.sp)-v(xdut.sn)
let vdrain = v(xdut.dp)-v(xdut.dn)
let vout = v(outp)-v(outn)
let gain = db(vout/vport)
let source_stepup = db(vsource/vport)
let gate_boost = mag((v(xdut.xmacro.gp)-v(xdut.xmacro.gn)-vsource)/vsource)
let drain_stepup = db(vdrain/vsource)
let buffer_gain = db(vout/vdrain)
meas ac gain_db find gain at=2.44e9
meas ac gain_low_db find gain at=2.40e9
meas ac gain_high_db find gain at=2.48e9
meas ac source_stepup_db find source_stepup at=2.44e9
meas ac gate_boost find gate_boost at=2.44e9
meas ac drain_stepup_db find drain_stepup at=2.44e9
meas ac buffer_db find buffer_gain at=2.44e9
.endc
.end
