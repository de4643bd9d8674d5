# Loop benches preset from the band table

To cut CI's CPU time, the three chain runs at the lock band were taken out of both loop benches. The whole deck of `loop_tran` was then preset at the band table's lock point and retuned with the table's oscillator gain there, and the behavioural oscillator of `loop_settle` was a straight line through the lock point at that gain.

In a `signoff sim` run of `loop_tran` at typ, the table placed the lock point of band 24 at 0.631 V with a gain of -73.8 MHz/V at the tank. The open-loop preset of the whole deck at that voltage ran at 7.52116 GHz, 1340 ppm under the channel. About 1100 ppm of that is the trapezoidal rule's error at the deck's 2.7 ps step, which the table does not carry, and the rest is the table's low gain. The retune moved vctrl to 0.494 V. With the deck's own gain of about -99 MHz/V, from two open-loop runs of the whole deck at typ (Figures behind the review of every corner, "The band fits' oscillator gain"), that overshoots the channel by about 450 ppm, so the closed loop would start with a phase ramp of about 3.7 ps a reference cycle on top of the 100 ps step.

## Fix

Both benches keep their chain runs at the lock band. They give the preset at the deck's own step and the gain used for the retune, and `loop_settle` builds its oscillator from them. They can go once the band table's gain in the lock band matches the whole deck's, because a retune with the right gain takes out the trapezoidal offset as well.
