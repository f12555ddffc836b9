# CMFB refresh switches pulled vlg

The first clocked stage run at tt amplified by about 0.7 instead of 2, with the output common mode at 0.9 to 1.16 V in ph2 and vlg swinging from 0.0 to 0.5 V. The refresh switches of gs_cmfb were gate-boosted switches. Such a switch connects its boost capacitor's bottom plate to its input side at every turn-on, so each cycle it took about 150 fC from vlg and from vbl, which hold only a few hundred fF. The refresh switches are now small transmission gates (0.5 um NMOS, 1 um PMOS). Their resistance is far higher, but 50 fF settles through 70 kOhm in 4 ns. The stage bench at tt then met function_tt (0.007 % FS).
