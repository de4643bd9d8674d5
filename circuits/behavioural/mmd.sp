* stand-in for the MMD in the settling run, same ports as the cell. The bench defines
* mmd_divider, a d_state counter whose state table follows the commanded ratio and whose clock
* delay and fb high time are fitted on the transistor MMD at the corner. ckp is the digital
* clock of the divide-by-2 stand-in. A state machine stands in rather than Verilog, because
* ngspice holds one d_cosim a run and the logic takes it.

.subckt mmd vdd vss ckp ckn p0 p1 p2 p3 restart park fb
aio [p1 p0 restart park] [p1_d p0_d restart_d park_d] mmd_in
.model mmd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ahold [restart_d park_d] hold_d mmd_hold
.model mmd_hold d_or(rise_delay=1p fall_delay=1p)
adivider [p1_d p0_d] ckp hold_d [fb_d] mmd_divider
afb [fb_d] [fb_raw] mmd_out
.model mmd_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xdrive fb fb_raw vdd vss sg13g2_buf_2
.ends mmd
