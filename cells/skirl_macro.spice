* the drawn macro, core, tank capacitors and damping, and buffer, with pins for the four coils
.subckt skirl_macro sp sn dp dn outp outn iref trim3 trim2 trim1 trim0 pwrdn vdd vss
xcore sp sn dp dn iref trim3 trim2 trim1 trim0 pwrdn vbuf gp gn vb pd vdd vss skirl_core
xtank dp dn vdd vss skirl_tank
xbuf dp dn outp outn vbuf vdd vss skirl_buffer
.ends skirl_macro
