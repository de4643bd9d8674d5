# Modulator setup at the slow corner

The logic misses setup at the slow corner of the OpenROAD flow on one fb-clocked path group. The modulator computes the next residue, multiplies it by the 12-bit gain, adds the requantisation error, saturates, adds the trim dither and saturates again, all between two fb edges. After routing this path is about 8.6 ns long at slow with the 5 % late derate (some 35 gates from the swap synchroniser or the residue register to `dtc_code`), against the shortest fb period of 7.552 ns. The fast corner meets it with margin.

The repair steps after clock tree synthesis and global routing upsize and rebuffer the path but leave it more than a nanosecond short. The fb period and the derate are held as they are.

| Attempt | Run | Worst setup slack at slow |
| --- | --- | --- |
| 35 % utilization, placement density 0.6 | flow script by hand, 22 December | -1.43 ns (routed, RCX) |
| Booth multiplier (`synth -booth`) and ABC aimed at 5 ns | flow script by hand, 22 December | -1.51 ns after the clock tree, against -1.32 ns without, so it was stopped before routing |
| 30 % utilization, placement density 0.55 | `signoff sim ... flow`, 22 December | -1.27 ns (routed, RCX), routing 2.5 minutes longer |
| 35 % utilization, density 0.6, synchroniser exceptions limited to the crossing synchronisers | `signoff sim ... flow`, 22 December | -1.52 ns (routed, RCX) |

The path could only be met in the RTL. The modulator now keeps the residue and carry of the next edge in registers of their own, formed an edge ahead, so the gain product starts from a register and the 16-bit sum and the word multiplexer leave the path. A new word reaches the residue one edge later, and the residue and carry stay consistent with each other, so the DTC still cancels the residue that the MMD's ratio leaves. The logic bench passed with no failures on the changed logic (`benches/logic.sh`, 22 December), and the flow bench then gave a worst setup slack of 0.408 ns at slow and 2.316 ns at fast (`signoff sim ... flow`, 22 December), and 0.166 ns and 2.266 ns after the pump table was regenerated for the binary oscillator bank.
