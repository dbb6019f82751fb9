* mixer gate load, about 150 fF at the output level
.subckt skirl_mixer_gate gate
xgate 0 gate 0 0 sg13_lv_nmos w=12.5u l=1u ng=1 ad=4.25p as=4.25p pd=25.68u ps=25.68u
.ends skirl_mixer_gate
