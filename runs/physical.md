# Physical figures of the drawn blocks

Made on 2026-12-24 at commit ef7cb42, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

From the report.json and the extracted netlist of the last whole run of each of signoff/skirl_core.toml, signoff/skirl_tank.toml, signoff/skirl_buffer.toml, signoff/skirl_macro.toml (build/signoff/NAME/), each checked against the files now by the hashes of its inputs (`make physical`). The LVS counts are those of the report's LVS item, after signoff merges parallel devices and series resistors and drops shorted dummies.

| block | verdict | DRC violations | LVS | devices | ports | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| skirl_core | PASS | 0 | match | 81 | 17 | 8483 | 475.7 |
| skirl_tank | PASS | 0 | match | 6 | 4 | 2230 | 24.3 |
| skirl_buffer | PASS | 0 | match | 26 | 7 | 1287 | 103.1 |
| skirl_macro | PASS | 0 | match | 113 | 14 | 17579 | 710.3 |

Extracted capacitance of each RF port's net in fF, the sum of every capacitor of the run's netlist (build/signoff/NAME/netlists/NAME.spice) on that net, to ground and to other nets alike:

| block | sp | sn | dp | dn | outp | outn |
|---|---|---|---|---|---|---|
| skirl_core | 35.93 | 34.95 | 13.48 | 13.50 | no port | no port |
| skirl_tank | no port | no port | 5.98 | 5.98 | no port | no port |
| skirl_buffer | no port | no port | 7.43 | 7.91 | 24.83 | 24.49 |
| skirl_macro | 72.22 | 67.10 | 39.52 | 36.77 | 24.93 | 24.59 |

Lead resistance from each coil pin to its node, from `python3 -m layout.leads build/skirl_macro.gds`:

| lead | resistance (ohm) |
|---|---|
| sp | 0.1878 |
| sn | 0.2709 |
| dp | 0.0832 |
| dn | 0.0832 |
