# OTA mirror pole took the phase margin

With w = 4 um, l = 8 um devices in the NMOS mirror at the bottom of the folded cascode, the mirror node carried about
360 fF against 25 uS, a pole near 11 MHz. The loop reached only 25 to 32 degrees of phase margin at tt with the zero of
the compensation network below 4 MHz (scratch Tian injection at the OTA output, stand-in bias).

The mirror devices are now w = 0.8 um, l = 4 um, which puts the pole near 75 MHz. Their share of the input-referred
offset rises to about 0.27 mV, still inside the offset budget.
