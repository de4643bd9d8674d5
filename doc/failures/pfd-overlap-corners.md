# PFD overlap pulse spreads too far over the corners

The overlap pulse is the time up and dn are both high at zero phase error. It must lie within 120 to 180 ps at every corner and crossing, as printed by the pfd bench (`overlap_ps`, schematic).

## Cause

The first PFD had two weak inverters in its reset path and 2 um by 4 um state inverters on the flip-flop outputs. It gave 248 ps at typ, 349 ps at slow and 181 ps at fast. Removing the delay inverters left 175, 245 and 130 ps, because each state node drove 9 um of gate.

Every stage of that reset loop is a gate delay, and a gate delay is 1.76 times longer at slow than at fast, while the window allows 1.5. The loop had six stages (state node, reset inverter, nand, driver, clear of x, release of the state node), so no choice of sizes could bring both ends into the window.

## Fix

The reset is now a single nor of the two state nodes (upy, dny), and it drives the clear transistors directly through an rhigh resistor (0.5 um by 1.2 um in attempt 4, 1.65 um in attempt 5). The loop holds three gate delays, and the rest of the overlap is the rc of the resistor and the clear gates. That rc changes by less than 10 % between slow and fast, because the negative temperature coefficient of rhigh cancels most of its worst-case sheet resistance at 125 C. The nor pull-up is split into two stacks of opposite order so that the up and dn sides stay equal. The clear transistors were widened to 4 um so that the slow rc edge on rst still turns the flip-flop over quickly.

With the 1 um by 2 um state inverters of attempts 3 and 4, the pump's net charge at zero phase error rose steeply when the overlap at slow dropped below about 170 ps, so the overlap was set near the top of the window at slow.

## Attempts

| Attempt | Reset path | typ | slow | fast | ss_cold | ff_hot | Result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | Delay inverters removed, state inverters halved, rhigh 1 um by 0.8 um before the reset driver | 157.8 | 219.1 | 124.4 | 205.9 | 160.5 | Slow and ss_cold over the limit |
| 2 | Reset delay starved by a self-biased weak-inversion reference | | | | | | The reference's gate node was kicked by the starved edge, and the overlap came out anywhere from 160 to 950 ps over the corners. Not kept |
| 3 | Nor reset through rhigh 0.5 um by 1.05 um | 149.8 | 158.6 | 130.0 | | | Overlap met, but the pump's zero-phase charge at slow reached 26 fC against a trim reach of 2.6 fC (`charge_ratio` up to 20.3), so the resistor was lengthened |
| 4 | Nor reset through rhigh 0.5 um by 1.2 um | 163.4 | 176.3 | 140.3 | 186.7 | 153.1 | Met at typ, slow, fast and ff_hot. ss_cold is 6.7 ps over the limit |
| 5 | Same nor reset with faster gates (8 um pull-ups, 14 um release devices, 1.5 um set stacks), 3 um by 6 um state inverters, rhigh 0.5 um by 1.65 um | 155.9 | 170.0 | 128.9 | 176.8 | 130.0 | Met at every corner and crossing |

All figures are overlap in ps from the pfd bench on the schematic. With attempt 4 the cp_charge bench gives a `charge_ratio` of 0.29, 0.27 and 0.68 at 0.3 V, mid-window and vdd - 0.3 V at slow. Attempt 4's overlap at slow was met only because its 1 um by 2 um state inverters did not settle within the pulse and cut about 50 ps from it, which also made the charge gain at slow 2.6 times that of typ (see the note on the PFD and pump charge gain at slow). Attempt 5, described in the note on the spread of the PFD reset loop, settles its output chain and keeps the loop itself within the window. It gives a `charge_ratio` of 0.55, 0.73 and 0.74 at slow.

## Side effects

The nor loads the state nodes directly, so the edge that arrives second is slowed by the coupling from the nor output. With attempt 5 the pulse-width difference per ps of phase error at 1 ps is 1.25 at typ, 1.37 at slow and 1.19 at fast, and the pump gain in cp_charge is 0.65, 0.76 and 0.75 fC/ps. The response stays linear through the 1 ps cases, so there is no dead zone. The largest skew between up and upb (or dn and dnb) is 10.0 ps at slow.

## Open

Nothing is open on the overlap. At ss_cold the pump's zero-phase charge ratio at vdd - 0.3 V is 1.30 with attempt 5, which the note on the PFD and pump charge gain at slow records.

## Extracted layout

On the extracted PFD the overlap grew against the schematic, because the drawn output chain is faster, and the resistor went to 1.75 um when rst moved to the lowest track (see the note on the PFD balance point). That gave 158.3, 174.1 and 129.3 ps at typ, slow and fast (CI of 23 December) but 183.1 ps at ss_cold. The resistor stays at 1.75 um in the schematic and the layout, for the reason under Open.

Every length below was drawn, passed DRC, LVS and extraction, and ran through the pfd bench at all five corners (`signoff sim`, 23 December, extracted PFD, the crossings in their own configurations). The charge column is the largest `charge_ratio` of the cp_charge bench at slow on the same extracted netlist, which is always the point at vdd - 0.45 V.

