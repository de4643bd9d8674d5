# MMD bench operating point at the cold crossing

At the ss_cold crossing (ss, 1.14 V, -40 C, passives bcs) the first part of the mmd testbench (ratios, fb high time and park) stopped before its transient. Its operating point, taken with the divider running and park low, did not converge. Gmin stepping and source stepping both failed, and the transient operating point ended with every node of the divide-by-2 and the MMD at NaN. The start-from-park part of the same deck converged at that corner.

The failure lies in the testbench's operating point rather than in the divider. The same first cell divides 29, 30 and 31 at ss_cold under the div2 bench, and its start from park divides right there.

## Attempts

| Attempt | Result |
| --- | --- |
| Nodeset on the divide-by-2's clock bias node (xdivider.ckbias) | No convergence at ss_cold, ngspice names a driver node (xdriver0.mid) next. |
| Initial conditions on the divide-by-2 outputs at vdd and vdd - 0.4 V in place of 1.2 V and 0.8 V | No convergence at ss_cold. |
| Both parts start parked and release park at 0.2 ns | Converges and meets every row at ss_cold (fb_high 4.54 ns). At slow the first counted division is one period off (ratio_error 1) and the eighth fb edge is missing. The first cell's bias settles about 6 ns after park release at slow (failure note on the MMD first cell after park at the slow corner), while restart ends at 2 ns. Rejected, because it changes what the bench measures at slow. |
| 1 Tohm from every node to ground (rshunt=1e12) | The operating point converges at ss_cold by dynamic gmin stepping, and the bench meets every row there (table below). At typ and slow it gives the figures of the CI run. At fast the operating point then fails in the same way as before at ss_cold. |
| 10 Tohm from every node to ground (rshunt=1e13) | The operating point converges at fast and fails at ss_cold. |
| 100 Gohm from every node to ground (rshunt=1e11) | Fails at fast. |
| Initial conditions on every MMD latch in place of the nodeset on the first cell (first cell om, o, pm and prev, retiming master and slave, 1.1 V and 0.8 V), the same as the loop decks use | Converges at all five corners and meets every row (table below). The figures at typ, slow and fast equal those of the CI run. Kept. |

## Fix

The bench now starts every latch of the MMD from a defined state with `.ic`, as the loop decks do after design review row R3-23. With the clock balanced at the operating point each CML pair otherwise sits at its metastable middle, and the nodeset on the first cell's divider latch alone did not hold at ss_cold. The initial conditions are written by one shell function shared by the mmd bench and the loop decks, and they take the place of the deck's nodeset when the bench writes its two decks.

The operating point of the first part converges by dynamic gmin stepping at typ, slow and ff_hot. At fast and ss_cold both gmin methods fail and source stepping completes. The figures at typ, slow and fast equal those of the CI run to every printed digit, so the transient that is measured is unchanged.

ngspice only warns about an `.ic` or `.nodeset` on a node that does not exist and runs on without it. The initial conditions name internal nodes by hand, so every command bench now fails when a deck's log holds that warning.

## Runs with the latch start

| Figure | Limit | typ | slow | fast | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| ratio_error (cycles) | 0 | 0 | 0 | 0 | 0 | 0 |
| fb_high_ns | at least 3 | 3.895 | 4.445 | 3.951 | 4.539 | 3.771 |
| fb_low_ns | no row | 3.301 | 2.750 | 3.245 | 2.657 | 3.424 |
| t_clk_fb_ps | no row | 143.9 | 96.8 | 246.2 | 234.5 | 208.0 |
| i_mmd_ma | no row | 4.666 | 3.484 | 5.897 | 4.260 | 3.992 |
| park_edges | 0 | 0 | 0 | 0 | 0 | 0 |
| i_park_ua | no row | 0.619 | 0.994 | 0.471 | 0.475 | 3.317 |
| start_ratio_error (cycles) | 0 | 0 | 0 | 0 | 0 | 0 |

These are `signoff sim mmd` runs of 23 December on commit 9de1d92, on the schematic, with the crossing configurations at ss_cold and ff_hot. The CI run of 23 December on commit da9112f, whose circuits are the same, gave identical figures at typ, slow and fast.

## Runs with rshunt=1e12

| Figure | Limit | typ CI | typ | slow CI | slow | ss_cold |
| --- | --- | --- | --- | --- | --- | --- |
| ratio_error (cycles) | 0 | 0 | 0 | 0 | 0 | 0 |
| fb_high_ns | at least 3 | 3.890 | 3.890 | 4.446 | 4.446 | 4.539 |
| fb_low_ns | no row | 3.305 | 3.305 | 2.750 | 2.750 | 2.657 |
| t_clk_fb_ps | no row | 149.4 | 149.4 | 98.3 | 98.3 | 238.4 |
| i_mmd_ma | no row | 4.821 | 4.821 | 3.617 | 3.617 | 4.413 |
| park_edges | 0 | 0 | 0 | 0 | 0 | 0 |
| i_park_ua | no row | 0.623 | 0.623 | 0.983 | 0.983 | 0.479 |
| start_ratio_error (cycles) | 0 | 0 | 0 | 0 | 0 | 0 |

The CI columns are the CI run of 22 December on commit cbd309e, whose circuits are those of the other columns. The other columns are `signoff sim mmd` runs of 22 December with the option added to the deck. All are on the schematic.
