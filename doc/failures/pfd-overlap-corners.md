# PFD overlap pulse spreads too far over the corners

The overlap pulse is the time up and dn are both high at zero phase error. It must lie within 120 to 180 ps at every corner and crossing, as printed by the pfd bench (`overlap_ps`, schematic).

## Cause

The first PFD had two weak inverters in its reset path and 2 um by 4 um state inverters on the flip-flop outputs. It gave 248 ps at typ, 349 ps at slow and 181 ps at fast. Removing the delay inverters left 175, 245 and 130 ps, because each state node drove 9 um of gate.

Every stage of that reset loop is a gate delay, and a gate delay is 1.76 times longer at slow than at fast, while the window allows 1.5. The loop had six stages (state node, reset inverter, nand, driver, clear of x, release of the state node), so no choice of sizes could bring both ends into the window.

## Fix

The reset is now a single nor of the two state nodes (upy, dny), and it drives the clear transistors directly through an rhigh resistor of 0.5 um by 1.2 um. The loop holds three gate delays, and the rest of the overlap is the rc of the resistor and the clear gates. That rc changes by less than 10 % between slow and fast, because the negative temperature coefficient of rhigh cancels most of its worst-case sheet resistance at 125 C. The nor pull-up is split into two stacks of opposite order so that the up and dn sides stay equal. The clear transistors were widened to 4 um and the release transistors to 5 um so that the slow rc edge on rst still turns the flip-flop over quickly.

The length of the resistor is a compromise with the pump. The pump's net charge at zero phase error rises steeply when the overlap at slow drops below about 170 ps, so the overlap is set near the top of the window at slow.

## Attempts

| Attempt | Reset path | typ | slow | fast | ss_cold | ff_hot | Result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | Delay inverters removed, state inverters halved, rhigh 1 um by 0.8 um before the reset driver | 157.8 | 219.1 | 124.4 | 205.9 | 160.5 | Slow and ss_cold over the limit |
| 2 | Reset delay starved by a self-biased weak-inversion reference | | | | | | The reference's gate node was kicked by the starved edge, and the overlap came out anywhere from 160 to 950 ps over the corners. Not kept |
| 3 | Nor reset through rhigh 0.5 um by 1.05 um | 149.8 | 158.6 | 130.0 | | | Overlap met, but the pump's zero-phase charge at slow reached 26 fC against a trim reach of 2.6 fC (`charge_ratio` up to 20.3), so the resistor was lengthened |
| 4 | Nor reset through rhigh 0.5 um by 1.2 um | 163.4 | 176.3 | 140.3 | 186.7 | 153.1 | Met at typ, slow, fast and ff_hot. ss_cold is 6.7 ps over the limit |

All figures are overlap in ps from the pfd bench on the schematic. With attempt 4 the cp_charge bench gives a `charge_ratio` of 0.29, 0.27 and 0.68 at 0.3 V, mid-window and vdd - 0.3 V at slow.

## Side effects

The nor loads the state nodes directly, so the edge that arrives second is slowed by the coupling from the nor output. The pulse-width difference per ps of phase error near zero is now 1.5 at typ and 2.1 at slow (1.6 at slow before), and the pump gain in cp_charge at slow is 2.24 fC/ps (0.80 fC/ps before). The response stays linear through the 1 ps cases, so there is no dead zone. The largest skew between up and upb (or dn and dnb) at slow is 7.5 ps (4.4 ps before).

## Open

ss_cold (ss, 1.14 V, -40 C) is the slowest point of the new loop, because the clear transistors see the rc ramp on rst and turn on late when their threshold is high. A shorter resistor would meet ss_cold but breaks the pump's zero-phase charge at slow. Meeting both needs either a pump that balances its charge with a shorter overlap at slow or a clear stage whose turn-on does not depend on the threshold.
