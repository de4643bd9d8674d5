# Band fits started from a forced tank

The band runs of the model bench started each band from `.ic` with the tank held at 0.5 V either side of half the supply. The operating point then charged each varactor's coupling capacitor to its gate bias less that forced tank voltage, so when the tank was released the varactor gates sat far from their bias (at the slow corner -0.46 V and +0.31 V against 0.01 V settled) and recovered through the 10 kOhm feed with a time constant of about 5.6 ns. The runs lasted 2.1 ns, so every band was measured with its varactors off their operating point. In a 40 ns copy of the band run at the slow corner, band 32 tuned by 62 MHz/V between 0.435 and 0.705 V as the fit read it and by 98 MHz/V once settled, and the band table of the slow corner gave 63 MHz/V there. Two open-loop runs of the whole deck put the table's gain at 0.85 of the deck's at the typical corner, 0.77 at slow and 0.92 at fast, and the pump table had been centred on the low gain.

Each band run now starts as the whole deck does, from its operating point with park low and a 5 mA kick of 15 ps between the tank nodes, so the coupling capacitors hold their settled charge from the start. The fit reads the frequency from 1.2 to 2.5 ns. By 1.2 ns the tank is within about 1 % of its full swing even in band 63 at the slow corner, where start-up is slowest, and the frequency read there is within 50 ppm of that from 8 to 12 ns. At the slow corner (schematic, ngspice on the corner's netlists) band 32 read from 1.2 to 2.5 ns gives 99.0 MHz/V between 0.435 and 0.705 V against 98.3 MHz/V from 35 to 40 ns, and the new band table gives 99.2 MHz/V over the same span.

The model bench now prints `band_gain_ratio`, the table's gain in band 32 between mid-window and 0.1 V below, read through the same spline as the loop model, over the gain of two chain runs at those voltages (oscillator with its /2, MMD and gate loads, started as the whole deck is). The project row holds it within 0.95 to 1.05. It reads 1.005, 1.007 and 1.003 at the typical, slow and fast corners (model bench, `signoff sim` on this design, schematic), and 0.66 on the slow corner's old band table. The parameter files and the pump table were regenerated from these runs.
