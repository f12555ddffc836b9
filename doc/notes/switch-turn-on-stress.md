# Bootstrap switch overstress at turn-on

With only the top PMOS charging the gate, the switch bench saw the bottom plate of the boost capacitor dip to -0.36 V at turn-on, which put 1.56 V from on to the bottom plate. The gate charge was drawn from boost_top while the bottom plate floated, because the bottom-plate follower only conducts once the gate is up. Holding the bottom plate to a from on removed the dip but then boost_top rose ahead of the gate (1.3 to 1.4 V across the top device), and a kick device on the gate node itself saw 1.7 V from the gate when on fell. The gate now gets its first charge from vddd through a device that enters the discharge stack below the vddd-gated guard, and the bench's terminal_max_v is at most 4 % above vddd at every corner that was run, on edges of a few tens of picoseconds.
