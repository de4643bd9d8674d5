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

## Attempts

Each attempt was run on copies of the circuits with the pfd and cp_charge benches (schematic, corner supply, pump code 14, trim code 8). The gain is the cp_charge bench's charge per ps at 1 ps of error, mid-window.

| Attempt | Change | Overlap typ / slow / fast | Gain typ / slow / fast | Result |
| --- | --- | --- | --- | --- |
| 1 | State inverters 2 um by 4 um, reset resistor 0.8 um | 160.0 / 195.9 / 127.8 ps | 0.62 / 0.64 / 0.65 fC/ps | Gain even, overlap at slow over 180 ps, since the reset loop now sets it and spreads 1.53 times from fast to slow |
| 2 | Attempt 1 with the pump's NOR and NAND widened, state inverters 3 um by 6 um, and an NMOS from each state output to ground on rst (5 um), resistor 0.65 um | 153.3 / 176.6 / 124.8 ps | 0.63 / 0.80 / 0.67 fC/ps | The direct clear skips two stages of the loop, but it conducts on the rst ramp before the later side's state output has settled at slow, so the gain at slow is 1.27 times typ. With a 4 um clear and a 0.8 um resistor the gain is even (0.57 / 0.60 / 0.62) and the overlap at slow is 192.1 ps |
| 3 | Pump's NOR and NAND widened, state inverters 3 um by 6 um, reset loop of the same topology with faster gates and a 1.65 um resistor | 155.9 / 170.0 / 128.9 ps | 0.65 / 0.76 / 0.75 fC/ps | Kept |

Attempt 3 is the design. The reset loop's changes and the paths that failed along it are in the failure note on the spread of the PFD reset loop. The pump's switch drive now has a NOR of 8 um series PMOS and a 2 um NMOS, and a NAND of 4 um series NMOS and 3 um PMOS, so both switch gates settle within the overlap at slow.

With attempt 3 the gain at slow and fast is within 17 % of typ (2.6 times before), and the zero-phase charge ratio of the cp_charge bench is at most 0.74 at typ, slow and fast. The gain at typ falls from 0.87 to 0.65 fC/ps, so the loop model's fits and the band-code pump table were rerun, now from all three corners.

## Open

At the ss_cold crossing the zero-phase charge ratio at vdd - 0.3 V is 1.30 (0.97 with attempt 1), because the overlap there is shorter than before (176.8 against 195.8 ps) and the pump's charge near the top of the window rises as the overlap falls.
