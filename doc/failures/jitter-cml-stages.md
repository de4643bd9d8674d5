# CML stages held balanced at their crossing

The jitter estimate now covers the /2, the output gate's clock path, the first MMD cell's clock buffer, the retimer's CML latches and the oscillator's common-mode flicker. Until now no bench held a CML pair at its crossing, and the oscillator's ISF was taken from differential kicks alone.

## Edge run

The chain fit run of the model bench (the oscillator with its real /2, MMD and gate loads, gate enabled) also writes the nodes of these stages. `dpc_noise levels` walks back from the last rise of `clk_out` for the gate and of `fb` for the retimer latches, each stage's crossing being the last one before the next stage's. The /2 and the MMD clock buffer are read at their own last rise. A pair crosses where its differential voltage is zero, and a single node at mid-rail.

## Held pairs

Each pair is copied from the run's netlist with its internal nodes as ports. Its inputs and its clock or tail are held at the levels they had when the pair crossed, and both outputs are tied through 1 H to the pair's common level at that moment. The inductors carry the slewing current at the operating point but leave the outputs free above a few hundred hertz, so `.noise` gives the pair's own differential output voltage. Its density over the squared differential slew rate of the chain run is the stage's timing density. The gate's converter and inverters are single nodes and are held at mid-rail through the 1 Ohm bench resistor, as the DTC and PFD stages are. Each gate stage has a deck of its own, because one deck of all six copies needed gmin stepping at every operating point and took 28 s.

## Paths

The gate is outside the loop. Its edges are sampled at the output rate (3.752 GHz) and added at the output unfiltered. The /2 clocks both the gate and the MMD, so it is counted twice, at the output unfiltered and at the retimer through L/(1+L). In band the loop would cancel most of its flicker at the output, so this errs high. The MMD clock buffer and the retimer latches go through L/(1+L) with the other reference-side edges.

At slow the retimer's master crosses about 40 ps after the clock's falling crossing, and the slave follows it about 43 ps later, before its own clock has crossed. Both latches therefore set the fb edge, and the slave, which moves at only 1.3 V/ns against its keep pair, is the largest single stage of the estimate.

| Stage | Slew (V/ns) or window (ps) | Jitter (fs an edge) |
| --- | --- | --- |
| /2 output latch | 9.42 V/ns | 66 |
| gate drive pair | 7.73 V/ns | 92 |
| gate converter | 46 ps | 152 |
| gate `buffer1` | 80 ps | 76 |
| gate `buffer2` | 57 ps | 61 |
| gate `buffer3` | 49 ps | 29 |
| gate output driver | 45 ps | 23 |
| MMD clock buffer | 8.97 V/ns | 102 |
| retimer master | 7.07 V/ns | 199 |
| retimer slave | 1.30 V/ns | 1570 |

## Oscillator common mode

A DC current of 20 uA into both tank nodes, and then out of them, moves the oscillator by -3.77 ppm/uA at slow in band 27, read from two 6 ns runs as the pushing runs are. That cycle mean of the common-mode ISF multiplies the flicker excess of the common-mode current at each of the 24 bias points of the differential ISF (474 pA/rtHz into each node at 10 kHz at the first point), held without the coil, which carries no common-mode current. The white common-mode part is left out, since it needs the common-mode ISF over the cycle from a second kick run of about a minute.

## Result

The figures above and below come from the model bench at slow through `signoff sim` on 23 December, with the PFD, pump, amplifier, bias and filter extracted and the rest schematic (model estimate). `jitter_ps` is 0.819 ps against the limit of 1.5 ps. The new sources give 21 fs (/2), 57 fs (gate), 26 fs (MMD clock buffer) and 42 fs (oscillator common mode) at the output, and the retimer latches raise the retimer's share from 564 fs to 680 fs. The added runs take about 17 CPU seconds at slow.

## Left out

The gate's opposite converter and restore inverter, which drive the other half of `buffer1`, are not held (their inputs are, in the `buffer1` stage). The gate's synchroniser and gating latch set no clock edge. The estimate is still made at slow alone (see "DTC supply runs at typ hold another code").
