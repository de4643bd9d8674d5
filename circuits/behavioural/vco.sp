* stand-ins for the oscillator, coil and divide-by-2 in the settling run, same ports as the cells.
* The phase integrator runs at the divide-by-2 output rate and the divide-by-2 passes it on, so
* the simulator handles half the events of a 7.5 GHz source. The bench defines osc_fit, the /2
* output frequency against vctrl fitted at the corner and band, so the band inputs are unused.

.subckt vco vdd vss vctrl band0 band1 band2 band3 band4 band5 park outp outn
aosc vctrl outp osc_fit
.ends vco

.subckt coil a b vss
.ends coil

.subckt div2 vdd vss inp inn park ip in qp qn
apass inp ip div2_pass
.model div2_pass d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.ends div2
