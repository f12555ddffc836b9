# Servo integrator: a leaky reservoir and a level-dependent offset

The servo's reservoir first sat across a diode-connected reference node that set the correction
current at power-up. In the start-up bench at tt the output common mode reached 0.603 V at 1.23 us
and then crept up to 0.610 V at 2.8 us, and in a clocked run at ff_hot the reference node moved by
0.25 V as the servo pushed charge through the reservoir (start-up and stage benches, tt and ff_hot,
schematic). The node had about 50 kOhm to ground, so the integrator leaked through it.

With the reservoir across vcm instead, the start-up bench at tt settled 14 mV high (0.614 V). The
amplifier drove the reservoir straight from its mirrors, and a bench of the amplifier alone showed
why: with both inputs at 0 V its output current was 174 nA at a reservoir of 0.43 V, which is 16 mV
at its input, and it moved by about 40 mV for every volt of reservoir level with longer mirrors
(ngspice by hand, tt, ff_hot and ss_cold).

The amplifier is now a pair with a mirror load and a common-source second stage, and the reservoir
is that stage's Miller capacitor. The second stage holds the first stage's output at the mirror
diode's V_GS, so the mirror devices see one V_DS wherever the reservoir sits, and the reservoir is
no longer referred to a soft node. The output_cm, startup and startup_servo_ratio rows cover it.
