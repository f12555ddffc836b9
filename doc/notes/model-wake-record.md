# Length and tolerance of the model's wake record

The first wake run of the model used the settle deck's accuracy (gear, reltol 1e-4, 200 ps step
cap) and a 3 us record after pd fell at 20 ns. At tt with tau_wake at 0.3 us it gave a wake-up of
0.187 us and took 242 s of CPU, against about 345 s for the whole model bench at one corner before,
so the bench would have grown by some 70 %.

Cutting the same record after the fall of pd at 0.5, 0.8, 1.3, 2 and 3 us gave the same wake-up to
the picosecond, because the model's error has settled to a few microvolts by then and the
wake-up is decided at a conversion boundary. The conversion that decides it was 0.59 mV from the
settled error, against the 1 mV window.

The record now ends 2 tau_wake plus 0.2 us after the fall of pd, and runs at the default reltol
with a 500 ps step cap, as the model's THD record does. At tt it took 44 s and gave the same
0.187 us. The bench passes the stop time to the deck as wake_stop, so a larger tau_wake from the
table lengthens the record with it.
