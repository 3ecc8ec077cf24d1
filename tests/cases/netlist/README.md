# Cut extracted netlists

Each file here is the start of tests/fixtures/extracted/sky130_fd_sc_hd__clkbuf_4.spice, the
clkbuf_4 netlist as `signoff extract` writes it, cut off the way a full disk or an interrupted
copy would leave it. The tests in src/cell/netlist.rs check that each is still the fixture's first
lines, and that both the netlist reader and the stamp check refuse it with a message naming the
file.

| file | lines kept | what is left |
|---|---|---|
| clkbuf_4_first_8_lines.spice | 8 | the `.subckt` line and 6 of the 10 transistors, no capacitor, no `.ends` |
| clkbuf_4_first_20_lines.spice | 20 | all 10 transistors and 8 of the 21 capacitors, no `.ends` |

Issue 7 reports what they did before the reader looked for `.ends`. The 8-line cut was
characterised and written with exit 0, with cell_rise from 0.0579 to 3.869 ns in the first row
(the whole netlist gives 0.0873 to 1.052 ns). The 20-line cut gave cell_rise(0,0) of 0.0737 ns
against 0.0873 ns.
