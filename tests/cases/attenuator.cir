passive differential attenuator as a 4-port
vinp inp 0 dc 0 ac 1 portnum 1 z0 50
vinn inn 0 dc 0 ac 1 portnum 2 z0 50
voutp outp 0 dc 0 ac 1 portnum 3 z0 50
voutn outn 0 dc 0 ac 1 portnum 4 z0 50

* series arms and a split shunt whose centre is a virtual ground to the differential mode
rseriesp inp outp 50
rseriesn inn outn 50
rshuntp outp centre 50
rshuntn centre outn 50

* common-mode load at the centre
rcentre centre 0 100
ccentre centre 0 1p

.control
set num_threads=1
sp lin 991 0.1g 10g
set filetype=binary
write sparam.raw
set filetype=ascii
write sparam_ascii.raw
write partial.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
