# Curved oscillator gain

The vco testbench at the typical corner, band 32, gives 7.530, 7.536, 7.524, 7.500 and 7.469 GHz at vctrl of 0.3, 0.45, 0.6, 0.75 and 0.9 V. The slope across the window is -102 MHz/V, but the local gain runs from slightly positive near 0.3 V to about -200 MHz/V near 0.9 V. The cause is the varactor connection with the gate on the tank. The tank common mode sits near 0.5 V because the nmos pair needs about that much gate voltage at the core current, so inversion under the varactor gate spreads over the zero crossings of the tank only when vctrl approaches 0.9 V. Near 0.3 V the tank peaks also reach the accumulation edge of the same device, which pulls the slope positive. Lowering the common mode by equal pair widths and a current-limiting header moved the curve by less than 0.1 V, and a lower common mode would cost start-up gain. The model must take the oscillator gain at the lock point from this table, and a flatter curve needs the varactor gates biased away from the tank through kit capacitors, which changes the architecture.
