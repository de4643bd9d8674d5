# PFD and pump charge gain rises at the slow corner

The loop sees the PFD and the pump as one charge gain, the net charge of a reference cycle per ps of phase error. At the slow corner (ss, 1.14 V, 125 C, passives wcs) the loop model's fit took 2.16 fC/ps from the free-filter runs at mid-window, against 0.80 fC/ps at typ. With that gain the model gave a bandwidth of 4.13 to 6.08 MHz and a phase margin of 40 to 51 deg at slow, against 2.52 to 2.69 MHz and 59 deg at typ. The band-code pump table cannot correct a gain that depends on the corner.

## Cause

The overlap pulse passes through two chains of gates that cannot settle within it at slow: the PFD's state inverters and output stage, and the pump's switch drive. A stage that has not reached the rail when the falling edge arrives ends the pulse early, and it ends a shorter pulse earlier still. The width that such a chain passes on therefore changes faster than the width it receives, and the output that rose first falls later than the other.

In the PFD, the 1 um by 2 um state inverter drives about 10 um of gate in the output stage. In a zero-error cycle at slow, upq rises to only 0.93 V of 1.14 V before the reset turns it round, and the delay from upy rising to upq falling is 54 ps after a 227 ps pulse but 88 ps after a 314 ps pulse. The flip-flop state nodes are not the cause, because upy and dny rise together to within 0.4 ps at 10 ps and at 100 ps of error. In the pump, the NOR that drives the NMOS halves of the output switches rises through two series PMOS devices and falls through a 1 um NMOS device, so it shortens a 176 ps pulse to 150 ps. At 100 ps of error the second side's NMOS switch gate peaks at 0.41 V and never turns on.

Pulse widths in the held charge deck (vctrl held at 0.57 V, pump code 14, trim code 8, slow, schematic), measured at half the supply:

| Node pair | Zero error | fb 10 ps late, up side | fb 10 ps late, dn side | Difference |
| --- | --- | --- | --- | --- |
| upy, dny (flip-flop state) | 226.6 ps | 232.0 ps | 222.7 ps | 9.3 ps |
| up, dn (PFD outputs) | 176.4 ps | 188.2 ps | 166.7 ps | 21.5 ps |
| up_off, dn_off (PMOS switch gates) | 174.6 ps | 189.1 ps | 161.9 ps | 27.2 ps |
| up_on, dn_on (NMOS switch gates) | 150.5 ps | 174.2 ps | 122.1 ps | 52.1 ps |

The net charge was -21.0 fC for fb 10 ps late and +23.7 fC for 10 ps early, measured from the zero-error charge, so the gain was 2.24 fC/ps against 0.49 fC/ps from 488 uA alone. At typ the PFD outputs differ by 15.3 ps for 10 ps of error and the gain is 0.86 fC/ps. At slow the switch gates fall 0.70 to 0.74 ns after the reference edge, so the charge collected from 0.6 to 0.8 ns after the edge belongs to the ends of the pulses and is not charge released after the switches are off.

The same compression is why the pump needed an overlap near 170 ps at slow for its zero-phase charge, and why the present overlap meets its window at all. The slow corner's output chain removes about 50 ps from a 227 ps pulse at the state nodes, so the spread of the overlap over the corners looks smaller than that of the reset loop.

## Fix tried on copies

The fix below was tried only on copies of the circuits. It is not applied in the design, and circuits/pfd.sp still holds the old sizes.

The state inverters were widened from 1 um by 2 um to 2 um by 4 um, so that upq settles inside the overlap at slow, and the reset resistor (rhigh, 0.5 um wide) was shortened from 1.2 um to 0.8 um to pull the overlap back down. The pump was not changed. All figures are from the schematic at the corner supply. The held gain is half the charge difference between fb 10 ps early and late (or 100 ps early and late) with vctrl held, at pump code 14 and trim code 8. The free gain is the same with the filter connected and vctrl free from the given voltage. The typ and slow free figures before the fix are those of the loop model's fit.

