# A supply ramp for the clocked benches' static start

The static decks bring their fixture up by a .dc ramp of vdda and hand its last point over as
nodesets (see the note "One supply ramp for every static deck"). We tried to give the static start
of the clocked benches (the settle, stage and recover benches) the same ramp. Both tries failed for
one reason, so the clocked benches still solve their static start by the transient's own operating
point, as before.

## What was tried

Both tries were runs of `signoff sim` of the settle bench at ss_cold, on the extracted core with the
other blocks as schematics.

In the first try the fixture carried the static fixture's nodeset parameters under the clocked
hierarchy's names (xdut.xanalog.) and a control section of its own that ran the shared ramp script
before the deck's transient. The levels that the start switches derive from vcm were scaled by
vdda over its full value, so they were exact at full supply. The ramp itself converged with all
201 points and its closures within 1 mV. After the hand-over's `reset`, ngspice printed "This VVP
simulation has already run and can not be reused" twice and the d_cosim instance came back with
no inputs and no outputs, so the phases would never have switched.

Icarus's engine (libvvp) runs once in a process, so we dropped the reset. In the second try the
ramp's last point was handed over as 1 Ohm clamps on the same nets, set by `alter` on their sources
and released 0.5 ns into the record. The ramp converged again, but the same message came at the
start of the transient. d_cosim sets up its co-simulation at the start of every analysis, not only
when the circuit is loaded, so any .dc before the transient spends the one run that Icarus allows.

## Where this leaves the clocked benches

With gs_phases in d_cosim under Icarus, the transient must be the only analysis of a clocked deck,
and a .dc ramp cannot come before it in the same ngspice process. The static start therefore keeps
its operating point from nothing, with ngspice's own gmin and source stepping. It converged at all
five corners in the stage bench with the 2 um summing switches (signoff sim, stage bench, schematic
with the extracted core), where dynamic gmin stepping alone found the point. A ramp would need the
logic in an engine that can start twice in a process, or the ramp in a separate ngspice process
whose last point the deck then reads, and neither was tried here.
