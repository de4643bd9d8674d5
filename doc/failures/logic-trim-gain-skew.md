# Sink trim misled by the starting gain

The trim ran straight after the lock wait, with the LMS gain still at its reset value of 1280. At the slow corner the DTC step is about 4.7 ps, so the right gain is near 910 and the starting gain left a residue sawtooth of roughly 100 ps peak to peak on the sampler. That sawtooth skewed the share of early decisions away from the sign of the mean error. In the loop model at slow the mean error over the trim windows went from +12.3 ps to -4.6 ps while the early share stayed between 0.30 and 0.42, so the trim walked from code 8 to 15 without a reversal and calibration failed at 106 us.

LMS now runs in two passes. A coarse pass of 2048 fb cycles (steps of up to one gain LSB) brings the gain close before the trim, and a fine pass of 2048 cycles (up to a quarter LSB) follows it. The trim still runs once and is frozen at its first sign reversal. At slow the cold starts at N = 29.28, 30.00 and 30.72 then reached ready after 131 to 148 us, in bands 48, 38 and 27, with lock points within 0.044 V of mid-window.

With a fine step of at most 1/16 LSB the fine pass could not recover what the coarse pass had left before the trim. With the DTC step scaled by 1.4 and by 0.76 on the typical figures, the gain stopped at 939 and 1608 against ideal gains of 924 and 1702. With the quarter-LSB step it ended at 924 and 1699.

Loop model with the slow corner's parameter file (typed in from recorded runs) and with the plan's oscillator curve. No process corner applies to the logic.
