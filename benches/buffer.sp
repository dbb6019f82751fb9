SKIRL buffer block at 2.44 GHz
.param tramp=10n
.param pair_current=0.72m

vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vfollowers vdd followers 0

* sink bias as in the core, fed like the reference pin of the gain fixture
iref vdd iref 20u
rrefpar vdd iref 1meg
crefpar vdd iref 1p
xm0 iref iref 0 0 sg13_lv_nmos w=10u l=1u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u
xmv0 dv iref 0 0 sg13_lv_nmos w=4u l=1u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xmv1 dv dv vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmv4 vbr dv vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmbr vbr vbr 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrbf vbr vbuf 0 rppd w=0.5u l=4u
xcbf vbuf 0 cap_cmim w=20u l=20u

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
