SKIRL noise figure at 2.44 GHz
.include cells/skirl.spice
.include benches/fixture.inc
.param tramp=10n
vemf emf 0 dc 0 ac 1
* the noise analysis refuses klu
.option sparse
.include benches/trim.inc
.control
* source resistors at 290 K
* dtemp, not temp: an instance temp on a resistor gives it a wrong noise temperature in this ngspice
* the alter must come after the trim step, whose reset reloads the circuit
op
let source_dtemp = 16.85 - @rsourcep[temp]
alter rsourcep dtemp = $&source_dtemp
alter rsourcen dtemp = $&source_dtemp

* figures at the middle point, 2.44 GHz
noise v(outp,outn) vemf lin 3 2.43g 2.45g 1
setplot noise1
let source_temperature = @rsourcep[temp] + @rsourcep[dtemp]
let nf_db = 10*log10((2*inoise_spectrum[1])^2/(4*1.380649e-23*290*100))
print source_temperature nf_db

* output noise shares
let output_noise = onoise_spectrum[1]^2
let share_m1p = onoise_n.xdut.xcore.xm1p.nsg13_lv_nmos[1]^2/output_noise
let share_m1n = onoise_n.xdut.xcore.xm1n.nsg13_lv_nmos[1]^2/output_noise
let share_r1p = onoise_n.xdut.xcore.xr1p.nr1[1]^2/output_noise
let share_r1n = onoise_n.xdut.xcore.xr1n.nr1[1]^2/output_noise
let share_rgp = onoise_n.xdut.xcore.xrgp.nr1[1]^2/output_noise
let share_rgn = onoise_n.xdut.xcore.xrgn.nr1[1]^2/output_noise
let share_ccp = onoise_r.xdut.xcore.xccp.r1[1]^2/output_noise
let share_ccn = onoise_r.xdut.xcore.xccn.r1[1]^2/output_noise
let share_lap = onoise_r.xdut.xlap.r1[1]^2/output_noise
let share_lan = onoise_r.xdut.xlan.r1[1]^2/output_noise
let share_lp = onoise_r.xdut.xtank.xlp.r1[1]^2/output_noise
let share_ln = onoise_r.xdut.xtank.xln.r1[1]^2/output_noise
let share_rdp = onoise_n.xdut.xtank.xrdp.nr1[1]^2/output_noise
let share_rdn = onoise_n.xdut.xtank.xrdn.nr1[1]^2/output_noise
let share_ctp = onoise_r.xdut.xtank.xctp.r1[1]^2/output_noise
let share_ctn = onoise_r.xdut.xtank.xctn.r1[1]^2/output_noise
let share_rsp = onoise_n.xdut.xbuf.xrsp.nr1[1]^2/output_noise
let share_rsn = onoise_n.xdut.xbuf.xrsn.nr1[1]^2/output_noise
let share_mfp = onoise_n.xdut.xbuf.xmfp.nsg13_lv_nmos[1]^2/output_noise
let share_mfn = onoise_n.xdut.xbuf.xmfn.nsg13_lv_nmos[1]^2/output_noise
let share_msp = onoise_n.xdut.xbuf.xmsp.nsg13_lv_nmos[1]^2/output_noise
let share_msn = onoise_n.xdut.xbuf.xmsn.nsg13_lv_nmos[1]^2/output_noise
let share_loadp = onoise_n.xloadp.xgate.nsg13_lv_nmos[1]^2/output_noise
let share_loadn = onoise_n.xloadn.xgate.nsg13_lv_nmos[1]^2/output_noise
let share_rsourcep = onoise_rsourcep[1]^2/output_noise
let share_rsourcen = onoise_rsourcen[1]^2/output_noise
let share_listed = share_m1p + share_m1n + share_r1p + share_r1n + share_rgp + share_rgn + share_ccp + share_ccn
let share_listed = share_listed + share_lap + share_lan + share_lp + share_ln + share_rdp + share_rdn + share_ctp + share_ctn
let share_listed = share_listed + share_rsp + share_rsn + share_mfp + share_mfn + share_msp + share_msn + share_loadp + share_loadn
let share_listed = share_listed + share_rsourcep + share_rsourcen
print share_m1p share_m1n share_r1p share_r1n share_rgp share_rgn share_ccp share_ccn
print share_lap share_lan share_lp share_ln share_rdp share_rdn share_ctp share_ctn
print share_rsp share_rsn share_mfp share_mfn share_msp share_msn share_loadp share_loadn
print share_rsourcep share_rsourcen share_listed

* poly resistor noise, every kind must make some
let share_rsil = share_r1p + share_r1n + share_rdp + share_rdn
let share_rhigh = share_rgp + share_rgn
let share_rppd = share_rsp + share_rsn
let poly_noise = share_rsil gt 0 and share_rhigh gt 0 and share_rppd gt 0
print share_rsil share_rhigh share_rppd poly_noise
.endc
.end
