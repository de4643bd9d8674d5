# Divide-by-2 swing under the MMD and gate loads at the slow corner

The divide-by-2 was sized against 20 fF a side, where it gave 0.396 V of differential swing (half the peak-to-peak difference of ip and in) at the slow corner (ss, 1.14 V, 125 C) and 0.58 V at the typical corner. In the loop the I outputs carry the clock buffer of the first MMD cell (8 um a side) and the output gate, whose clock buffer, gating latch and gated pair put about 28 um of gate and 10 fF of wire on each side. With these loads the swing at the slow corner fell to about 0.19 V in the oscillator chain, and the MMD stopped dividing.

The latch current is not set by the clock bias alone. The clock devices are driven nearly as switches by the 0.58 V tank swing, so the current follows the on-resistance of the stack and falls from 3.30 mA at the typical corner (20 fF loads) to 2.38 mA at the slow corner (real loads). With the larger load capacitance the outputs no longer settle within one clock half-period, and the 12 um data and latch pairs had too little gain to restore the level. Smaller pairs made it worse (8 um pairs stopped toggling at the slow corner), and a constant-swing replica bias of the clock pairs moved the slow current by only 2 %, because the replica sets the quiescent point and not the switched current.

The data and latch pairs were widened to 16 um, the width of the clock devices, and the clock reference resistor was shortened from 19 um to 8 um, which raises the reference from about 115 uA to about 240 uA at the typical corner. With the wider pairs alone and a 12 um resistor (175 uA) the swing at the slow corner reached 0.304 V, but the MMD still stopped after its first division. The port list is unchanged.

| Figure, real loads, 8.06 GHz clock | Before | Wider pairs, 175 uA | Wider pairs, 240 uA |
| --- | --- | --- | --- |
| Swing at slow | 0.204 V | 0.304 V | 0.351 V |
| Current at slow | 2.38 mA | 2.88 mA | 3.19 mA |
| MMD divides at slow (29, 30, 31 at 4.03 GHz) | no | no | yes |
| Swing at typical | | 0.456 V | 0.509 V |
| Current at typical | | 3.81 mA | 4.26 mA |
| Current at fast | | 4.79 mA | |

At 4.26 mA the divide-by-2 takes 5.1 mW at the typical corner, above its 4 mW share of the power budget. The MMD result before the change is from the oscillator chain at the slow corner, where fb rose once and then stayed high. The final slow figures come from the div2 testbench (swing over 12 ns to 14 ns of the 8.06 GHz run, current over the 7.68 GHz run). The other figures were taken from its netlist cut to 10 ns of the 8.06 GHz clock, over the last 2 ns.
