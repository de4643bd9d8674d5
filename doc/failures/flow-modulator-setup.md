# Modulator setup at the slow corner

The logic misses setup at the slow corner of the OpenROAD flow on one fb-clocked path group. The modulator computes the next residue, multiplies it by the 12-bit gain, adds the requantisation error, saturates, adds the trim dither and saturates again, all between two fb edges. After routing this path is about 8.6 ns long at slow with the 5 % late derate (some 35 gates from the swap synchroniser or the residue register to `dtc_code`), against the shortest fb period of 7.552 ns. The fast corner meets it with margin.

The repair steps after clock tree synthesis and global routing upsize and rebuffer the path but leave it more than a nanosecond short. The fb period and the derate are held as they are.

| Attempt | Run | Worst setup slack at slow |
| --- | --- | --- |
| 35 % utilization, placement density 0.6 | flow script by hand, 22 December | -1.43 ns (routed, RCX) |
| Booth multiplier (`synth -booth`) and ABC aimed at 5 ns | flow script by hand, 22 December | -1.51 ns after the clock tree, against -1.32 ns without, so it was stopped before routing |
| 30 % utilization, placement density 0.55 | `signoff sim ... flow`, 22 December | -1.27 ns (routed, RCX), routing 2.5 minutes longer |
| 35 % utilization, density 0.6, synchroniser exceptions limited to the crossing synchronisers | `signoff sim ... flow`, 22 December | -1.52 ns (routed, RCX) |

The path could only be met in the RTL. The modulator now also forms a copy of the next residue (the present sum plus the word) an edge ahead, and the gain product starts from that register, so the 16-bit sum and the word multiplexer leave the path. Its residue and carry are formed as before. A first version that took the residue itself from the register ahead met timing as well (0.166 ns at slow, 2.266 ns at fast) but moved the step correction of loop_tran (failure note on the step correction after the modulator was pipelined).
