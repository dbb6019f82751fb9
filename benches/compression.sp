SKIRL compression and device voltages, one tone stepped from -30 to 0 dBm and held at each level
.include cells/skirl.spice
.include cells/skirl_macro.spice
.include benches/fixture.inc
.param tramp=5n

* the tone's emf a side for a power available from the 100 ohm differential port: -30 dBm from 150 ns, then four
* levels about the mode's 1 dB point and 0 dBm; the bias follows a strong tone with a time constant near 30 ns, so
* each level is held 100 ns and 0 dBm 150 ns before it is read
.param first=150n
.param small=40n
.param hold=100n
.param top=150n
.param step_db=2
.param lowest={lowgain > 0.5 ? -12 : -16}
.csparam lowest={lowest}
.csparam step_db={step_db}
.csparam first={first}
.csparam small={small}
.csparam hold={hold}
.csparam top={top}
.func amplitude(dbm) {sqrt(0.2*pow(10, dbm/10))}
.func start(k) {first + small + (k - 1)*hold}
* the ac source serves the trim step
vemf emf tone dc 0 ac 1
btone tone 0 v=pwl(time, 0, 0,
+ {first}, {amplitude(-30)}, {start(1)}, {amplitude(-30)},
+ {start(1)+10p}, {amplitude(lowest)}, {start(2)}, {amplitude(lowest)},
+ {start(2)+10p}, {amplitude(lowest+step_db)}, {start(3)}, {amplitude(lowest+step_db)},
+ {start(3)+10p}, {amplitude(lowest+2*step_db)}, {start(4)}, {amplitude(lowest+2*step_db)},
+ {start(4)+10p}, {amplitude(lowest+3*step_db)}, {start(5)}, {amplitude(lowest+3*step_db)},
+ {start(5)+10p}, {amplitude(0)}, {start(5)+top}, {amplitude(0)})*sin(2*pi*2.44e9*time)

.save v(inp) v(inn) v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.sp) v(xdut.sn) v(xdut.xmacro.gp) v(xdut.xmacro.gn)
.include benches/trim.inc
.control
* the tone starts at 150 ns, when the bias has settled
let stop_time = first + small + 4*hold + top
tran 5p $&stop_time 100n 5p

let tone_frequency = 2.44e9
let count = 6
let levels = vector(count)
let ends = vector(count)
let levels[0] = -30
let ends[0] = first + small
let index = 1
while index < 5
  let levels[$&index] = lowest + (index - 1)*step_db
  let ends[$&index] = first + small + index*hold
  let index = index + 1
end
let levels[5] = 0
let ends[5] = first + small + 4*hold + top
* whole cycles in each window, so that no leakage of the tone rides on the fit
let window = 25/tone_frequency

* coherent fits over each level's window, trapezoid weights between samples
let last = length(time) - 1
let before = last - 1
let step = time[1,$&last] - time[0,$&before]
let middle = (time[1,$&last] + time[0,$&before])/2
let rotor = cos(2*pi*tone_frequency*time) - j(sin(2*pi*tone_frequency*time))
let port_product = (v(inp)-v(inn))*rotor
let output_product = (v(outp)-v(outn))*rotor
let drain_product = (v(xdut.dp)-v(xdut.dn))*rotor
let swing_product = (v(xdut.xmacro.gp)-v(xdut.sp))*rotor
let port_pair = port_product[1,$&last] + port_product[0,$&before]
let output_pair = output_product[1,$&last] + output_product[0,$&before]
let drain_pair = drain_product[1,$&last] + drain_product[0,$&before]
let swing_pair = swing_product[1,$&last] + swing_product[0,$&before]

* device voltages of the pair, each side
let source_p = v(xdut.dp)-v(xdut.sp)
let source_n = v(xdut.dn)-v(xdut.sn)
let gate_p = v(xdut.dp)-v(xdut.xmacro.gp)
let gate_n = v(xdut.dn)-v(xdut.xmacro.gn)