| Figure | Corner | Before | After |
| --- | --- | --- | --- |
| Held gain, 10 ps, 0.3 V | typ / slow / fast | not run | 0.64 / 0.66 / 0.64 fC/ps |
| Held gain, 10 ps, mid-window | typ / slow / fast | 0.86 / 2.24 / 0.76 fC/ps | 0.61 / 0.63 / 0.66 fC/ps |
| Held gain, 10 ps, vdd - 0.3 V | typ / slow / fast | not run | 0.33 / 0.34 / 0.37 fC/ps |
| Held gain, 100 ps, 0.3 V | typ / slow / fast | not run | 0.49 / 0.50 / 0.51 fC/ps |
| Held gain, 100 ps, mid-window | typ / slow / fast | 0.58 / 0.97 / 0.58 fC/ps | 0.49 / 0.48 / 0.55 fC/ps |
| Held gain, 100 ps, vdd - 0.3 V | typ / slow / fast | not run | 0.29 / 0.28 / 0.36 fC/ps |
| Free gain, 10 ps, 0.3 V | typ / slow / fast | 0.70 / 2.47 / 0.53 fC/ps | 0.49 / 0.57 / 0.45 fC/ps |
| Free gain, 10 ps, mid-window | typ / slow / fast | 0.80 / 2.16 / 0.65 fC/ps | 0.56 / 0.60 / 0.57 fC/ps |
| Free gain, 10 ps, vdd - 0.3 V | typ / slow / fast | 0.48 / 0.89 / 0.41 fC/ps | 0.31 / 0.31 / 0.33 fC/ps |
| Free gain, 100 ps, 0.3 V | typ / slow / fast | 0.41 / 1.18 / 0.34 fC/ps | 0.34 / 0.39 / 0.33 fC/ps |
| Free gain, 100 ps, mid-window | typ / slow / fast | 0.52 / 0.92 / 0.46 fC/ps | 0.43 / 0.45 / 0.44 fC/ps |
| Free gain, 100 ps, vdd - 0.3 V | typ / slow / fast | 0.32 / 0.46 / 0.32 fC/ps | 0.26 / 0.26 / 0.30 fC/ps |
| Gain at 1 ps, mid-window (cp_charge) | typ / slow / fast | 0.87 / 2.24 / 0.76 fC/ps | 0.62 / 0.64 / 0.65 fC/ps |
| PFD width difference per ps at 20 ps (pfd) | typ / slow / fast | 1.47 / 2.01 / 1.27 | 1.16 / 1.23 / 1.13 |
| Overlap (pfd) | typ / slow / fast | 163.4 / 176.3 / 140.3 ps | 160.0 / 195.9 / 127.8 ps |
| Overlap (pfd) | ss_cold / ff_hot | 186.7 / 153.1 ps | 195.8 / 145.3 ps |
| Zero-phase charge ratio, 0.3 V (cp_charge) | typ / slow / fast | 0.21 / 0.29 / 0.33 | 0.35 / 0.57 / 0.38 |
| Zero-phase charge ratio, mid-window | typ / slow / fast | 0.59 / 0.27 / 0.67 | 0.11 / 0.08 / 0.25 |
| Zero-phase charge ratio, vdd - 0.3 V | typ / slow / fast | 0.39 / 0.68 / 0.40 | 0.70 / 0.55 / 0.95 |

With the wider state inverters every gain at slow and fast lies within 23 % of the typ gain at the same point, against a factor of up to 3.5 before. The gain falls at typ as well, by about 30 %, so the loop model's fits and the band-code pump table must be rerun with any fix of this kind. The amplifier, bias and filter benches do not contain the PFD, so their figures are unchanged.

The fix is not complete, because the overlap at slow is 195.9 ps against the limit of 180 ps. Once the output chain settles, the overlap follows the reset loop. Its ratio between slow and fast is 1.48 with the 1.2 um resistor (221.4 and 149.5 ps) and rises to 1.53 with 0.8 um (195.9 and 127.8 ps), because the resistor's rc is the part of the loop that spreads least. The window allows a ratio of 1.5 only with the fast end at 120 ps, so no resistor length meets both ends. The zero-phase charge at fast and vdd - 0.3 V also comes close to its limit (0.95). At the ss_cold crossing the overlap is 195.8 ps with the fix (186.7 ps before).

## Open

A reset loop with a smaller spread over the corners is needed before the state inverters can be widened, for example one in which the resistor's rc is a larger share of the loop than the gate delays. Widening the pump's NOR and NAND gates (series PMOS of the NOR from 4 um to 8 um and its NMOS from 1 um to 2 um, series NMOS of the NAND from 2 um to 4 um and its PMOS from 2 um to 3 um) lowers the zero-phase charge ratio at fast to 0.25, 0.15 and 0.58 with the PFD change above, and the held gain at mid-window to 0.56, 0.54 and 0.60 fC/ps at typ, slow and fast. That change was run only in these two benches.
