* source-follower pair into the mixer's gate capacitance
.subckt skirl_buffer dp dn outp outn vbuf vdd vss

* gate stoppers against a common-mode resonance of the drains
xrsp dp gp vss rppd w=1u l=0.7u
xrsn dn gn vss rppd w=1u l=0.7u

* followers, gm near 12 mS at 0.65 mA
xmfp vdd gp outp vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.92p pd=64.56u ps=76.4u
xmfn vdd gn outn vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.92p pd=64.56u ps=76.4u

* sinks mirrored from the 20 uA reference diode, long l keeps their gm low
xmsp outp vbuf vss vss sg13_lv_nmos w=130u l=1u ng=26 ad=24.7p as=26.4p pd=140.9u ps=144.6u
xmsn outn vbuf vss vss sg13_lv_nmos w=130u l=1u ng=26 ad=24.7p as=26.4p pd=140.9u ps=144.6u

* wire load estimates
cwop outp vss 10f
cwon outn vss 10f
.ends skirl_buffer
