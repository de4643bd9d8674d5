# Bank carry steps

The oscillator's switched bank has six bits, each a pair of cap_cmim capacitors from the tank to an NMOS switch. The capacitors were first drawn with binary areas (2.63 um square for bit 0 to 14.89 um for bit 5). A bit's step at the tank is smaller than its capacitor, because an off bit leaves the capacitor in series with the switch junctions and the pull-up resistors. These parasitics are about the same for every bit and so take a larger share of the small bits. A fit of 1/f^2 against the six bits over the 64 bands at mid-window (typ) gave step weights of 1, 2.085, 4.28, 8.74, 17.58 and 35.05 against bit 0. Each carry therefore stepped up to half a bit-0 step too far. At the output the carries 7 to 8, 15 to 16, 31 to 32 and 47 to 48 were 11.7, 11.9, 9.9 and 9.6 MHz at typ against 6.5 to 9.6 MHz for the other steps, and the bands beside them reached past the 0.11 V of `band_step`.

## Binary steps

In the new bank the capacitors are sized for binary steps at the tank rather than binary area. Bit 0 grows to 2.72 um and bits 1 and 2 to 3.80 and 5.31 um, while bits 3 to 5 keep nearly their former size (7.46, 10.52 and 14.87 um). The fitted weights then lie within 0.5 % of binary at typ (1, 2.006, 4.020, 8.028, 16.04 and 32.10), and the carry steps at the output are 9.3, 8.7, 7.9 and 7.0 MHz at typ, no larger than the steps beside them. The bank's total capacitance is kept, so the band range is unchanged.

Shrinking the upper bits to match bit 0 would keep the smaller bit-0 step, but it gives up about 8 % of the range. At the slow-and-cold crossing band 63 at the upper window end then runs at 7.345 GHz, above the 7.32 GHz channel, against 7.263 GHz with the range kept.

## Attempts

Figures marked exploration come from the model bench's band decks written outside the bench with the candidate circuit, fitted by `dpc_fit bands` without the load correction, and `dpc_model figures` on the parameter files of the CI of 22 December with only the band table replaced. Crossing frequencies come from single runs of band 63 at 0.84 V (ss_cold) and band 0 at 0.3 V (ff_hot) on the same decks. The last row is from the model bench (`signoff sim` on the schematic, 22 December).

| Change | Run | `band_step_v` | Other effect | Kept |
| --- | --- | --- | --- | --- |
| none | CI of 22 December | 0.133 typ (band 16), 0.142 slow (band 24), 0.118 fast (band 16) | | no |
| bits 1 to 5 shrunk to binary steps against bit 0 | exploration | 0.097 slow (band 41) | band 63 runs at 7.345 GHz at ss_cold, so 7.32 GHz is lost there | no |
| bit 0 grown by 9 % in step and bits 1 and 2 by 5 % and 2 %, range kept | exploration | 0.110 slow (band 37) | the bank became 1.5 % sub-binary, so bit 0 gave the largest step | no |
| bit 0 grown by 7.5 % in step, binary within 0.5 %, range kept, varactor gate bias at 25 mV | exploration | 0.098 typ (band 20), 0.106 slow (band 36), 0.087 fast (band 8) | ss_cold 7.263 GHz and ff_hot 7.718 GHz, as before | yes |
| the same | model bench | 0.098 typ (band 20), 0.106 slow (band 36), 0.087 fast (band 8) | one logic case missed at fast, a fault of the case (below) | yes |

## Result

The last change meets `band_step` at every corner, and the oscillator rows of the vco and vco_bands testbenches stay met. The figures below are from the model and vco_bands testbenches (`signoff sim` on the schematic, 22 December), with the pump table of the CI of 22 December.

| Corner | `band_step_v` | Bandwidth (MHz) | Least phase margin (deg) | Lock distance (V) | Band range (GHz) | Least overlap (%) | Logic failures |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ | 0.098 (band 20) | 1.77 to 2.44 | 60.1 | 0.083 | 6.906 to 7.962 | 67.8 | 0 |
| slow | 0.106 (band 36) | 1.93 to 2.71 | 58.1 | 0.093 | 6.910 to 8.073 | 61.2 | 0 |
| fast | 0.087 (band 8) | 1.72 to 2.32 | 59.6 | 0.082 | 6.875 to 7.809 | 72.6 | 1 |

The model bench's logic cases on the new fast fits missed the cold start at N = 30.0. The bands around 3750 MHz at mid-window are band 17 at 3754.33 MHz and band 18 at 3746.81 MHz, so band 18 is nearer to the channel by 1.14 MHz, or 2.5 counts of the search's final pair, and the search kept band 17. Near an integer, however, the search runs on the word 512/65536 further from it (3750.98 MHz here), so that the channel and the word of trim and LMS both lock near mid-window, and band 17 is the nearer band to that word by 0.82 MHz. The case judged the band against the channel's own frequency. It now judges it against the word that the search runs on, as the sequencer sets it, and still requires the lock point of the channel within 0.12 V of mid-window. With the former bank both bands lay within 0.1 MHz of equal distance from 3750 MHz, so the fault of the case did not show.

The bank change is taken with the varactor bias of the note on the varactor transition. The parameter files under `tests/cases/model` are those of the model bench runs above, and the pump table was regenerated from them (`make pump-table`), which changed the code of 17 bands.
