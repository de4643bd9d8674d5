# Edge stages held at their input's real level

The jitter estimate was extended from the first stage of each edge to the DTC sharpener stages, the PFD flip-flop stages up to `up`, and the MMD retimer's converter (`cv_out` and `cv_b`). Each node is held at mid-rail through the 1 Ohm noiseless bench resistor, as for the first stages.

## Cause

Holding a stage's input at its rail, as is done for the first stages, overstates the slewing current wherever the input is itself slow. At the slow corner (DTC at code 127) the ramp still stands at 0.48 V when `sharp1` crosses mid-rail, 107 ps after the ramp itself crossed. Its pull-up is then far from fully on and the pull-down still conducts. The later stages are nearer their rails (`sharp1` at 1.05 V and `sharp2` at 0.12 V when their loads switch), and so are the PFD's `upq` and `up` inputs (0.27 V and 0.23 V).

In the retimer, an operating point of the copy with the clock standing still found the master latch at its balanced point (both outputs at 0.97 V), even from a nodeset on one side, so the converter saw no input at all and its output carried 1.3 uA. The copy also took its tail bias from a bench source at half the supply, while the first MMD cell's replica gives 0.71 V at slow, so the converter's tail was starved.

## Fix

The edge runs now write every stage's node. `dpc_noise levels` reads each input's value at the moment its node first crosses mid-rail after the edge starts, and a second deck holds each input there through a port of the cell copy. The window of each stage runs from its own input's crossing to its node's crossing. The figures of the first stages do not change, because their input is the edge's start.

The retimer copy drives `master_p` low and `master_n` high through two more ports, so the slave stands after the edge, and takes its bias from a first MMD cell in the same deck. The converter's windows come from the node capacitance, as for `fbb` and `fb`. That capacitance is read at 100 MHz with the next stage at its highest Miller gain, which errs high.

| Stage | Input level (V) | Current (uA) | Window (ps) | Jitter (fs an edge) |
| --- | --- | --- | --- | --- |
| DTC `sharp1` | 0.484 | 56 | 107 | 576 |
| DTC `sharp2` | 1.048 | 177 | 94 | 168 |
| DTC `out` | 0.119 | 337 | 60 | 117 |
| PFD `upy` | 1.126 (`refi`) | 172 | 138 | 174 |
| PFD `upq` | 0.273 | 264 | 97 | 219 |
| PFD `upn` | 0.979 | 266 | 75 | 116 |
| PFD `up` | 0.231 | 237 | 31 | 100 |
| retimer `cv_out` | slave switched | 32 | 503 | 1443 |
| retimer `cv_b` | `cv_out` low | 126 | 100 | 422 |

These come from the model bench at slow (`signoff sim`, 22 December, PFD extracted and the rest schematic), model estimate. The sharpener's first stage now carries more than the ramp (298 fs), and the retimer's converter is the largest single stage of the estimate. Through the loop the DTC edges give 150 fs at the output (66 fs before), the PFD edges 126 fs (77 fs) and the retimer edges 333 fs (32 fs).
