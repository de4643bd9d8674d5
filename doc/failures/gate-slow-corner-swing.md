# Gate output stuck low at the slow corner

The gate of the first loop stacked its enable switch under the clock pair of the gated stage, and every tail mirrored a diode fed through an rppd resistor from vdd, so each current followed (vdd - Vgs)/R. In the gate testbench at the slow corner (ss, 1.14 V, 125 C) every case printed 0 %. Swing fell from stage to stage: 0.46 V a side at the divider output, 0.32 V after the clock buffer, 0.27 and 0.20 V in the gated stage with its tail at 0.20 V in triode, and 0.26 to 0.78 V at the converter output, so the output never left ground.

The gated stage now has a steal device beside the clock pair on the same tail. When the gate is closed its gate is at vdd, above the clock high level, and it takes the tail current into gated_p just as a low clock does. Nothing is stacked under the clock pair. Every tail mirrors a bias line set by a replica: an amplifier holds the drop across a replica rppd load at vdd - swing_ref, where swing_ref comes from an rppd divider at 0.58 of vdd. Because loads and replica are the same resistor, each CML stage swings a fixed fraction of vdd at every corner, 0.42 of vdd for most stages and 0.57 for the gating latch. The gated stage and the gating latch take their clock from the divider outputs directly, and only the four synchroniser latches keep a clock buffer.

After the change the gate testbench gives a shortest phase of 41.7 % at slow, 43.6 % at typ and 43.6 % at fast. The crossing corners still fail on the output duty cycle (see the note on the crossings).
