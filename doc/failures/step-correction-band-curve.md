# Step correction at fast: the predictor's straight gain and an unsettled preset

The CI run of commit 602eefe missed step_correction at fast (0.838, limit 0.85 to 1.15), with every other corner inside. The fast corner had read 0.855 on commit d8bca83 and 0.928 on cbd309e, so it had been falling with the oscillator's binary bank and varactor bias.

## What the waveforms show

Read from the run folders of the CI run on d8bca83 (fast, 0.855):

- The deck corrected 32.1 ps of its 101.6 ps step in ten cycles against the model's 37.6 ps. Cycle by cycle it lagged the model by about one reference period, and the late cycles corrected 3.7 to 4.1 ps against the model's 4.5 to 4.6 ps.
- The pump and filter were not short: vctrl fell by 52 mV over the run, against the 48 mV that the model's late cycles imply. The oscillator gave less frequency for that travel: over the run the tank's frequency against vctrl had a slope of 83.6 MHz/V, while the predictor used 89.6 MHz/V, the slope of the band-16 curve at the lock point, 0.475 V (both at the oscillator).
- The band-16 curve of the same fits has a slope of 89.6 MHz/V at 0.475 V and 78.8 MHz/V at 0.42 V. A 100 ps step moves vctrl down across that range, and its mean slope there is about 84 MHz/V. The predictor was linear at the lock point and missed this.
- Frequency against time, tank alone, in diagnostic decks outside the benches with vctrl from a voltage source: an oscillator, /2, MMD and gate deck at band 16 and vctrl 0.475 V (fast) fell by 0.78 MHz between 2 to 6 ns and 18 ns after its start-up kick, then held within 30 kHz to 110 ns. With vctrl stepped by 20 mV in 1 ns at 30 ns, the frequency moved by 1.77 MHz within 2 ns and held, so the oscillator has no slow response to vctrl.
- The open-loop run of the whole deck measured its frequency from 3 to 20.5 ns, while the tank was still settling. vctrl was retuned from that reading, so at fast the closed-loop run started about 0.25 MHz (33 ppm) below the target. Against the open-loop run's own gain line through the retuned vctrl, the deck's frequency stayed 0.45 to 0.55 MHz below what its vctrl gave from the first pump pulse on; the curvature above accounts for part of that. At slow the tank settles upwards, and the deck ran 0.1 to 0.25 MHz above.

## Fix

- The step predictor (`dpc_model step`) takes the oscillator's frequency from the band curve about the lock point, integrated over 5 ps sub-steps, in place of a straight line of the lock point's slope. The pump side already took its charge from the cycle charge table. Its tests check a straight curve against the linear predictor, a curve of twice the slope against twice the gain, and a curve with half the slope on one side, for steps of both signs.
- The open-loop run of loop_tran lasts to 25 ns and measures the deck's frequency from 14 ns, once the tank has settled.

The predictor alone, rerun on the fits of the d8bca83 run folders, moves step_correction from 0.855 to 0.896 at fast, from 0.974 to 1.011 at slow and from 0.775 to 0.790 at typ. That typ figure comes from the modulator before its fix.

## Operating point of the whole deck

The first run of loop_tran at slow on these changes stopped in ngspice's transient operating point for over 50 minutes, after gmin and source stepping had failed, and at ss_cold the open-loop run failed the same way. The deck differed from the open-loop run that converged only in the start voltage of vctrl (0.4536 V against 0.4401 V). With the clock balanced at the operating point, the CML latches of the MMD's first cell and retimer sit at their metastable middle. The whole deck now starts them from a defined state, as it starts the /2, and in copies of the deck stopped after 20 ps its operating point converges by dynamic gmin stepping in 9 to 14 s at slow, typ, fast and ss_cold.

## Result

loop_tran on the final benches (`signoff sim`, 23 December, commit 07b504e, and the same figures in the CI run of 23 December on commit da9112f): step_correction 0.883 at typ, 1.051 at slow and 0.942 at fast, model_agreement 9.90 %, 5.42 % and 2.67 %. The step at edge 0 is now 133.7 to 135.4 ps rather than about 100 ps. The 34 ps difference is one eighth of the output period, the residue step of this channel, so the likely cause is the restored residue sequence of the modulator, which puts another residue on that edge; this was not traced further. The model starts from the deck's own edge-0 error, so the ratio holds either way.
