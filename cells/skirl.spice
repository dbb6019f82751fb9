* skirl top level
.subckt skirl inp inn outp outn iref trim3 trim2 trim1 trim0 pwrdn vdd vss

* series input coils, resonating the source-node capacitance
xlap inp sp skirl_coil l=1.5n q=10
xlan inn sn skirl_coil l=1.5n q=10

xcore sp sn dp dn iref trim3 trim2 trim1 trim0 pwrdn vbuf vdd vss skirl_core
xtank dp dn vdd vss skirl_tank
xbuf dp dn outp outn vbuf vdd vss skirl_buffer
.ends skirl
