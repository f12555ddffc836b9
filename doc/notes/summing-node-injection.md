# Summing-node common mode set by the summing switches

Once the output common mode settled, the stage bench still measured a summing-node excursion in ph2
of 8.9 mV (ss_cold), 11.8 mV (ss_hot), 11.9 mV (tt), 14.8 mV (ff_cold) and 18.1 mV (ff_hot) from
vcmi (signoff sim, stage bench, schematic with the extracted core). The row input_cm_excursion allows
12.5 mV, half of the 25 mV over which the tail rows hold the tail.

A copy of the stage bench at ff_hot with the summing nodes saved shows where it comes from. The
summing nodes start every amplify phase 15 to 17 mV under vcmi and stay there. The output common
mode moves by only 12 mV in ph2, which reaches the summing nodes as about 1.5 mV through Cf. The
rest is a fixed step when the summing switches open at the end of ph1e. Each bootstrapped switch
puts about 24 fC of channel charge and gate feedthrough on the 1.5 pF of Cs and Cf at ff_hot, and
less at the slow corners, where the threshold is higher. The step is common mode, so it does not
reach the stage's output, but it lowers the input pair's common mode in every amplify phase.

The tail still holds over twice these steps at the fast corners. The ac bench's downward sweep
gives a tail change of -0.19 % at -40 mV at ff_hot and -4.2 % at -30 mV at ff_cold (-11 % at
-35 mV), and -0.43 % at -25 mV at tt (ac bench sweep points printed by a development copy, ff_hot,
ff_cold and tt, schematic with the extracted core). The row input_cm_excursion is not met at ff_cold
and ff_hot and stays on the pending list with these figures. A fix belongs in the stage's switches
(a smaller or compensated summing switch) or in a wider replica range at the cold corners.
