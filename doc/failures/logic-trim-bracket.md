# Sink trim stopped beyond the null at slow

The trim judged each code on 128 sampler decisions and froze at the first code whose majority had reversed. On the slow fits it walked from code 8 to 14 and stopped there with -3.01 fC at zero phase error, against a trim step of 1.11 fC and a null near code 11.3.

Each code is now judged on 1024 decisions after 128 cycles of settling. At the reversal the trim compares how far the early count of each of the two bracketing codes lies from half, and keeps the nearer code, so the last change may step back by one code. A window takes 1152 fb periods (9.2 us), so a walk of four codes takes about 37 us.

The remaining error comes from the sampler rather than the count. The sampler finds the median of the locked phase error, while a zero mean of the pump charge needs its mean. The DTC's residual nonlinearity spreads the locked error over several picoseconds in a pattern that repeats with the residue, and at slow and fast its median sits 0.7 to 1.2 trim steps from the mean. At fast, code 6 read 580 early decisions of 1024 at a mean error of -1.38 ps and code 5 read 366 at -0.14 ps, so the trim kept code 6.

| Parameters | Final code | Charge at zero phase error | Trim step |
| --- | --- | --- | --- |
| written stimulus loop | 12 | +0.76 fC | 2.4 fC |
| typical fits | 7 | -0.70 fC | 1.16 fC |
| slow fits | 13 | -1.91 fC | 1.11 fC |
| fast fits | 6 | -1.29 fC | 1.10 fC |

The trim therefore still ends more than one step from the null on the committed slow and fast fits, and the model bench's `logic_failures` reads 1 there.

Loop model through the Verilated logic on channel N = 30.125, with the committed fitted parameter files. No process corner applies to the logic.
