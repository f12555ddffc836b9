# Logic bench against the planted ph1e decode slip

The planted fault decodes ph1e in states 0 to 6, the same as ph1. On a patched copy of the tree,
`signoff sim signoff/gonfalon_swing.toml logic` gave 109 failures (row logic_bench, at most 0):
45 in the Icarus bench on the RTL and 45 on the routed netlist (ph1e decoded wrong in state 6,
and ph1e not falling a clock ahead of ph1), and 18 in the model run (14 falls of ph1 and ph1_n
without an earlier fall of ph1e, and 4 conversions off twice their input by up to 0.157 % FS).
The reset test still gave no unknown output.

The flop check found one failure as well, which we did not plan for. With equal next-state
logic, synthesis merges the ph1e flop into the ph1 flop, so ph1e is a buffered copy of ph1 in the
routed netlist. The check reports it as two phases from one flop, which is right, since the two
phases can then never be told apart by timing.

In the model run the transfer error also moves, because the input switches now open with the
summing-node switches and their charge reaches the sample. Without the fault the same run gives a
worst error of 0.020 % FS over seven conversions, with a gap of 3.85 ns between phases at the
switch gates.
