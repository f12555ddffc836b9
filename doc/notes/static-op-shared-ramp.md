# One supply ramp for every static deck

Every static deck now brings its fixture up the way the trim decks did in "Operating points by a
supply ramp": a .dc sweep of Vdda from zero to full supply in 200 steps, each point starting from
the one before. The ramp's last point is then handed over as nodesets, and the deck solves its own
operating point at full supply and at its own tolerances. The ac, cmrr, insert, swing, noise, loops
and trim_op decks and the model's extraction deck all do this. The clocked benches' static start
still solves its operating point from nothing.

The control lines sit once in the fixture file supply_ramp.sp. A deck includes it inside its
.control section, after setting dut to the prefix of gs_analog's nets:

```
set dut = xdut.
.include fixtures/supply_ramp.sp
```

The loops fixture has no gs_analog instance, so its deck sets dut to an empty string. Every net
that is handed over needs a .nodeset line and a parameter in the fixture, named as in the script.
The script fails the run (quit 1) unless the ramp has all 201 points, ends at full supply and has
its closures within 1 mV at every point.

## Sharing the script

ngspice's `source` command reads a plain file as a circuit. The first line became the title, the
loaded circuit was replaced by an empty one, and numparam rewrote the echo lines that hold braces.
A file whose first line is `*ng_script` is read as commands, but its path is then taken from the
working directory. The trim and model benches run their decks in their own run folders and rewrite
only .include paths, so such a path breaks there. An .include inside .control inserts the lines in
place, both in the deck that signoff flattens and in the command benches, so that is what we use.

## Checks that could not fail

In ngspice's control language, an `if` whose vector does not exist is false rather than an error.
The ramp checks that were first copied into each deck compared the ramp's last point with a vector
that had been made before the sweep. It was in the plot before the sweep, so the `if` could never
be true and the check could never fail. A sweep that fails at its first point also leaves the
previous plot current, where a point count may look right.

The script now keeps its scalars in the const plot, which every plot can read. It sets a flag only
once each check has passed, and it quits unless the flag is set. We tried it on copies of the ac
run deck at tt. With 202 points required, it stopped with "the supply ramp stopped short" and
exit 1. With the closure bound at -1 V, it stopped on the closure check and exited with 1 as well.

## The core's supply current

The ac bench now prints the vdda current of each block at every corner. The names are
supply_bias_ua, supply_boost_n_ua, supply_boost_p_ua, supply_servo_ua, supply_replica_ua and
supply_core_ua, together with the reference's output device (supply_reference_ua). The extracted
core's devices have no known names, so the core is the total less the rest. On the first try at tt
this gave 667.0 uA against a tail current of 598.9 uA. The difference, 68.1 uA, is the trim DAC's
six sinks. They draw from ncs_p and ncs_n, so their current comes through M7 and M8 from vdda. The
bench now compares the core with the tail plus the sinks, and it fails if the two differ by more
than 0.05 %. The smallest device in the block lists carries 0.6 uA (0.1 %), so a missing device
shows up. At tt the two agree within 0.001 %.
