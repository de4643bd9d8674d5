# Zero-phase charge at slow raised by the PFD output chain wiring

In the first drawn PFD every drain left its device on the far side, next to the rail, and came back along the device on an M2 column to its track in the channel. The channel held eight tracks and was 5.7 um high. The nodes of the output chain (upq, upn, upt and their dn twins) each carried 8.0 to 8.7 fF of wiring, against the 1 fF or less that the schematic's estimated wire loads gave them, and upn and upt were coupled by 2.6 fF.

With that extracted PFD the cp_charge bench at slow gave a `charge_ratio` of 1.12 at 0.3 V and 1.27 at vdd - 0.45 V, where the schematic gave at most 0.55. The same deck with only the output chain's wiring capacitors deleted from the extracted netlist gave 0.28 at 0.3 V, so the chain caused it and the reset loop did not.

## Fix

The inverters and the pass gate of the output chain and of the input buffers carry their drains straight across the channel on M1, from the nmos drain to the pmos drain. The gate contact of each inverter sits beside its source strip, away from the drain, and the inverters are placed at a pitch of 1.7 um. The tracks are 0.2 um wide at a pitch of 0.42 um, so the channel is 3.9 um high. The state nodes cross the axis on tracks that are free there, and ref, fb and the four outputs are pads on M3 over their own devices instead of tracks to the cell edge. The output chain nodes now carry 4.6 to 5.3 fF, and upn and upt are coupled by 1.05 fF.

The faster chain lengthened the measured overlap. With the first form of this fix and the reset resistor at 1.65 um the pfd bench gave 183.4 ps at slow on the extracted netlist, over the 180 ps limit, and the resistor was shortened to 1.5 um. A shorter overlap at slow raises the zero-phase charge at the ends of the window (at 0.3 V, 0.77 with 1.65 um and 0.87 with 1.5 um on that form), so the resistor is kept as long as the overlap window allows. After rst moved to the lowest track (see the note on the PFD balance point) the resistor became 1.75 um.

## Result

Extracted PFD of the final layout, every other block on its schematic (pfd and cp_charge benches):

| Corner | Overlap (ps) | Largest `charge_ratio` | Voltage of the largest |
| --- | --- | --- | --- |
| typ | 158.26 | 0.45 | vdd - 0.45 V |
| slow | 174.15 | 0.83 | vdd - 0.45 V |
| fast | 129.28 | 0.36 | 0.45 V |

The schematic with its estimated wire loads and the 1.65 um resistor gave 155.93, 169.98 and 128.93 ps, and a largest `charge_ratio` of 0.40, 0.55 and 0.54.

## Side effect

The pending rows on the charge at 100 ps move on the extracted PFD (cp_charge, same runs). With fb 100 ps early the ratio is 0.79, 0.90 and 0.74 at typ, slow and fast, against 0.81, 1.00 and 0.72 on the schematic, and with fb 100 ps late it is 0.84, 0.85 and 0.78 against 0.84, 0.85 and 0.70. At typ the pfd bench gives a width difference of 117.6 ps for a 100 ps error on the drawn PFD against 125.9 ps on the schematic, while the mean difference for a 1 ps error is 1.21 and 1.25 ps, so the early case at typ now falls under 0.8.
