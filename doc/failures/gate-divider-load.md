# Gate clock load collapses the divider swing at the slow corner

With every latch clock pair of the gate connected to the divider outputs, the first run of the gate testbench at the slow corner gave no output at all. A short scratch run at the same corner showed the divider outputs swinging only 0.29 V per side around 0.9 V, because about 30 um of clock pair gates loaded them, against the 20 fF the divider was designed for.
At that common mode the stacked gated stage had no headroom left for its tail device, and the converter output stayed between the inverter thresholds.
A CML clock buffer with a single 6 um input pair now drives the gate's own latches, so the divider sees about 10 fF a side and swings 0.45 V per side at the slow corner in the same scratch run.
The converter and inverter chain are still too slow at the slow corner (the converter output reaches 40 % duty and 0.26 to 0.78 V), so the slow corner still fails.
Trial netlists with a 1 mA converter, a 1k gated stage on the divider outputs and por moved from the second inverter to the converter output raised the slow-corner swing of the second inverter only to 0.73 V at 27 % duty, and they left the typical corner at 41.5 % low phase, so they were not adopted.
