* source-follower pair into the mixer's gate capacitance
.subckt skirl_buffer dp dn outp outn vbuf vdd vss

* gate stoppers against a common-mode resonance of the drains, about 90 ohm
* kept small, because their noise reaches the output almost unattenuated
xrsp dp gp vss rppd w=2u l=0.4u
xrsn dn gn vss rppd w=2u l=0.4u

* followers, gm near 9 mS at 0.65 mA
xmfp vdd gp outp vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xmfn vdd gn outn vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u

* sinks mirrored from the 20 uA reference diode, 0.65 mA each with their drains near 0.6 V
xmsp outp vbuf vss vss sg13_lv_nmos w=100u l=1u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
xmsn outn vbuf vss vss sg13_lv_nmos w=100u l=1u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u

* wire load estimates
cwop outp vss 10f
cwon outn vss 10f
.ends skirl_buffer
