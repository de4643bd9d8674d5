# Cold start latches past the oscillator's frequency peak

The loop model ran a cold start through the Verilated logic at the typical corner on channel 30.125, with the typical parameters typed in for the model tests. Their band 32 is the vco testbench curve at typ, which rises from 0.3 V to a peak near 0.45 V and falls beyond it (see the note on the curved oscillator gain). The band search ended at band 32, whose lock point is 0.535 V, only 0.09 V above the peak. When the loop closed, the first feedback edge after the MMD restart came 1.12 ns late, because it carries the /2 and retimer delay (1.0 ns in the typed-in file) and the DTC delay. The pump (code 17, 640 uA) pulled vctrl from 0.60 V to 0.41 V in that one pulse, past the peak, where a lower vctrl lowers the frequency. The loop then pushed the wrong way, vctrl stayed near 0 V, and the closed-loop frequency check set cal_fail 133 us after enable.

The cause is the sign change of the oscillator gain inside the control window, so any kick of about 0.15 V below the lock point reverses the loop. The fix belongs to the oscillator. The inversion-mode varactor with its n-well on vdd, biased through kit capacitors as the plan now requires, has a gain of one sign across the window. With the oscillator rebuilt that way, the model bench's own fits (run outside CI at typ and fast) give a gain of -37 to -45 MHz/V at the lock points, and the cold start locks on 29.28, 30.00 and 30.72 at both corners, with the lock point at 0.56 to 0.68 V, a bandwidth of 2.44 to 2.99 MHz and a phase margin of 58.4 to 60.0 deg.

The same curve also breaks the bandwidth row where the loop does lock. With the /2 and retimer delay set to 0.1 or 0.3 ns instead, the search ended at band 31, the loop locked at 0.668 V with a gain of -79 MHz/V, and the closed-loop bandwidth was 3.75 MHz (phase margin 58 deg) against the 3 MHz limit. Over the ±0.12 V that the search allows about mid-window, the gain of one band runs from about -20 to -80 MHz/V at the output, a loop-gain ratio near 4, which no pump code per band can centre inside the 1.94 that the bandwidth rows allow.

A first feedback edge that arrives a whole retimer delay late is also worth removing on its own, because it is the largest phase error the loop meets in a cold start or a wake. It has not been changed here.
