# Step correction at ff_hot: the DTC's miss on the edges read, and a drifting tank

The step_correction row divides the whole deck's correction of its phase step over ten reference cycles, from edge 0 (the first edge after the pump's release) to edge 10, by the step predictor's. The predictor is the linear loop of the corner's fits, started from the deck's own edge-0 error at the deck's own control voltage. It has no modulator or DTC, so it predicts the loop's response alone.

loop_tran at the ff_hot crossing read 0.844 (47.4 ps against 56.2 ps, `signoff sim`, crossing configuration, 23 December, commit 07b504e). The deck ran at band 8, pump code 14 and trim code 7 from 0.555 V. Its open-loop run found it 13.5 ppm below the channel, inside the 50 ppm limit, so vctrl was not retuned. At every locked corner and at ss_cold the deck was retuned.

## What the run shows

The figures below are read from the kept run folder of that run.

The DTC delays each fb edge by the code of the residue that the modulator wrote on the edge before it. Measured between fb and fb_dtc in the same run, the delay misses the residue (one eighth of the 265.6 ps input period of the MMD per 8192) by the amounts below, taken against code 0.

| Code | 0 | 11 | 20 | 31 | 41 | 51 | 62 | 71 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Miss | 0 | +2.5 ps | -1.2 ps | +1.6 ps | +1.2 ps | +0.6 ps | +3.1 ps | -1.0 ps |

Edge 0 carries code 20 and edge 10 carries code 41, so the deck's correction reads 2.4 ps short of its loop's, which is 4.2 % of the predicted correction. The move the wrong way at edge 1 (+1.7 ps against the model's -1.65 ps) is mostly the step from code 20 to code 31 (+2.8 ps). The same miss gives the single edges that move by a few picoseconds.

With the miss taken out, the deck trails the model by 0.5, 1.4, 2.2, 3.2, 4.0, 4.3, 5.2, 5.8, 6.2 and 6.4 ps at edges 1 to 10. This lag grows fastest in the first cycles. The deck's oscillator was still settling when the loop closed. A copy of the run's open-loop deck (pump in tri-state, vctrl from 0.555 V) was run to 56 ns outside the bench, and its frequency over 8 ns windows was:

| Window | 12 to 20 ns | 20 to 28 ns | 28 to 36 ns | 36 to 44 ns | 44 to 52 ns |
| --- | --- | --- | --- | --- | --- |
| Against the channel | +7.0 ppm | -39.1 ppm | -59.7 ppm | -66.4 ppm | -73.4 ppm |

The bench measures the deck's frequency from 14 to 24.5 ns (-13.5 ppm) and the predictor assumes none. Over the first four cycles the drift alone makes the edges late by 0.3 to 0.6 ps a cycle, which is about 60 % of the lag there. The rest is a smaller travel of vctrl than the model's, about 5 % short over those cycles if the model's travel is taken as its frequency step over 110 MHz/V. With the open-loop run's frequency taken off the closed-loop run's, window by window, the oscillator gives 110.5 to 111.0 MHz/V over the fall of vctrl, which agrees with the band curve that the predictor uses (about 110 MHz/V near 0.52 V). The slow settling of the tank at 125 C was not traced to a node.

## Attempts

| Attempt | Change | ff_hot | typ |
| --- | --- | --- | --- |
| Before | | 0.844, model_agreement 8.99 % | 0.883, 9.90 % |
| 1 | loop_tran judges the deck's edges with the DTC's miss on each code's residue taken out, relative to edge 0 | 0.886, 6.52 % | 0.925, 3.71 % |

The first attempt is a bench fix. The row compares the loop's correction with the predictor's, and the predictor has no DTC, while the DTC's miss on a code is the same with or without the step. The miss is measured on fb and fb_dtc of the same run, with the residues from the modulator's log, and each edge is moved by its miss less that of edge 0, from which the model starts. loop_tran was rerun with it at ff_hot in the crossing configuration and at typ in the project's own (`signoff sim`, 23 December, schematic). Both decks ran as before, and every loop_tran row is met at both corners. The waveforms of the CI run of 23 December (typ, slow, fast) and of the two crossing runs were also measured again with the new step measurement, which gives the same figures at typ and ff_hot as the reruns:

| Run | Ratio before | Ratio after | model_agreement before | after | Largest miss moved |
| --- | --- | --- | --- | --- | --- |
| typ | 0.883 | 0.925 | 9.90 % | 3.71 % | 6.2 ps |
| slow | 1.051 | 1.067 | 5.42 % | 3.91 % | 5.7 ps |
| fast | 0.942 | 0.956 | 2.67 % | 2.06 % | 1.1 ps |
| ss_cold | 1.027 | 1.059 | 2.97 % | 2.92 % | 2.7 ps |
| ff_hot | 0.844 | 0.886 | 8.99 % | 6.52 % | 4.3 ps |

The settling of the tank in the whole deck was not changed, and no second attempt was run.
