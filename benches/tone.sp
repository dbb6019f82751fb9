SKIRL single tone at 2.44 GHz from power-up
.include cells/skirl.spice
.include cells/skirl_macro.spice
.include benches/fixture.inc
.param tramp=5n

* tone power available from the 100 ohm differential port
.param tone_dbm=-40
.param tone_amplitude={sqrt(0.2*pow(10, tone_dbm/10))}
vemf emf 0 dc 0 ac 1 sin(0 {tone_amplitude} 2.44g)

.save v(inp) v(inn) v(outp) v(outn) v(vdd) v(vsup) i(vsupply) v(refsup) i(vrefsupply)
.include benches/trim.inc
.control
* the bias needs about 150 ns after the ramp, so every figure but the early one uses 150 to 250 ns
tran 5p 250n 0 5p

* coherent fit over 244 periods, trapezoid weights between samples
let last = length(time) - 1
let before = last - 1
let step = time[1,$&last] - time[0,$&before]
let middle = (time[1,$&last] + time[0,$&before])/2
let weight = step*((middle ge 150n) & (middle le 250n))
let rotor = cos(2*pi*2.44e9*time) - j(sin(2*pi*2.44e9*time))
let port_product = (v(inp)-v(inn))*rotor
let output_product = (v(outp)-v(outn))*rotor
let port_phasor = mean(weight*(port_product[1,$&last] + port_product[0,$&before]))/mean(weight)
let output_phasor = mean(weight*(output_product[1,$&last] + output_product[0,$&before]))/mean(weight)
let gain_db = db(output_phasor/port_phasor)
echo "gain_db = $&gain_db"

* supply power, the reference current included
let supply_mw = -1000*(v(vsup)*i(vsupply) + v(refsup)*i(vrefsupply))
meas tran power_mw avg supply_mw from=150n to=250n

* output levels
let common = (v(outp)+v(outn))/2
let common_mv = 1000*common
meas tran output_dc avg common from=150n to=250n
meas tran cm_out_early_mv pp common_mv from=6n to=11n
meas tran cm_out_mv pp common_mv from=245n to=250n
meas tran vdd_final find v(vdd) at=250n
.endc
.end
