# Output common mode not settled in the stage record

In the sign-off run the stage bench ended its last amplify phase with the output common mode at
0.550 to 0.585 V (tt 0.557 V, ss_hot 0.550 V, ff_hot 0.585 V), against a 10 mV window around 0.6 V,
while the static operating point holds 0.600 V at every corner (stage and ac benches, extracted
core). The stage record is 950 ns, about 15 conversions, and the servo removes only 14 to 20 % of
the common-mode error a cycle (startup_servo_ratio 0.80 to 0.86), so the record ends before it
settles from the reservoir's start of 0.45 V. The unsettled common mode also moves the summing
nodes by 21 to 32 mV in ph2 (row input_cm_excursion) and gives 0.56 % FS of stage error at ss_hot.

Three servos were tried, each recorded in servo-integrator.md: a reservoir across a diode node
(it leaked, 0.610 V at 2.8 us), a reservoir across vcm driven straight from the mirrors (16 mV of
level-dependent offset), and the present amplifier with the reservoir as the Miller capacitor of a
second stage (no ringing, but 0.86 a cycle). A faster decay needs a proportional path beside the
integrator, because the CMFB's own refresh already halves an error each cycle and an integrator
alone rang below about 0.75 a cycle. The rows output_cm, input_cm_excursion, function at ss_hot
and the static against clocked common-mode goals stay open on the pending list until then.
