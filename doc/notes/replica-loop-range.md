# Main tail and replica parting below the operating level

At ss_cold (ac bench, schematic) the main tail fell 8.5 % at 25 mV below vcmi while vtg was still 0.89 V. A 5 mV sweep of the input common mode showed why: the five-transistor amplifier's output cannot rise above its input pair's source (vpc + V_SG, 0.99 V there), so near 0.9 V its output device leaves saturation and the loop gain collapses. The replica drain then rose from 227 to 323 mV while the main pair's drains stayed at 210 mV, and with the shorter channel's drain-induced barrier lowering the replica pair needed about 1.3 mV less V_GS. At a tail V_DS of 12 mV that is 10 % of the current (main tail 485 uA against four times the replica's 134 uA).

The amplifier is now a current-mirror OTA whose output sits between a PMOS and an NMOS mirror, so vtg reaches within about 0.1 V of vdda, and M9 and M9R are 0.3 um long instead of 0.5 um, so vtg needs less overdrive when the tail runs short of V_DS. The tail now stays within 2 % over 25 mV each way at every corner. The rows tail_hold_low and tail_hold_high hold it within 5 %. The ac bench sweeps the shift by DC continuation from the operating level, because separate operating points at each level failed to converge at ss_cold and ff_hot.
