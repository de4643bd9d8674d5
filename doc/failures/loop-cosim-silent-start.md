# Co-simulation that never started

In the first d_cosim trial the modulator's compiled file was named without its `.vvp` extension. ngspice printed "Unable to open input file", warned about mismatched port counts, ran the whole transient with the logic outputs stuck low, and exited with status 0. The loop benches now fail on any such message in the ngspice log, and the count check fails when the modulator logs fewer ratios than it needs.
