# DTC delays from a long time step

The model bench measures the DTC delay at all 128 codes in one transient, 129 input edges 4 ns apart. The first cut of that run limited the step to 50 ps to keep it near one CPU minute. Over the first 23 codes at the typical corner (schematic) it read 274.2 ps at code 0 and an end-point INL of 4.5 ps, where the same deck at a 5 ps step reads 263.8 ps and 0.10 ps. The slow ramp node inside the DTC is integrated on steps that the truncation-error control lets grow, so its crossing of the sharpener threshold moves by up to 10 ps. Limiting the step to 10 ps still left 0.3 ps of scatter from edge to edge and cost the whole bench about six CPU minutes.

The deck now carries a source whose PWL corners, 20 ps apart, run from each input edge until its output edge is expected (600 ps plus 5 ps a code), and the step limit elsewhere is 100 ps. ngspice lands a step on each corner, so every edge is integrated finely while the idle parts of the period cost little. Over the same 23 codes the delays agree with the 5 ps run within 0.1 ps (263.7 ps at code 0, INL 0.10 ps). The sampler and pump charge decks use the same breakpoints about their edges.
