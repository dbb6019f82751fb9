SKIRL buffer block at 2.44 GHz
.param tramp=10n
.param pair_current=0.72m

vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vfollowers vdd followers 0

* sink bias from the core itself, its drains held at the supply, its reference fed as in the gain fixture
.include benches/code.inc
vrefsupply refsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
iref refsup iref 20u
rrefpar refsup iref 1meg
crefpar refsup iref 1p
vcore vdd coredrain 0
xcore coresp coresn coredrain coredrain iref trim3 trim2 trim1 trim0 0 vbuf vdd 0 skirl_core
vtrim3 trim3 0 dc {vdd*bit3} pwl(0 0 {tramp} {vdd*bit3})
vtrim2 trim2 0 dc {vdd*bit2} pwl(0 0 {tramp} {vdd*bit2})
vtrim1 trim1 0 dc {vdd*bit1} pwl(0 0 {tramp} {vdd*bit1})
vtrim0 trim0 0 dc {vdd*bit0} pwl(0 0 {tramp} {vdd*bit0})

* drains on the tank, carrying about the trimmed pair current of the macro at typ
* noiseless current sources stand in for the pair and also make the differential drive
xtank dp dn vdd 0 skirl_tank
ipairp dp 0 dc {pair_current} ac 1m
ipairn dn 0 dc {pair_current} ac 1m 180

xbuf dp dn outp outn vbuf followers 0 skirl_buffer

* mixer gate loads, as in the gain fixture
.include benches/load.inc
xloadp outp skirl_mixer_gate
xloadn outn skirl_mixer_gate

* the noise analysis refuses klu
.option sparse

.control
* bias from a power-up transient
* the sink gates settle slowly behind the reference diode and its filter, so the average is taken late
tran 50p 400n
let follower_ma = 500*i(vfollowers)
let output_level = (v(outp)+v(outn))/2
meas tran follower_current_ma avg follower_ma from=350n to=400n
meas tran output_dc avg output_level from=350n to=400n
meas tran input_dc avg v(dp) from=350n to=400n

ac lin 3 2.43g 2.45g
let buffer_gain = db((v(outp)-v(outn))/(v(dp)-v(dn)))
meas ac buffer_gain_db find buffer_gain at=2.44e9

* output noise of the buffer devices alone, without the tank's own noise
noise v(outp,outn) ipairp lin 3 2.43g 2.45g 1
setplot noise1
let follower_noise = onoise_n.xbuf.xmfp.nsg13_lv_nmos[1]^2 + onoise_n.xbuf.xmfn.nsg13_lv_nmos[1]^2
let sink_noise = onoise_n.xbuf.xmsp.nsg13_lv_nmos[1]^2 + onoise_n.xbuf.xmsn.nsg13_lv_nmos[1]^2
let stopper_noise = onoise_n.xbuf.xrsp.nr1[1]^2 + onoise_n.xbuf.xrsn.nr1[1]^2
let buffer_out_noise_nv = 1e9*sqrt(follower_noise + sink_noise + stopper_noise)
print buffer_out_noise_nv
.endc
.end
