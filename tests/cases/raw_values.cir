raw file values
vsupply input 0 dc 1 sin(0 1 1g) ac 1
rseries input output 1k
cshunt output 0 1p

.control
set num_threads=1
set appendwrite
tran 10p 2n
ac dec 5 1meg 1g
op

* exact values in a plot of their own
setplot new
compose ramp start=0 stop=1 step=0.25
let wave = ramp * 3 - 0.5
let phasor = ramp + j(wave)

set filetype=binary
write exact_binary.raw ramp wave
write exact_binary.raw ramp phasor
set filetype=ascii
write exact_ascii.raw ramp wave
write exact_ascii.raw ramp phasor

* one real, one complex and one single-point plot in each file
set filetype=binary
setplot tran1
write analysis_binary.raw time v(output) v(input)
setplot ac1
write analysis_binary.raw frequency v(output)
setplot op1
write analysis_binary.raw v(output)
set filetype=ascii
setplot tran1
write analysis_ascii.raw time v(output) v(input)
setplot ac1
write analysis_ascii.raw frequency v(output)
setplot op1
write analysis_ascii.raw v(output)
.endc
.end
