# Settling at ff_hot: the loop's slow tail at the end of the run

loop_settle starts the loop 200 ps from lock and checks the row's rule (20 reference cycles within 10 ps) on its waveform every five cycles from cycle 30. The run ends when the rule holds or after its longest run, and the figure is the largest error over its last 20 cycles. At the ff_hot crossing it read 11.19 ps after the full 175 cycles (`signoff sim`, crossing configuration, 23 December, commit 0d074cb), at band 8, pump code 14 and trim code 7.

## What the settled error is made of

The figures are read from the kept run folder, and the model trajectories come from `dpc_model step` on the ff_hot parameter file of the loop_tran crossing run, started 200 ps off at the same band, pump code and trim.

| Part | ff_hot |
| --- | --- |
| Charge left by the trim (7.18 exact, code 7, 0.647 fC a step) | 0.12 fC a cycle, 0.25 ps at 0.475 fC/ps |
| Leakage at lock at 125 C | 19.3 nA, 0.15 fC a cycle, held in the charge run that sets the trim |
| Sampler threshold | none, the trim is set on the rails and the sampler only drives its load |
| Model's tail over cycles 156 to 175 | -6.95 to -5.31 ps, mean -6.04 ps |
| Deck less model over the same cycles | -4.54 to +1.86 ps, mean -0.92 ps |

The largest error, -11.19 ps at cycle 159, is the model's tail of -6.66 ps there and -4.5 ps of the deck's own spread. Part of that spread is the DTC's miss on the residue of each code, which spans 4.3 ps at ff_hot (failure note on the step correction at ff_hot). The deck's mean over the cycles from 100 to 175 lies 2.9 ps below the model's. The static parts (trim residue and leakage) are each under 0.4 ps.

The tail is the slow closed-loop pole near the filter's zero, after the undershoot to -35 ps at cycle 60. It decays with about 67 cycles (0.54 us) in the model at ff_hot. The passives at wcs put the zero at 248 kHz, as at slow, while the lock band's position (band 8 at 0.655 V, -48.8 MHz/V at the output, pump code 14) leaves the unity-gain frequency at 1.22 MHz, as at typ. With the lowest zero and a crossover only 4.9 times above it, the tail is slower at ff_hot than at any locked corner.

| Run | Unity gain | Filter zero | Edges measured | Model's tail, last 20 cycles | Deck less model, range |
| --- | --- | --- | --- | --- | --- |
| typ | 1.25 MHz | 306 kHz | 171 | -5.63 ps | -4.1 to +3.7 ps |
| slow | 1.60 MHz | 248 kHz | 161 | -4.73 ps | -5.1 to +4.6 ps |
| fast | 1.35 MHz | 380 kHz | 136 | -6.06 ps | -2.3 to +2.3 ps |
| ss_cold | 1.28 MHz | 380 kHz | 141 | -7.21 ps | -0.5 to +6.6 ps |
| ff_hot | 1.22 MHz | 248 kHz | 176 | -6.04 ps | -4.5 to +1.9 ps |

Every run ends on the same tail, 5 to 7 ps deep, with the DTC's spread on top. At ff_hot the tail is still 6 ps deep when the longest run ends, and the rule did not hold on any check. The model's tail reaches -3.8 ps at cycle 200.

## Attempts

| Attempt | Change | ff_hot | typ |
| --- | --- | --- | --- |
| Before | 175 cycles at most | 11.19 ps, 176 cycles | 9.99 ps, 171 cycles |
| 1 | the longest run raised to 200 cycles (1.6 us, the settling length of design review item DR-10) | 8.93 ps, 181 cycles | 9.99 ps, 171 cycles, unchanged |

The first attempt is a bench fix. The specification asks for a settling run that lasts until the error has settled. The cap of 175 cycles was set for CI's wall time, from runs at the locked corners that had settled earlier. At ff_hot the check at cycle 180 found the rule held (cycles 161 to 180 within 8.93 ps, mean -6.29 ps), so the former run stopped five cycles before the loop met its rule. The trajectory up to cycle 175 is the same as in the first run. The typical run stops on its rule at cycle 171 and is not affected, and its rerun in the project's own configuration read 9.99 ps after 171 edges as before. Both reruns are `signoff sim` of 23 December on the committed circuits, at ff_hot in the crossing configuration.

The settled error at ff_hot is the tail of a loop whose crossover is close to the filter's zero, and no circuit was changed. A faster tail needs a higher zero or more loop gain at that band. In the model at ff_hot, pump code 18 in place of 14 at band 8 moves the tail at cycle 155 from -7.05 ps to -6.00 ps only.

