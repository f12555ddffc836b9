# Servo reservoir on a soft reference

The reservoir first sat across a diode-connected reference node that set the correction current at
power-up. In the start-up bench at tt the output common mode reached 0.603 V at 1.23 us and then
crept up to 0.610 V at 2.8 us, and in a clocked run at ff_hot the reference node moved by 0.25 V
as the servo pushed charge through the reservoir (start-up and stage benches, tt and ff_hot,
schematic). The reference had about 50 kOhm to ground, so the reservoir was an integrator with a
slow leak through that node.

The reservoir is now placed across vcm, which is stiff and powers up with the supplies, so the
reservoir starts at 0.6 V and the correction device sees its absolute level. The start-up bench
ramps vcm with the supplies and the startup and startup_servo_ratio rows cover it.
