# Flow slack of a design with no clock

We put the clock of the constraints on a port that gs_phases does not have (`get_ports clock`
instead of `get_ports clk`) in a copy of the tree and ran the flow bench with
`signoff sim signoff/gonfalon_swing.toml flow --out build/flow_clock -j 1`. The flow went through
to the end. OpenSTA still creates the clock, with no source, and clock tree synthesis only warned
(CTS-0083, no clock nets found). No register had a clock, so STA found no constrained path and
gave its default slack of 1e39 ns at both corners. The bench read that as a worst setup and hold
slack of 1e+39 ns, and both rows were met with exit status 0.

A second hazard was in the printing. The slack report had four decimals, so a slack of -0.00004 ns
would print as -0.0000, read as -0.0 and pass a check of at least 0 ns.

The report step of the flow now checks that every clock has a source and that a clock reaches
every register's clock pin. If not, it writes a line naming the unclocked pins into the slack
report and stops the flow with an error. The slacks are printed to six significant digits. The
bench rejects such a line, and it rejects any slack of 1e29 ns or more in size, or above one
clock period (3.90625 ns, read from the constraints), as a slack with no constrained path. A
slack printed with a minus sign is read as negative even if it is zero.

| Run (flow bench, copy of the tree) | setup slack | hold slack | violations | exit |
| --- | --- | --- | --- | --- |
| before the fix, design as it is (`build/flow_base`) | 1.757 ns | 0.1499 ns | 0 | 0 |
| before the fix, clock on `clock` (`build/flow_clock`) | 1e+39 ns | 1e+39 ns | 0 | 0 |
| with the fix, clock on `clock` (`build/flow_clock`) | none | none | none | 1 |
| with the fix, design as it is (`build/flow_check`) | 1.75703 ns | 0.149877 ns | 0 | 0 |

With the fix and the misnamed port, the flow stopped in its final report step with "no clock
reaches clock clk" and the seven flops' clock pins. The same reading of the 1e39 report from the
run before the fix also fails. The design's own figures are unchanged, only printed to more
digits. The negative zero was not reproduced in a flow run; it is covered by the tests of the
slack reading.
