# Step correction at fast: a retune on the chain's gain left the deck 71 ppm low

## Failure

In the CI run of 24 December on commit 6d44815, loop_tran at fast gave step_correction 0.824 against at least 0.85: the deck corrected 43.5 ps of its 136.3 ps step in ten reference cycles, against the predictor's 52.8 ps. The run on commit 015bc65 had given 0.850. Typ and slow gave 1.032 and 1.042.

## What the run shows

Read from that run's folder (fast):

- The chain runs put the channel at 0.507 V, and the open-loop run of the whole deck there was 465.7 ppm high. vctrl was retuned by 39.7 mV on the chain's gain, -88.2 MHz/V at the oscillator. The three chain runs lie on almost a straight line over the window (-88.2 and -87.2 MHz/V between them).
- The whole deck's own gain over that retune is -101.8 MHz/V, as the later run below measured, and the band table's band 19 gives about -100.7 MHz/V there. A retune on the chain's lower gain overshot by about 5 mV.
- The tank's frequency in the closed-loop run, over 4 ns windows with the pump still in tri-state, was 7.53089 GHz at 10 to 14 ns and 7.53074 GHz at 14 to 18 ns, against the channel's 7.53125 GHz: 48 to 68 ppm low when the pump was released. At typ and slow the same windows read +14 to +11 and -34 to -18 ppm.
- The deck's phase error fell behind the predictor's by 1.0 to 1.6 ps a cycle over the first four cycles, which is what a 70 ppm frequency error adds (0.56 ps a reference cycle) together with the loop's first response to it. A deck that starts off its channel adds a phase ramp that the predictor, which starts on the channel, does not have.

Why the retune was 465.7 ppm in this run and what it was in the run on 015bc65 was not traced; that run's folder was not kept. The change between the two commits is the output gate's drive loads, request buffer and buffer3 pmos.

## Fix

A retuned deck now runs open-loop once more at the retuned vctrl, and vctrl is set again on the secant through the two runs of the whole deck (`dpc_measure retune --before-hz --before-vctrl`). The reference is scheduled from that second run's phase. The retune limit is 10 ppm in place of 50 ppm, since 50 ppm alone drifts 0.4 ps a reference cycle, about 8 % of the correction that the ratio reads. The measure's tests check the secant's gain and vctrl with the two runs in both orders, and refuse two runs at one vctrl, a gain given twice and a garbled frequency.

## Result

loop_tran at fast on these benches (`signoff sim`, 24 December, the circuits of commit 6d44815): the second open-loop run read -71.5 ppm and a secant gain of -101.8 MHz/V, and vctrl moved from 0.5468 V to 0.5415 V. The tank then read +20 and +5 ppm at 10 to 18 ns. step_correction 0.925 (47.7 ps against 51.6 ps) and model_agreement 3.85 %, where the CI run had 0.824 and 9.61 %. The second open-loop run costs 476 CPU seconds at fast.
