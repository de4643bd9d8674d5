.subckt datapathclock vdd vss ref clk_out
+ band0 band1 band2 band3 band4 band5 icp0 icp1 icp2 icp3 icp4 trim0 trim1 trim2 trim3
+ p0 p1 c0 c1 c2 c3 c4 c5 c6 park hiz iso restart gate_en gate_rst por refdiv_rst preset
+ fb bbpd_q tog

* oscillator and output clock
xvco vdd vss vctrl band0 band1 band2 band3 band4 band5 park outp outn vco
xcoil outp outn vss coil
xdiv2 vdd vss outp outn park ip in qp qn div2
xgate vdd vss ip in gate_en gate_rst por park clk_out gate

* feedback path
xmmd vdd vss ip in p0 p1 vdd vdd restart park fb mmd
xdtc vdd vss fb c0 c1 c2 c3 c4 c5 c6 fb_dtc dtc
xbbpd vdd vss fb_dtc ref bbpd_q bbpd

* phase detector, pump and filter
xpfd vdd vss ref fb_dtc up upb dn dnb pfd
xbias vdd vss park nbias pbias cp_bias
xcp vdd vss up upb dn dnb cpout idle nbias pbias icp0 icp1 icp2 icp3 icp4 trim0 trim1 trim2 trim3 hiz cp
xamp vdd vss cpout idle park idle cp_amp
xfilter vdd vss cpout vctrl iso filter
xpreset vdd vss cpout preset park preset

* reference watchdog
xrefdiv4 vdd vss ref refdiv_rst tog refdiv4

.ends datapathclock
