* production trim step, run first by every deck placed in the gain fixture
* the code is chosen at the tester's 27 C and 1.20 V, then held at the corner's own supply and temperature
.control
set vdd_corner = $&const.vdd_corner
alterparam vdd = 1.2
alterparam code = 8
reset
option temp = 27
ac lin 1 2.44g 2.44g
let trim_g8 = db(mag((v(outp)-v(outn))/(v(inp)-v(inn))))

* gain offsets from code 8, written by python3 -m skirl.sweep --table from the typical sweep
* each value is bracketed, because compose reads a space before a minus as a subtraction
compose trim_offset values (-1.714) (-1.440) (-1.189) (-0.955) (-0.738) (-0.534) (-0.345) (-0.167) (0.000) (0.158) (0.305) (0.445) (0.577) (0.702) (0.820) (0.932)
let trim_target = 14.2

* nearest predicted gain, lowest code on a tie
let trim_code = 0
let trim_index = 1
while trim_index < 16
  if abs(trim_g8 + trim_offset[trim_index] - trim_target) < abs(trim_g8 + trim_offset[trim_code] - trim_target)
    let trim_code = trim_index
  end
  let trim_index = trim_index + 1
end

echo "trim_code = $&trim_code"
echo "gain_code8_db = $&trim_g8"
set trim_code = $&trim_code
alterparam code = $trim_code
alterparam vdd = $vdd_corner
reset
.endc
