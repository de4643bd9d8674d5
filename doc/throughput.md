# Simulator throughput

The loop benches are the longest runs of the project, so their cost is recorded here from the CI run of the first closed loop (`.ci/run` on a clean clone, 8 cores, ngspice 45 with one thread a run). CPU time is ngspice's own transient analysis time for the one run named. All figures are from schematic netlists.

## Whole transistor deck

The whole deck holds 846 transistors of the IP, about 40 more in the kit's buffers that model the logic's drivers, and the modulator in d_cosim. It runs with a 2.7 ps maximum step, which the 7.5 GHz tank needs for 50 steps a cycle.

| Run (loop_tran) | Corner | Simulated | Time points | CPU | Time points a second |
| --- | --- | --- | --- | --- | --- |
| open-loop preset, three reference cycles | typ | 31 ns | 13,012 | 10.1 min | 21.6 |
| closed loop after the 100 ps step, 12 reference cycles | typ | 103 ns | 42,886 | 31.3 min | 22.8 |
| open-loop preset, three reference cycles | fast | 31 ns | 15,935 | 11.8 min | 22.5 |
| closed loop after the 100 ps step, 12 reference cycles | fast | 103 ns | 53,384 | 38.1 min | 23.4 |

At about 23 time points a second, 25 reference cycles (214 ns) would take about 65 minutes a corner, over the 30 minutes allowed, so `loop_tran` runs 12 cycles after the step. That covers the count over the first ten cycles with one cycle to spare on each side. At slow the transistor MMD gives no division, and `loop_tran` stops after its preset run.

## Settling run

`loop_settle` replaces the oscillator, divide-by-2 and MMD with a d_osc phase integrator and a behavioural MMD, so its step follows the circuit's edges and the oscillator's half-period events rather than the tank. The remaining transistors (DTC, PFD, pump, amplifier, bias, filter and BBPD) still set the cost.

| Run (loop_settle) | Corner | Simulated | Time points | CPU |
| --- | --- | --- | --- | --- |
| closed loop from 200 ps | typ | 1.6 us | 66,912 | 25.2 min |
| closed loop from 200 ps | fast | 1.6 us | 68,930 | 25.7 min |

The fits that come first (oscillator at five points, MMD, DTC at three codes, pump charge at two trim codes) take about 5 minutes more in each bench.

## CI

CI runs every bench at three corners side by side, the loop benches first. The whole `.ci/run` took 58 minutes (3491 s) on 8 cores, set by `loop_tran` at the fast corner. That is over the 30-minute aim and inside the 120-minute limit.
