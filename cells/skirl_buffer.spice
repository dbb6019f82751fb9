* source-follower pair into the mixer's gate capacitance
.subckt skirl_buffer dp dn outp outn vbuf vdd vss

* gate stoppers against a common-mode resonance of the drains, about 45 ohm
* kept small, because their noise reaches the output almost unattenuated
xrsp dp gp vss rppd w=4u l=0.4u
xrsn dn gn vss rppd w=4u l=0.4u

* followers, gm near 11 mS at 0.94 mA after body effect
xmfp vdd gp outp vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=85.76u ps=96.36u
xmfn vdd gn outn vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=85.76u ps=96.36u

* sinks at a high overdrive, gm near 0.6 of the followers', to keep their noise down
* mirrored from the buffer reference diode in the core, 0.94 mA each with their drains near 0.6 V
xmsp outp vbuf vss vss sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xmsn outn vbuf vss vss sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p as=8.8p pd=43.8u ps=52.4u

* wire load estimates
cwop outp vss 10f
cwon outn vss 10f
.ends skirl_buffer