| Resistor | typ | slow | fast | ss_cold | ff_hot | charge_ratio at slow | Result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1.75 um | 158.26 | 174.15 | 129.28 | 183.08 | 130.87 | 0.724 | ss_cold 3.1 ps over the limit |
| 1.70 um | 155.34 | 171.06 | 126.84 | 179.95 | 128.35 | not run | Overlap met, 0.05 ps under the limit at ss_cold |
| 1.69 um | 154.75 | 170.44 | 126.36 | 179.32 | 127.85 | 0.873 | Met. cp_charge at ss_cold met (largest 0.319) |
| 1.68 um | 154.17 | 169.82 | 125.87 | 178.70 | 127.35 | 0.901 | Met, candidate |
| 1.65 um | 152.42 | 167.96 | 124.39 | 176.81 | 125.83 | not run | Overlap met |
| 1.645 um | 152.13 | 167.65 | 124.13 | 176.49 | 125.58 | not run | Overlap met |
| 1.64 um | 151.84 | 167.34 | 123.89 | 176.18 | 125.32 | 1.029 | zero_charge missed at slow |

At 1.75 um the pfd bench repeated the figures of the CI run and of the crossing run of 22 December exactly.

## Result

The pump and loop benches below ran on the extracted PFD with the 1.68 um resistor (`signoff sim`, 23 December). The 1.75 um column holds the CI run of 23 December at typ, slow and fast, and the crossing runs on the final blocks at ss_cold and ff_hot.

| Row (bench) | Corner | 1.75 um | 1.68 um |
| --- | --- | --- | --- |
| zero_charge, largest (cp_charge) | typ, slow, fast | 0.229, 0.724, 0.522 | 0.198, 0.901, 0.537 |
| zero_charge, largest (cp_charge) | ss_cold, ff_hot | 0.386, 0.519 | 0.307, 0.516 |
| large_error_late, lowest (cp_charge) | typ, slow, fast | 0.860, 0.845, 0.830 | 0.855, 0.845, 0.831 |
| large_error_late, lowest (cp_charge) | ss_cold, ff_hot | 0.880, 0.913 | 0.879, 0.903 |
| large_error_early, lowest (cp_charge) | typ, slow, fast | 0.882, 1.107, 0.843 | 0.879, 1.214, 0.838 |
| large_error_early, lowest (cp_charge) | ss_cold, ff_hot | 0.911, 0.941 | 0.931, 0.947 |
| lock_settle (loop_settle) | typ, slow, fast | 9.99, 9.19, 9.93 ps | 9.16, 9.91, 9.96 ps |

loop_settle ran in the project's own configuration, with the drawn blocks extracted and the other blocks on their schematics. At slow the 1.75 um figure was repeated with the same bench (9.19 ps). With 1.68 um the sink trim there ends on code 13 instead of 12, because the zero-phase charge is larger, and the settled phase error rises to 9.91 ps, 0.09 ps under its limit.

## Analysis

Each 0.1 um of resistor adds 6.3 ps at ss_cold, 6.2 ps at slow, 5.8 ps at typ, 5.0 ps at ff_hot and 4.9 ps at fast. A margin of 4 ps at both ends of the window needs ss_cold to fall 7.1 ps while fast falls at most 5.3 ps, a ratio of 1.34, and the resistor only gives 1.28. The best that length alone can reach is about 3.9 ps at both ends, near 1.64 um. The rest of the spread is mostly in the gates of the loop, which are slower with ss transistors at -40 C and 1.14 V than at 125 C. ss_cold therefore stays about 8.9 ps above slow at every length, while the resistor terms at the two corners are within 2 % of each other.

The pump's zero-phase charge at slow rises as the overlap at slow falls, as with the schematic PFD. Its largest `charge_ratio` is 0.72 at 174.1 ps, 0.87 at 170.4 ps, 0.90 at 169.8 ps and 1.03 at 167.3 ps. With the overlap at ss_cold under 180 ps and the charge at slow under 1, the resistor can only lie between about 1.65 and 1.70 um. At 1.68 um both rows hold, but the overlap at ss_cold is only 1.3 ps under its limit and the charge at slow is 0.10 under its own.

A larger margin needs the overlap at ss_cold to fall against slow. Part of the reset resistance in rppd would do that, because rppd changes by about 3 % from -40 C to 125 C where rhigh falls by about 30 %. An estimate from the temperature coefficients of the models puts about 60 % of the resistance in rppd (about 10 squares) to hold slow near 173 ps with ss_cold and fast as at 1.64 um. That resistor does not fit between the nor gates and the nmos rail of the present layout, so this was not tried.

## Open

The 1.68 um resistor is not yet taken, because loop_tran, the model bench and refspur have not run on it, and the whole CI has not. With it the overlap at ss_cold would hold with 1.3 ps of margin and the zero-phase charge at slow with 0.10, which leaves no room for a later change to the reset loop or its wiring.
