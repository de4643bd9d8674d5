# Whole deck at a 4 ps step left the control window at slow

To shorten CI, the longest time step of the whole transistor deck, and of the chain and start runs that preset it, was raised from 2.7 ps to 4 ps. A chain run alone at typ then took 132 CPU seconds instead of 171, with its frequency corrected for the time step within 39 ppm of the 2.7 ps run.

In the CI run of 21 December on a clean clone, `loop_tran` at slow stopped before its whole deck: the three chain runs at band 28 gave 7.5253, 7.5000 and 7.4775 GHz at 0.3 V, mid-window and 0.84 V as the simulator computed them, all below the 7.53125 GHz channel, so no control voltage in the window reached it. The trapezoidal rule runs an oscillator slow by about (w h)^2 / 12, which is about 1100 ppm at 2.7 ps and about 2900 ppm at 4 ps for 7.5 GHz. The loop model's lock point at slow (0.436 V, from the corrected band table) needs about 0.12 V less in the deck at 2.7 ps and about 0.33 V less at 4 ps, which is below the window. At typ the same run gave the rows as before (count error 0, correction sign +1, model agreement 7.3 %), with the deck 955 ppm off the chain fit (254 ppm at 2.7 ps), and the whole deck took 38,422 time points against 42,919, so most of its steps are set by the truncation error and the longer limit saves only about a tenth.

## Fix

The step is back at 2.7 ps. The deck's frequency against the corrected curve stays a numerical offset of the simulator, which the chain runs at the deck's own step take out, and at slow it leaves the deck's lock point close to the bottom of the window (about 0.31 V). Any further change of the step has to keep that point inside the window at every corner.
