# Oscillator table against its real loads

The band table of the model bench runs the oscillator, coil and divide-by-2 once for every band, so the /2 outputs carry plain capacitors in place of the MMD first cell and the output gate (25 fF on each clock output, 15 fF on each unused phase). At the typical corner (schematic) that table put band 32 at mid-window at 7.5273 GHz after the trapezoidal step error was removed, while the same oscillator driving the real MMD, dividing by 30, and the gate into its 200 fF load ran at 7.5455 GHz, 2418 ppm faster. A band step is 1300 to 2600 ppm, so the capacitor stand-ins alone would have moved the band search by about one code and the lock point by about 60 mV.

The bench now runs the oscillator with its real loads at band 32 and mid-window, started from its operating point with park low as the whole deck is, at the whole deck's step, and shifts every entry of the table by the same change of inverse square frequency, which is how a fixed load capacitance on the tank acts. The shift is printed as `band_load_shift_ppm`, and the frequency at the deck's own step as `chain_freq_raw_hz` for the loop benches' preset.
