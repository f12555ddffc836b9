# Fit of the model's tau_wake

model/power_down_table.py divides each corner's transistor wake-up by the model's wake-up per unit
of tau_wake. We first took that ratio from the model bench at tt with tau_wake at 0.3 us (0.187 us,
so 0.623), which set tau_wake at tt to 2.201 us for the transistors' 1.372 us. The model bench at tt
(`signoff sim signoff/gonfalon_swing.toml model --corner tt`, extracted core) then woke in
1.187 us, 13.5 % early, because the model's wake-up is decided at a conversion boundary and is not
quite proportional to tau_wake (0.54 tau_wake here against 0.62 at 0.3 us). The ratio is now taken
at that run, 1.187 / 2.201, close to the fitted values of every corner. With it tau_wake at tt is
2.544 us, and the model bench at tt wakes in 1.375 us against the transistors' 1.372 us.

The model's wake record runs 1.5 tau_wake plus 0.3 us, so the larger tau_wake lengthens it. At tt
the model's wake run took 207 s of CPU, and the largest tau_wake (3.6 us at ss_hot) gives a record
of 5.7 us there.

The table was fitted again once the servo hold went back to 8 conversions, from the wake runs at the
five corners with that hold (wake_us 0.997 us at tt, 1.497 at ss_cold, 1.622 at ss_hot, 0.934 at
ff_cold and 1.184 at ff_hot; signoff sim, extracted core) and the pd_current runs, with the same
WAKE_PER_TAU.
