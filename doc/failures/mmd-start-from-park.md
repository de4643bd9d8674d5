# MMD first cell does not start after park at the slow corner

The oscillator chain was started from park with the divide-by-2, the MMD and the output gate as its loads. At the slow corner (ss, 1.14 V, 125 C) fb rose once at 19.9 ns and then stayed high, so the chain fit failed. The mmd and div2 testbenches passed at the same corner, because both begin with the first cell's bias at its operating point and with a clock of full swing from the first cycle. The divide-by-2 was not the cause. Its swing in the chain (0.37 V at the slow corner, 3.72 GHz) is that of its own testbench (0.35 V).

Two faults of the first cell combined. Park holds the bias node at ground. After release the replica amplifier charged its 600 fF capacitor with about 50 uA, and the two clock coupling capacitors through 10 kOhm. The DC level of the latch clocks came within 20 mV of its final value only 32 ns after release at the slow corner. The second fault is a balanced state. When the clock swing grows over about 2 ns, as the oscillator's does after park, both latches of the cell stay balanced (master outputs within 20 mV of each other) and the cell does not divide. With 6 um hold pairs the loop gain was too low to leave that state, so at the slow corner it lasted to the end of every run. With the bias already settled and the clock growing over 3 ns, the cell stayed balanced for 12 ns with 6 um hold pairs and divided within 4 ns with 10 um pairs.

The replica amplifier now runs at eight times its reference current (8 um tail and input pair, 16 um mirror), the bias capacitor is 150 fF, and the clock feed resistors are 3.3 kOhm. The hold pairs of both latches are 10 um wide. The divide-by-2, the oscillator and the port list are unchanged.

| Figure | Corner | Before | After |
| --- | --- | --- | --- |
| Bias within 20 mV of final after park release, cell alone | slow | 26.9 ns | 5.9 ns |
| Clock level within 20 mV of final after park release, cell alone | slow | 31.7 ns | 7.5 ns |
| fb rises after restart, chain at band 32, mid-window | slow | 19.9 ns only | 6.0, 15.6, 23.6 ns |
| Steady fb high time, chain at band 32, mid-window | slow | none | 4.29 ns (16 periods) |
| Same | typical | 3.45 ns (13 periods, first division only) | 4.27 ns (16 periods) |
| Same | fast | 3.55 ns (13 periods, first division only) | 4.50 ns (16 periods) |
| MMD current, mmd testbench | typical | 4.62 mA | 4.82 mA |
| Same | slow | 3.48 mA | 3.62 mA |
| Same | fast | 5.77 mA | 6.03 mA |

After the fix the chain divides by 30 at bands 25 and 32 at the ends and the middle of the control window at every corner. The chain fit succeeds in each of these runs. The mmd testbench now also starts from park with a clock that grows over 2 ns. It requires fb to repeat after 29 input periods and rise twice in 58 periods from 12 ns on (start_ratio_error). At the slow corner this figure is 1 with the old cell and 0 with the new one.

The first division after restart is irregular in the chain deck, because restart ends there before the first cell runs, so the synchroniser never resets the later cells. In the loop, wake waits 64 reference periods before restart, and the cell runs long before that.
