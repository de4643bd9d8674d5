# Loop model overstates the pump charge of a 100 ps step

The loop_tran bench gives the whole transistor deck a 100 ps phase step at its own lock point and compares ten cycles of correction with the loop model. The model took the pump as a linear gain, the slope of the charge bench at plus and minus 10 ps with vctrl held by a source. At typ the deck corrected 20.4 ps of a 103.9 ps step against 43.6 ps from the model (model_error_pct 26.7 %), and at fast 10.0 ps against 41.4 ps (37.2 %), so lock_sign and model_agreement failed at both corners (schematic).

## Cause

The oscillator is not the cause. The deck's own frequency against the mean vctrl of each reference cycle gives -37.2 MHz/V at typ and -37.5 MHz/V at fast at the /2 output, against -34.2 and -38.0 MHz/V in the model at the same band and vctrl. The rise of the deck's oscillator frequency over the run (7531.34 to 7533.64 MHz at typ, channel 7531.25 MHz) accounts for 19.7 ps of the 20.4 ps.

The filter sees far less charge than the model assumes. When the filter's R, C1 and C2 are fed with a charge in proportion to the deck's measured errors, the deck's vctrl (averaged over four tank periods) is matched to 0.6 and 1.0 mV rms by 0.35 fC/ps at typ and 0.30 fC/ps at fast, each with the 5 fC a cycle that the pump gives at zero error. The fit used 0.838 and 0.766 fC/ps.

Decks of the PFD, pump, amplifier and bias, driven from kit buffers as in the charge bench, were run with the filter connected and vctrl free, and once with vctrl held as in the charge bench. The charge of a free cycle is C1 times the change of the zero node plus C2 times the change of vctrl, and that of a held cycle is the holding source's current. Less the charge at zero error, a late fb edge gave:

| Run (typ) | 10 ps | 30 ps | 100 ps |
| --- | --- | --- | --- |
| vctrl held at 0.36 V, trim 4 | -8.5 fC | -21.8 fC | -52.8 fC |
| filter free from 0.36 V, trim 4 | -7.2 fC | -17.7 fC | -38.9 fC |
| filter free from 0.3 V, trim 8 | -7.0 fC | -16.3 fC | -34.4 fC |
| filter free from 0.6 V, trim 8 | -7.7 fC | -21.0 fC | -51.2 fC |

At fast the free filter gave -5.9, -12.4 and -33.3 fC from 0.39 V, and -5.1, -10.4 and -29.5 fC from 0.3 V. The pump is thus compressive in the error and weaker into its own filter than into a held vctrl, most of all near the low end of the window, where the deck locks (0.36 V at typ, 0.39 V at fast) because it runs slower than the chain fit.

Two mechanisms were separated with a diagnostic deck in which an ideal follower holds the idle node at cpout. While only one side is switched to the output, the other side's full current flows into the idle node, whose 2.1 pF sits behind 210 Ohm, so the idle node rises by about 50 mV and then falls 30 mV below cpout. The current source that switches next then carries that voltage on its drain capacitance into cpout. With the ideal follower, 100 ps gave -73 fC held and -57 fC free, against -53 fC and -39 fC with the amplifier. The remaining loss between held and free comes from cpout itself, which falls by 37 mV during a 100 ps pulse into the free filter against 25 mV with vctrl held, and the drain capacitance of the active source shares that swing. The charge at zero error also differs, +4.8 fC free against +1.9 fC held at 0.36 V.

## Fix

The model now takes an optional table of the net charge of one reference cycle against the phase error, measured with the filter connected, with one row for each control voltage (pump_step_ps, and pump_step_fc rows that begin with the voltage). The step uses the table at the lock point's vctrl, interpolated between rows, the event model adds the table's charge for each pulse pair at its reset, and the linear loop and the pump table use the table's slope through zero. A static sink trim can be given to the step, which then adds the table's charge at zero error, shifted by the trim step, to every cycle. Without the table the model is unchanged. The pump circuit is unchanged. Taking out the 210 Ohm resistor would hold the idle node, but that is the planted fault that fails the amplifier's phase margin with code 31, so a faster amplifier is left to the pump's next revision. The table must come from the block fits, with runs like those above at the low, middle and high points of the control window.

With the table from the runs above, the model and the deck's saved trajectories give:

| Corner | deck correction | model correction | model_error_pct | with the deck's trim |
| --- | --- | --- | --- | --- |
| typ | 20.4 ps | 21.1 ps | 3.8 % | 17.3 ps, 6.0 % |
| fast | 10.0 ps | 19.8 ps | 13.3 % | 16.2 ps, 9.3 % |

correction_sign is +1 at both corners. At fast, lock_sign passes by only 0.1 ps without the trim and by 1.9 ps with it.

The table's slope through zero also lowers the loop gain, from 0.838 to 0.72 fC/ps at typ (0.36 V) and from 0.766 to 0.58 fC/ps at fast (0.39 V). At the fit's lock point the unity-gain frequency falls from 1.55 to 1.45 MHz at typ and from 1.48 to 1.26 MHz at fast, and a cold start on 30.125 with the present pump table ends at 2.62 MHz of bandwidth at typ (2.83 MHz before) and 2.09 MHz at fast (2.53 MHz). The bandwidth row and the band-code pump table must therefore be rechecked once the fit supplies the table.
