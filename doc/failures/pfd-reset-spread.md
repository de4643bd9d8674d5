# PFD reset loop spreads too much over the corners

With the state inverters at 2 um by 4 um and the pump's NOR and NAND gates widened, the PFD and pump charge gain is even over the corners, but the overlap follows the reset loop. With the reset resistor (rhigh, 0.5 um wide) at 0.8 um the overlap was 160.0 ps at typ, 195.9 ps at slow and 127.8 ps at fast, against the window of 120 to 180 ps. No resistor length meets both ends, because the gates of the loop spread more than the resistor.

## Cause

The overlap is a gate part G plus a part that grows with the resistor length. Both were found from two resistor lengths at each corner (pfd bench, schematic). With 3 um NOR pull-ups, 5 um release devices and 3 um set stacks, G was 145.8 ps at slow and 85.3 ps at fast, and the length part was 62.6 and 53.2 ps per um.

In a zero-error cycle at slow the loop took 64 ps from dny falling to the NOR output rising, 43 ps on the resistor, 49 ps to clear upx and 57 ps to raise upy. At fast the same steps took 30, 41, 30 and 33 ps. The NOR is the step that spreads most, because its series pull-ups only turn on once the state node has fallen well below half the supply, and their on-resistance adds to rhigh.

## Fix

The loop keeps its topology. Its gates were made faster, and a longer resistor makes up the overlap:

| Device | Before | After | Reason |
| --- | --- | --- | --- |
| NOR pull-ups xm25 to xm28 | 3 um | 8 um | on-resistance in series with rhigh |
| Release xm12, xm18 | 5 um | 14 um, two fingers | upy rises sooner in the reset |
| Set stacks xm13, xm14, xm19, xm20 | 3 um | 1.5 um | less fight with the release device |
| State inverters xm21 to xm24 | 1 um by 2 um | 3 um by 6 um | the output stage settles inside the overlap |
| Reset resistor xr_rst | 1.2 um | 1.65 um | sets the overlap |

The pump's NOR and NAND gates were widened at the same time, as the note on the PFD and pump charge gain at the slow corner describes. G fell to 62.1 ps at slow and 43.6 ps at fast (from 1.0 um and 1.65 um resistors).

| Figure | Corner | Before (0.8 um resistor) | After |
| --- | --- | --- | --- |
| Overlap (pfd) | typ / slow / fast | 160.0 / 195.9 / 127.8 ps | 155.9 / 170.0 / 128.9 ps |
| Overlap (pfd) | ss_cold / ff_hot | 195.8 / 145.3 ps | 176.8 / 130.0 ps |
| Gain at 1 ps, mid-window (cp_charge) | typ / slow / fast | 0.559 / 0.543 / 0.655 fC/ps | 0.654 / 0.760 / 0.747 fC/ps |
| Zero-phase charge ratio, 0.3 V (cp_charge) | typ / slow / fast | 0.27 / 0.63 / 0.25 | 0.37 / 0.55 / 0.25 |
| Zero-phase charge ratio, mid-window | typ / slow / fast | 0.02 / 0.17 / 0.15 | 0.17 / 0.73 / 0.10 |
| Zero-phase charge ratio, vdd - 0.3 V | typ / slow / fast | 0.48 / 0.29 / 0.58 | 0.59 / 0.74 / 0.57 |
| Gain at 1 ps, mid-window (cp_charge) | ss_cold / ff_hot | 0.573 / not run fC/ps | 0.691 / 0.649 fC/ps |
| Zero-phase charge ratio, 0.3 V / mid / vdd - 0.3 V (cp_charge) | ss_cold | 0.30 / 0.41 / 0.97 | 0.41 / 0.90 / 1.30 |
| Zero-phase charge ratio, 0.3 V / mid / vdd - 0.3 V (cp_charge) | ff_hot | not run | 0.78 / 0.20 / 0.44 |
| PFD width difference per ps at 1 ps (pfd) | typ / slow / fast | 1.17 / 1.24 / 1.18 | 1.25 / 1.37 / 1.19 |

The zero-phase charge at the ss_cold crossing exceeds the trim reach at vdd - 0.3 V (ratio 1.30 against 0.97 before). The overlap there is 176.8 ps against 195.8 ps before, and the pump's charge at the top of the window rises as the overlap falls. With a 1.7 um resistor the ratio is 1.23 at 179.8 ps of overlap, so no length inside the overlap window clears it.

## Paths that failed

Every path below was run on copies with the pfd bench (overlap in ps at typ, slow, fast) and, where stated, the cp_charge bench.

- Clear devices xm11 and xm17 widened to 8 um. The load on rst grows, and G rose to 164.5 ps at slow and 95.6 ps at fast.
- Set stacks widened to 6 um. The release device fights the stack for longer, and G rose to 172.9 and 99.2 ps.
- NOR pull-ups at 6 um, release devices at 10 um and set stacks at 1.5 um, with a 1.6 um resistor. The overlap was 170.2 ps at slow and 130.4 ps at fast, but the output chain did not settle in the shorter overlap at slow, so the gain at slow was 0.863 fC/ps against 0.649 at typ (1.33 times).
- The same with the pump's NOR at 12 um by 3 um and its NAND at 4 um by 6 um. The larger load on the PFD outputs raised the slow gain to 0.877 fC/ps.
- NOR pull-ups at 10 um and release devices at 16 um with a 1.85 um resistor. The overlap was 157.3, 166.6 and 131.0 ps, but the gain at slow was 0.851 fC/ps against 0.685 at typ (1.24 times) and the zero-phase charge ratio at slow rose to 0.87 at mid-window.

A smaller gate part lowers the overlap at slow, and the output chain then has less time to settle there, so the gain at slow rises. The design above is the point where both the overlap and the gain meet their limits with some margin.
