* skirl_core, extracted by Magic
.subckt skirl_core sp sn dp dn iref vdd vss
X0 dp gp sp vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.2u
X1 dn gn sn vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.2u
Cw0 sp vss 10f
Cw1 sp dp 2.5e-15
Cw2 sn vss 1.1e-14
Cw3 sn dn 2.5e-15
Cw4 dp vss 4e-15
Cw5 dn vss 0.004p
Cw6 dp dn 1e-15
Cw7 iref vss 3e-15
.ends
