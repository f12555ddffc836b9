# Reference switch of gs_bias at ss_cold

The first power-down switch of the reference branch was a 2 um NMOS between ibias and the
diode's drain, with its gate on pd_n. Its source sat at the diode's V_GS, so at ss and -20 C it
had little overdrive left, and ibias rose until the reference source's output PMOS left
saturation. The ac bench at ss_cold (signoff sim, extracted core) read 8.70 uA from the reference
source instead of 10 uA, and the tail moved by -6.10 % with the input common mode 25 mV low,
against the 5 % of tail_hold_low. At ss_hot it still read 10.00 uA.

The switch now sits in the diode's source, with its own source at vss, so its gate sees the whole
pd_n. Each of the six unit sinks of that mirror has an identical switch in its source, so every
unit sees the same drop and the ratios hold. A 4 um switch drops about 2 mV at 10 uA. In
power-down the diode's drain and gate rise with the reference source to its rail, and the sinks
carry nothing because their sources are open.

| run (signoff sim, extracted core) | supply_reference_ua | tail_hold_low | tail_hold_high | pair_margin |
|---|---|---|---|---|
| ac, ss_cold, drain switch | 8.70 | -6.10 % | | |
| ac, ss_cold, source switches | 9.996 | -1.94 % | 0.34 % | 58.5 mV |
| ac, ff_hot, source switches | 10.098 | -0.01 % | -0.08 % | 55.5 mV |

The vdda current by block still closes on the core's within 0.001 % (ss_cold) and 0.008 %
(ff_hot), because the new switches have no terminal on vdda. The power-down current at tt stays
at 0.334 uA (pd_current, signoff sim).
