# Short first pulse after the gate opens

The first gated stage summed a clock pair and an enable pair on the same loads, and a closed gate sank twice the clock current from gated_p. In the gate testbench at the typical corner, still driven by a CML-like pulse source in place of the divider, the first high phase after opening was 43.7 % of a period, while the following ones settled at 57 %.
A closed gate held gated_p about 0.45 V below the level of a low clock, so the first rising edge had further to travel and reached the converter late.
The stage was changed to a stacked AND with the enable switch below the clock pair. When it is closed the tail current flows into gated_p exactly as it does for a low clock, so the first edge starts from the usual level. After this change the first output phase is within about 4 % of the steady ones at the typical corner.
