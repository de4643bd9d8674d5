# Sink trim held off balance by the sampler's threshold at the crossings

The one-shot sink trim runs with the loop in lock. After each window of reference cycles it moves the trim code one step in the direction of the majority of the bang-bang sampler's decisions, and it stops at the first reversal on the nearer of the two codes. In lock the loop holds the phase error where the pump's net charge per cycle is zero. The sampler reads balance when that phase error equals its own threshold, so the trim ends where the charge left at zero phase error is about the threshold times the pump's charge gain, with the threshold's sign. The logic bench's trim_frozen cases (channels 30 + 1/8, 1/4 and 1/2) require that charge to be within one trim step.

## Crossings

The model bench misses all three cases at both crossings. The figures below come from `logic_bench --corner` on the parameter files kept in the loop_tran run folders of the crossing runs of 23 December (model, with the corner's own fits). The step is the difference of the charges left at neighbouring codes in those cases.

| Crossing | Sampler threshold | Pump gain | Threshold times gain | Trim step | Charge left (1/8, 1/4, 1/2) |
| --- | --- | --- | --- | --- | --- |
| ss_cold | 2.87 ps | 0.635 fC/ps | 1.82 fC | 0.92 fC | 1.50, 1.46, 2.17 fC |
| ff_hot | -1.80 ps | 0.577 fC/ps | -1.04 fC | 0.71 fC | -1.57, -1.53, -0.99 fC |

With only the sampler threshold changed in the same files, the number of the three cases missed was:

| Threshold | -1.5 ps | -1.0 ps | -0.5 ps | 0 | 0.5 ps | 1.0 ps | 1.5 ps |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 3 | 1 | 0 | 0 | 0 | 0 | 1 |
| ff_hot | 3 | 3 | 2 | 0 | 0 | 0 | 0 |

At zero threshold the trim ends 0.33 fC (ss_cold) and 0.14 fC (ff_hot) from balance. The sweep is not symmetric about zero, because the trim's reversal also depends on where the zero-phase charge falls between two codes and on the residue pattern that the DTC leaves on the sampled edges.

## Reach of a trim through this sampler

The nearest code to the threshold's charge is at most half a step away, so a trim that senses balance through the sampler meets the case at every channel only when the threshold times the gain is within half a step. That is 0.72 ps at ss_cold and 0.62 ps at ff_hot. The case cannot be met at all once the threshold times the gain exceeds one and a half steps, which is 2.2 ps at ss_cold and 1.85 ps at ff_hot. The bbpd_offset row allows 5 ps, which is 3.2 fC (3.4 steps) at ss_cold and 2.9 fC (4.1 steps) at ff_hot. No trim that takes its decision from this sampler can therefore hold the case over the range that the sampler's own row allows, and the fitted thresholds of both crossings lie beyond the limit where it can be met at all at ss_cold and close to it at ff_hot. A finer trim step does not help, because the charge left follows the threshold and not the step.

At the fitted thresholds even a trim that ends exactly on the code nearest the sampler's balance misses every case. From the charges that the cases leave at neighbouring codes, that code leaves 1.50, 1.46 and 2.17 fC at ss_cold and 0.85, 0.82 and 1.00 fC at ff_hot (channels 1/8, 1/4 and 1/2), each more than a step.

## Design changes that could meet the case

- Exchange the sampler's two inputs between paired windows with a matched pair of selectors in front of the sampler, invert the decision of the second window in the logic, and move the trim on the sum. The threshold then cancels, and what is left is the skew between the two selector paths, which layout can hold well under a picosecond.
- Measure the threshold before the trim, with both sampler inputs driven from the reference through those selectors, and move the trim's target by it.
- Sense the charge without the sampler. With both PFD inputs taken from one edge and the loop open, the net charge moves vctrl by the charge divided by C1 every cycle (1 fC over 1024 cycles is 16 mV on 63 pF), and the band-search counter can read the resulting drift of the oscillator. The skew of the shared edge path then takes the place of the threshold.

None of these has been built or simulated.
