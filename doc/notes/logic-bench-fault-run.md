# Logic bench against the planted ph1e decode slip

The planted fault decodes ph1e in states 0 to 6, the same as ph1. Once gs_phases took pd and the
servo hold, the patch no longer applied to the RTL, so it was made again against the new source
with the same one-line change. On a copy of the tree at b288cdd with the patch applied,
`signoff sim signoff/gonfalon_swing.toml logic --out build/logic_ph1e` gave 4361 failures (row
logic_bench, at most 0):

| Check | Failures |
| --- | --- |
| Icarus bench on the RTL | 45 |
| Icarus bench on the routed netlist | 45 |
| power-down bench on the RTL | 2126 |
| power-down bench on the routed netlist | 2126 |
| flop check of the routed netlist | 1 |
| model run, ph1 or ph1_n falling with no earlier fall of ph1e or ph1e_n | 14 |
| model run, conversions off their transfer limit | 4 |

The Icarus benches see ph1e decoded wrong in state 6 and not falling a clock ahead of ph1. The
power-down bench compares every output with its reference model at every clock, so it counts
the wrong ph1e in each of its many conversions. The reset test still gave no unknown output.

The flop check failure was not planned for. With equal next-state logic, synthesis merges the
ph1e flop into the ph1 flop, so ph1e is a buffered copy of ph1 in the routed netlist. The check
reports it as two phases from one flop, which is right, since the two phases can then never be
told apart by timing.

In the model run the transfer error moves as well, because the input switches now open with the
summing-node switches and their charge reaches the sample. The worst error over the seven
conversions was 0.171 % FS, over the 0.1 % FS transfer limit in four conversions, against
0.0115 % FS from the same bench on the unpatched tree at b288cdd (`--out build/dev/logic`), so
the model run now catches this fault by its transfer error too, and not only by its phase order.
The same runs before pd landed gave 0.019 % and 0.0006 % FS. Once the power-down circuits and
the model's power-down were merged, the unpatched tree gave 0.00058 % FS again (signoff sim, logic
bench, at 8aaa036), so the twentyfold rise at b288cdd did not last. Its cause was not looked into.
