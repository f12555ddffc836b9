# Bootstrap switch stayed on after its first cycle

In the first cut of gs_bootstrap_switch the switch bench read 1.8 kOhm at 0.9 V instead of about 130 Ohm, and the boosted gate sat at 1.2 V all through the off phase. The gate of the top PMOS was pulled up from boost_top by a device gated from the gate node, so at turn-off boost_top followed the gate down through the still-open top device and the release never came. The gate of the top device is now pulled to vddd by a PMOS gated from on, which does not depend on the node it is meant to isolate. The switch bench measures in the second on phase, so a boost capacitor that is not recharged shows up as a high ron_max_ohm.
