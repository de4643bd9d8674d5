# Gate latches with no clock-switch headroom

The first gate had 2 um track and hold pairs in its CML latches. In the first sweep run of the gate testbench at the typical corner, driven by a CML-like pulse source in place of the divider, the shortest output phase was 8 % of a period, and the latch outputs swung only 0.25 V and drifted while they should have held.
At 270 uA a 2 um pair needs about 0.9 V of gate drive, so its common source sat near 0.3 V and the tail node near 0.2 V. The clock pair below then ran in triode and its off side, with 0.5 V on its gate above the tail, still carried current into the track pair during the hold phase.
The gating latch was left between its levels at a rising clock edge, so the gated stage passed a partial pulse.
The pairs were widened to 5 um to lower their gate drive, which lifts the tail node and turns the off clock switch off, and the gating latch was given 0.55 V of swing so it steers the enable pair of the gated stage completely.
