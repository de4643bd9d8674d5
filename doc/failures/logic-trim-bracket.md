# Sink trim stopped beyond the null at slow

The trim judged each code on 128 sampler decisions and froze at the first code whose majority had reversed. On the slow fits it walked from code 8 to 14 and stopped there with -3.01 fC at zero phase error, against a trim step of 1.11 fC and a null near code 11.3.

Each code is now judged on 1024 decisions after 128 cycles of settling. At the reversal the trim compares how far the early count of each of the two bracketing codes lies from half, and keeps the nearer code, so the last change may step back by one code. A window takes 1152 fb periods (9.2 us), so a walk of four codes takes about 37 us.

That alone still missed on channels with a short residue pattern. The sampler finds the median of the locked phase error, while a zero mean of the pump charge needs its mean. The DTC's residual nonlinearity spreads the locked error over several picoseconds in a pattern that repeats with the residue, and with a pattern of two to eight values the median sat up to 2.3 trim steps from the mean. At fast on N = 30.125, code 6 read 580 early decisions of 1024 at a mean error of -1.38 ps and code 5 read 366 at -0.14 ps, so the trim kept code 6 with -1.29 fC left.

While the trim runs, the modulator now adds a pseudo-random offset of 0 to 7 DTC codes to each fb edge, taken from a 16-bit LFSR. The offset spreads the sampled error evenly over 18 to 33 ps, wider than the pattern, so the share of early decisions follows the mean error. The offset stops with the trim, and LMS runs without it.

| Fits | Channels | Misses without the offset | Misses with it | Largest charge left with it |
| --- | --- | --- | --- | --- |
| typical | 7 | 1 (30.5, -1.90 fC) | 0 | 0.74 fC of 1.16 |
| slow | 7 | 2 (30.125 and 30.5) | 0 | 0.79 fC of 1.11 |
| fast | 7 | 5 | 0 | 0.25 fC of 1.10 |

The channels were 29.5, 29.75, 30.125, 30.25, 30.375, 30.5 and 30.625. A further seven channels with longer patterns met the step at every corner either way. The logic bench keeps three trim cases (N = 30.125, 30.25 and 30.5), and they also run in the model bench on its own fits.

Loop model through the Verilated logic, with the committed fitted parameter files. No process corner applies to the logic.
