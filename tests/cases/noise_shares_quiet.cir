noise shares of resistors in parallel, the rhigh stand-in silent
* stand-ins carry the kit's resistor names, so the grouping reads them as poly resistors
.subckt rsil a b sub r=1k
r1 a b {r}
.ends rsil
.subckt rppd a b sub r=1k
r1 a b {r}
.ends rppd
.subckt rhigh a b sub r=1k
r1 a b {r} noisy=0
.ends rhigh

.subckt skirl_core sp gp vss
x1 sp vss vss rsil r=50
x2 gp vss vss rhigh r=200
.ends skirl_core
.subckt skirl_tank dp vss
xrd dp vss vss rppd r=100
.ends skirl_tank
.subckt skirl out vss
xcore out out vss skirl_core
xtank out vss skirl_tank
.ends skirl

* output node loaded by 50, 50, 100 and 200 ohm: shares of 4/11, 4/11, 2/11 and 1/11
vemf emf 0 dc 0 ac 1
rsourcep emf out 50
xdut out 0 skirl

.control
set num_threads=1
set filetype=binary
noise v(out) vemf lin 3 2.43g 2.45g 1
setplot noise1
write noise.raw
.endc
.end
