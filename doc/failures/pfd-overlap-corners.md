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
