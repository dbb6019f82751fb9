* parallel drain tank, coils to vdd and a capacitor from each drain to vss
.subckt skirl_tank dp dn vdd vss

* 7 nH at q of 10 gives about 1.07 kohm in parallel
xlp vdd dp skirl_coil l=7n q=10
xln vdd dn skirl_coil l=7n q=10

* rsil damping, 1 kohm, loads the tank to about 520 ohm
* its positive tc raises the load at hot, against the fall of gm
xrdp vdd dp vss rsil w=1u l=142u
xrdn vdd dn vss rsil w=1u l=142u

* drain capacitance to vss on each side, so the common mode resonates near 2.44 GHz too
xctp dp vss cap_cmim w=18.6u l=18.6u
xctn dn vss cap_cmim w=18.6u l=18.6u

* wire load estimates, the leads to the coils outside the core
cwlp dp vss 10f
cwln dn vss 10f
.ends skirl_tank
