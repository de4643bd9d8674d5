# Edge noise read at the switching threshold

The jitter estimate needs the device noise of the DTC and PFD edges as timing. The first cut biased a copy of each block with its input source at the point where one internal node sat at mid-rail (a bisection of the input), ran `.noise` on that node from 1 kHz to 100 GHz and divided the rms voltage by the node's slope in a transient. At the slow corner (schematic, DTC at code 127) it read 1.31 mV at the ramp, 20.6 mV at the first sharpener stage, 0.32 V at the second and 5.11 V at the output.

## Cause

At a static threshold bias both devices of the driving stage are in saturation, so the node sees the full output resistance of the stage and its noise spectrum is flicker with a pole near 10 MHz. A switching edge never sits there: the input has already reached its rail and one device carries the slewing current alone. Each later stage also amplifies the noise of the stages before it by its small-signal gain, which is what the 5.11 V at the output shows. The ramp alone would have given about 0.75 ps an edge.

## Fix

Each stage is now held at mid-rail through a 1 Ohm noiseless bench resistor while its input stands at the value after the edge. A copy of the cell is taken from the run's own netlist with the node as an extra port, so the extracted cell serves once it is merged. The hold then carries the slewing current, and `.noise` of that current gives the charge noise over the edge's window (from the input's crossing to the node's), integrated from 10 kHz. The timing error is that charge over the slewing current. The DTC ramp at code 127 reads 298 fs an edge at slow over a 539 ps window at 0.45 mA, and the PFD input stages 133 and 203 fs on each input.

No bench source reaches the input of the MMD retimer's fb driver, so its copy takes the driving node as a port too and holds it at its rail. The window of those two stages is the held current slewing the node's capacitance to mid-rail, the capacitance read from the hold's admittance at 100 MHz (50 fF on fbb and on fb, 103 and 102 fs).

The later DTC sharpener stages, the PFD flip-flop stages and the retimer's converter were added later in the same way, each with its input held at the level it had when the node crossed (see "Edge stages held at their input's real level"). The CML latches of the retimer, the /2 and the output gate came later as pairs held balanced (see "CML stages held balanced at their crossing"), and the flicker part of every edge is now counted in band (see "Edge flicker counted in band").
