* source-follower pair into the mixer's gate capacitance, each sink driven from the opposite drain
.subckt skirl_buffer dp dn outp outn vbuf vdd vss

* gate stoppers against a common-mode resonance of the drains, about 30 ohm
* kept small, because their noise reaches the output almost unattenuated
xrsp dp gp vss rppd w=4u l=0.27u
xrsn dn gn vss rppd w=4u l=0.27u

* followers, 0.45 mA each
xmfp vdd gp outp vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=85.76u ps=96.36u
xmfn vdd gn outn vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=85.76u ps=96.36u

* sinks at the buffer reference diode's current density, mirrored from vbuf in the core
* each gate also follows the opposite drain through about 25 fF, so the sink pulls harder on the falling half
* and the buffer keeps the gain of the 0.94 mA plain follower at half its current
* a larger coupling adds gain that only heavier damping, and so more noise, could take back
xmsp outp sgp vss vss sg13_lv_nmos w=19u l=0.5u ng=4 ad=3.61p as=4.75p pd=20.5u ps=30.5u
xmsn outn sgn vss vss sg13_lv_nmos w=19u l=0.5u ng=4 ad=3.61p as=4.75p pd=20.5u ps=30.5u
xcsp dn sgp cap_cmim w=4u l=4u
xcsn dp sgn cap_cmim w=4u l=4u

* sink gate feeds of about 80 kohm, corner near 14 MHz
xrbp vbuf sgp vss rhigh w=0.5u l=30u
xrbn vbuf sgn vss rhigh w=0.5u l=30u
.ends skirl_buffer
