# Sink trim runs against an uncorrected sawtooth at the slow corner

The loop model ran a cold start through the Verilated logic at the slow corner on channel 30.00, with the slow parameters typed in for the model tests (DTC step 4.70 ps, linear over the codes). The channel lies within 1/64 of an integer, so the logic runs trim and LMS on 30 + 1/64. LMS starts from a gain of 1280, which suits the typical DTC (3.37 ps a step, ideal gain 1261), but at slow the ideal gain is 16 x 265.6 / 4.70 = 904. The DTC therefore over-delays each edge by 42 % of its residue, a sawtooth of up to 110 ps at 1.95 MHz.

The trim runs before LMS. The loop forces the mean phase error to the value set by the pump's zero-phase charge, but the sampler counts signs, and with the large, partly tracked sawtooth the two disagree: over each trim window the mean error went from +12 ps to -5 ps while only 30 to 42 % of the decisions read early. The trim stepped from code 8 to 15 without a sign reversal, and the logic set cal_fail (trim_fail) 106 us after enable. At the fast corner (2.55 ps a step, ideal gain 1666) the same sawtooth has the other sign.

On the spur channel (30 + 1/64) the trim stopped at code 12 instead, which left a static error of about -35 ps. Almost every decision then read early, so LMS had little to correlate and stalled at a gain of 1055 against the ideal 904. The fractional spur read -16 dBc against the -40 dBc limit.

The fix was made in the logic's sequence: a coarse LMS pass now runs before the trim, so the trim counts signs with the DTC gain near its final value. With the same slow parameters the cold start on 30.00 now reaches ready with trim code 13, a bandwidth of 2.07 MHz and a phase margin of 62.2 deg, and on the spur channel the fractional spur is -74 dBc with no trim change over 65536 cycles.
