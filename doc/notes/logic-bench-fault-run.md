# Logic bench against the planted ph1e decode slip

The planted fault decodes ph1e in states 0 to 6, the same as ph1. On a copy of the tree with the
fault patch applied, `signoff sim signoff/gonfalon_swing.toml logic --out build/logic_ph1e -j 1`
gave 105 failures (row logic_bench, at most 0):

| Check | Failures |
| --- | --- |
| Icarus bench on the RTL | 45 |
| Icarus bench on the routed netlist | 45 |
| flop check of the routed netlist | 1 |
| model run, ph1 or ph1_n falling with no earlier fall of ph1e or ph1e_n | 14 |
| model run, conversions off their transfer limit | 0 |

The Icarus benches see ph1e decoded wrong in state 6 and not falling a clock ahead of ph1. The
reset test still gave no unknown output.

The flop check failure was not planned for. With equal next-state logic, synthesis merges the
ph1e flop into the ph1 flop, so ph1e is a buffered copy of ph1 in the routed netlist. The check
reports it as two phases from one flop, which is right, since the two phases can then never be
told apart by timing.

In the model run the transfer error moves as well, because the input switches now open with the
summing-node switches and their charge reaches the sample. The worst error over the seven
conversions was 0.019 % FS, against 0.0006 % FS from the same bench on the unpatched tree
(`--out build/logic_check`), with a gap of 3.85 ns between phases at the switch gates in both
runs. That stays well inside the 0.1 % FS transfer limit, so the model run catches this fault by
its phase order alone.