let gain_db = vector(count)
let drain_gain_db = vector(count)
let gate_swing_v = vector(count)
let vds_peak_v = vector(count)
let vdg_peak_v = vector(count)
let out_peak_v = vector(count)
let drift_db = vector(count)
let index = 0
while index < count
  let stop = ends[$&index]
  let weight = step*((middle ge stop - window) & (middle le stop))
  let earlier = step*((middle ge stop - 2*window) & (middle lt stop - window))
  let inside = (time ge stop - window) & (time le stop)
  let port_phasor = mean(weight*port_pair)
  let gain_db[$&index] = db(mean(weight*output_pair)/port_phasor)
  let drift_db[$&index] = abs(gain_db[$&index] - db(mean(earlier*output_pair)/mean(earlier*port_pair)))
  let drain_gain_db[$&index] = db(mean(weight*drain_pair)/port_phasor)
  let gate_swing_v[$&index] = 2*mag(mean(weight*swing_pair)/mean(weight))
  let peak_p = vecmax(inside*source_p)
  let peak_n = vecmax(inside*source_n)
  let vds_peak_v[$&index] = peak_p
  if peak_n gt peak_p
    let vds_peak_v[$&index] = peak_n
  end
  let peak_p = vecmax(inside*gate_p)
  let peak_n = vecmax(inside*gate_n)
  let vdg_peak_v[$&index] = peak_p
  if peak_n gt peak_p
    let vdg_peak_v[$&index] = peak_n
  end

  * outputs' swing a side, each about its own mean over the window
  let centre_p = mean(weight*(v(outp)[1,$&last] + v(outp)[0,$&before]))/mean(weight)/2
  let centre_n = mean(weight*(v(outn)[1,$&last] + v(outn)[0,$&before]))/mean(weight)/2
  let out_p = inside*v(outp) + (1 - inside)*centre_p
  let out_n = inside*v(outn) + (1 - inside)*centre_n
  let peak_p = (vecmax(out_p) - vecmin(out_p))/2
  let peak_n = (vecmax(out_n) - vecmin(out_n))/2
  let out_peak_v[$&index] = peak_p
  if peak_n gt peak_p
    let out_peak_v[$&index] = peak_n
  end
  let level = levels[$&index]
  let gain = gain_db[$&index]
  let drains = drain_gain_db[$&index]
  let swing = gate_swing_v[$&index]
  let source_peak = vds_peak_v[$&index]
  let gate_peak = vdg_peak_v[$&index]
  let output_peak = out_peak_v[$&index]
  let drift = drift_db[$&index]
  echo "level $&level dBm: gain $&gain dB, drains $&drains dB, gate-source $&swing V, vds $&source_peak V, vdg $&gate_peak V, output $&output_peak V, drift $&drift dB"
  let index = index + 1
end

* input 1 dB point, interpolated in dB between the neighbouring held levels about the crossing; a crossing below the
* lowest held level or above the highest prints no figure, so the row that reads it fails
let small_db = gain_db[0]
let index = 2
let found = 0
while index < 5
  if found eq 0
    let below = index - 1
    if gain_db[$&index] le small_db - 1
      if gain_db[$&below] gt small_db - 1
        let drop_before = small_db - gain_db[$&below]
        let drop_after = small_db - gain_db[$&index]
        let p1db_dbm = levels[$&below] + (1 - drop_before)/(drop_after - drop_before)*(levels[$&index] - levels[$&below])
        let found = 1
      end
    end
  end
  let index = index + 1
end
echo "small_gain_db = $&small_db"
if found eq 1
  echo "p1db_dbm = $&p1db_dbm"
else
  echo "compression: the 1 dB point lies outside the held levels, so no p1db_dbm is printed"
end
let settle_drift_db = vecmax(drift_db)
echo "settle_drift_db = $&settle_drift_db"

let top = count - 1
let vds_0dbm_v = vds_peak_v[$&top]
let vdg_0dbm_v = vdg_peak_v[$&top]
let stress_0dbm_v = vds_0dbm_v
if vdg_0dbm_v gt vds_0dbm_v
  let stress_0dbm_v = vdg_0dbm_v
end
let out_0dbm_v = out_peak_v[$&top]
let gain_0dbm_db = gain_db[$&top]
echo "vds_0dbm_v = $&vds_0dbm_v"
echo "vdg_0dbm_v = $&vdg_0dbm_v"
echo "stress_0dbm_v = $&stress_0dbm_v"
echo "out_0dbm_v = $&out_0dbm_v"
echo "gain_0dbm_db = $&gain_0dbm_db"

* the output's largest swing a side in any window while 0 dBm is held, before the bias has followed the step too
let stop = ends[4] + window
let out_0dbm_largest_v = 0
while stop le ends[5]
  let inside = (time ge stop - window) & (time le stop)
  let centre_p = mean(inside*v(outp))/mean(inside)
  let centre_n = mean(inside*v(outn))/mean(inside)
  let out_p = inside*v(outp) + (1 - inside)*centre_p
  let out_n = inside*v(outn) + (1 - inside)*centre_n
  let peak_p = (vecmax(out_p) - vecmin(out_p))/2
  let peak_n = (vecmax(out_n) - vecmin(out_n))/2
  if peak_p gt out_0dbm_largest_v
    let out_0dbm_largest_v = peak_p
  end
  if peak_n gt out_0dbm_largest_v
    let out_0dbm_largest_v = peak_n
  end
  let stop = stop + window
end
echo "out_0dbm_largest_v = $&out_0dbm_largest_v"
.endc
.end
