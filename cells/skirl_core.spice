* capacitor cross-coupled common-gate pair with its replica bias and trim dac
.subckt skirl_core sp sn dp dn iref trim3 trim2 trim1 trim0 vbuf vdd vss

* input pair
* gm near 7.5 mS at 0.7 mA, short l keeps cgd small against cgs
xm1p dp gp sp vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xm1n dn gn sn vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u

* source resistors, 220 ohm sets v_s near 0.15 V
* two rsil units in parallel each, the unit of the replica resistor
xr1p1 sp vss vss rsil w=0.5u l=31u
xr1p2 sp vss vss rsil w=0.5u l=31u
xr1n1 sn vss vss rsil w=0.5u l=31u
xr1n2 sn vss vss rsil w=0.5u l=31u

* cross-coupling, each gate to the opposite source, about ten times cgs
xccp gp sn cap_cmim w=20u l=20u
xccn gn sp cap_cmim w=20u l=20u

* gate feeds from the replica, 24 kohm each
xrgp vb gp vss rhigh w=0.5u l=8u
xrgn vb gn vss rhigh w=0.5u l=8u

* reference diode, its gate also biases the buffer sinks
* the reference and the dac mirrors are 0.5 um units in one common-centroid group
xm0_1 iref iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm0_2 iref iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm0_3 iref iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm0_4 iref iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm0_5 iref iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm0_6 iref iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm0_7 iref iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm0_8 iref iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* dac base leg, five units, so the dac current at code 15 is four times that at code 0
* its switch is always on, to match the drop of the binary legs
xmb0_1 db0 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmb0_2 db0 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmb0_3 db0 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmb0_4 db0 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmb0_5 db0 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsb0 pd vdd db0 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* dac binary legs, a mirror and its series switch each
xmu0_1 du0 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsu0 pd trim0 du0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu1_1 du1 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu1_2 du1 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsu1 pd trim1 du1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu2_1 du2 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu2_2 du2 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu2_3 du2 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu2_4 du2 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsu2 pd trim2 du2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu3_1 du3 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu3_2 du3 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu3_3 du3 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu3_4 du3 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu3_5 du3 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu3_6 du3 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu3_7 du3 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmu3_8 du3 iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsu3 pd trim3 du3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pmos mirror, 2 into the replica
* wide devices keep the output's v_dssat low, since vb comes near vdd at slow_hot
xmp0 pd pd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xmp1 vb pd vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u

* replica of one pair device at a tenth of its width over ten times r1
xmr vb vb sr vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* five rsil units in series
xrr1 sr rr1 vss rsil w=0.5u l=31u
xrr2 rr1 rr2 vss rsil w=0.5u l=31u
xrr3 rr2 rr3 vss rsil w=0.5u l=31u
xrr4 rr3 rr4 vss rsil w=0.5u l=31u
xrr5 rr4 vss vss rsil w=0.5u l=31u

* buffer sink gate, filtered from the reference node through 2.2 kohm
xrbf iref vbuf vss rppd w=0.5u l=4u
xcbf vbuf vss cap_cmim w=20u l=20u

* vb decoupling
xcvb vb vss cap_cmim w=20u l=20u
.ends skirl_core
