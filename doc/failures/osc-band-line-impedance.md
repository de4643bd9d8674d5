# Band lines that follow the tank

The first vco_bands testbench drove each band bit through 1 kOhm, as a register output would. At the typical corner band 32 then ran at 7.5691, 7.5423 and 7.5141 GHz at vctrl 0.3, 0.6 and 0.9 V, about 12 MHz above the vco testbench, whose band bits are ideal sources. The bank switch gates are not held by anything inside the oscillator, so with a resistive driver their gates follow the tank through the gate-source and gate-drain capacitance of the switches, and the switched capacitance changes.

The vco_bands testbench now holds the band bits as stiff as the vco testbench and the loop benches do, and gives 7.5570, 7.5303 and 7.5029 GHz for the same band. The two testbenches now agree within 0.1 MHz. The block that drives the band lines at the top level must hold them at least as stiff at 7.5 GHz, for example with decoupling capacitors at the oscillator, or the band table will be off by up to 1.6 per mille.
