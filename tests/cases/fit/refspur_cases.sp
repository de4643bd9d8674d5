ripple waveforms of the refspur tests
* Written by this deck (make refspur-cases). vctrl dips once a reference period on a slow ramp.
* The fundamental of a dip of height h, width d between the middles of its edges and edge time r,
* in a period t, is 2 h / pi sin(pi d / t) sinc(r / t).
* refspur_40mv.dat: 0.164191 V for 1 ns, 40 mV at 125 MHz
* refspur_mismatch.dat: 0.19 V for 2 ns, 85.5 mV at 125 MHz
vramp vctrl dip pwl(0 0.57 137n 0.5702)
vdip 0 dip pulse(0 0.164191 1.6n 20p 20p 0.98n 8n)
rload vctrl 0 1meg
.control
set wr_singlescale
set wr_vecnames
tran 100p 137n 0 100p
wrdata refspur_40mv.dat v(vctrl)
alter @vdip[pulse] = [ 0 0.19 1.6n 20p 20p 1.98n 8n ]
tran 100p 137n 0 100p
wrdata refspur_mismatch.dat v(vctrl)
.endc
.end
