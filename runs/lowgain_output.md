# Low-gain output at 0 dBm

Written from runs made on 2026-12-24 between commits f79fbe7 and 28ff605, with ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 and signoff 1.6c and the kit ihp-sg13g2 whose model and rule files hash to 04ef5895236b. Each figure comes from `signoff sim signoff/skirl.toml compression --corner C --at lowgain=1` (benches/compression.sp), and the gain from the gain bench with the same setting.

The project row lowgain_output holds the output swing a side at 0 dBm in the low-gain mode at 0.25 V peak, half the peak-to-peak excursion about the window's own mean, harmonics included. The swing is largest at slow_cold, where the pair's gm/Id is highest, and the mode's gain is lowest at fast_cold, where the row lowgain_gain holds it at 0 dB or more. The shunt scales the gain at every corner alike, so the two bounds leave a window only as wide as the mode's spread of gain from fast_cold to slow_cold, minus the compression that separates the small-signal gain from the output at 0 dBm.

| attempt | shunt | netlist | slow_cold small-signal gain | slow_cold output at 0 dBm | fast_cold gain | why it fell short |
|---|---|---|---|---|---|---|
| 1 | rppd 3.6 x 0.92 um a side, switch 2 x 12 um | schematic | 3.10 dB | 0.287 V | 2.56 dB | rppd hardly moves with temperature, so the gain was highest in the cold, and lowering it there would have taken the NF at slow_hot (11.60 dB) over 12 dB |
| 2 | rsil 1 x 10 um a side, Ct 17.0 um, kept | drawn macro extracted | 2.76 dB | 0.262 V | 0.60 dB | rsil's +3100 ppm/K moved 0.8 dB of gain from the cold to the hot corner, which was not enough |
| 3 | rsil 1 x 9 um a side | drawn macro extracted | 2.42 dB | 0.255 V | 0.16 dB | the output is still over 0.25 V while the fast_cold gain is 0.16 dB from its floor, so no shorter shunt can meet both |

Attempt 2 is kept, because it leaves the fast_cold gain 0.60 dB inside its floor for the mismatch draws and the NF at slow_hot (10.81 dB) further inside 12 dB. The mode's gain spread over the corners (0.6 to 3.5 dB) comes from the pair's gm/Id and the kit's resistor and switch corners. A narrower spread needs a shunt with a larger share of resistance against the switch's, since the switch's on-resistance follows the process corner, which means a wider switch and a larger off capacitance on the drains in the normal mode, or a step in the gate boost as the plan names for the compression stretch. Neither was tried. In the whole run that the README records (commit 28b977a, attempt 2) the row reads 0.238 V at typ, 0.253 V at slow_hot, 0.262 V at slow_cold and 0.209 V at fast_cold, so slow_hot misses too, by 3 mV. The row stays in the pending list with its best figure.

## Settled and stepped readings

The compression deck now holds each level until the bias has followed it (100 ns, 0 dBm 150 ns) and reads the settled swing, so the row lowgain_output was split. In the whole run of `signoff/skirl.toml` at commit 48185c4 (attempt 2's circuit, extracted macro) the settled swing at 0 dBm (row lowgain_output) is 0.221 V at typ, 0.234 V at slow_hot, 0.238 V at slow_cold and 0.199 V at fast_cold, met, since the bias that a strong tone moves lowers the mode's gain over about 75 ns. In the first 25-cycle windows after the tone steps from -6 to 0 dBm, before the bias has followed, the swing is 0.284, 0.297, 0.315 and 0.260 V (row lowgain_output_step), missed at every corner. A signal that arrives at 0 dBm from a weaker level swings the output over 0.25 V for some tens of nanoseconds. The row lowgain_output_step stays in the pending list with these figures.

