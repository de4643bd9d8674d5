# Short first pulse at the ends of the output range

The gate testbench ran the clock at 7.5 GHz only. On a copy of it with the oscillator at 7.68 GHz, the first high phase after every opening at the slow corner was 36.1 to 37.1 % of a period, while the steady duty was 57.2 % high. At ff_hot the steady low phase was 39.7 % on every cycle. Opening the gate shortened the first pulse by 16 to 21 points, and only the converter's duty error above 50 % kept it near 40 %. With the duty centred, the first pulse would have been about 29 %.

The gate steered the CML clock into the converter's input and stopped it while closed. A closed gate left convert at ground and the converter's diode node at rest, and it left every node of the inverter chain at a rail. In steady running at slow, none of these nodes reaches its rail within a half period. The first pulse therefore started further away at every stage. At 7.5 GHz at slow it lost about 7 ps in the converter and 10 to 18 ps in each inverter (note on the gate's duty at the crossings).

## Fix

The gating now takes place at the last stage before the driver, and the clock stage, both converters, buffer1 and buffer2 run whenever the clock runs. buffer3 is a NAND of buffer2 and pass, the output of a latch that is transparent while buffer1 is high. The request comes from the CML gating latch through one inverter, and it must settle before the latch closes. pass moves about two stage delays after buffer1 rises, when buffer2 is already low, and it has settled before buffer2 rises again. Only buffer3 and the output node start a first pulse from a rail, and the output reaches its rails in steady running as well.

The duty is centred by a second converter in opposite phase, which drives half of buffer1 through an inverter, so every buffer1 edge averages a fast mirror turn-on with a slow turn-off. The chain at slow is sensitive to the strength of buffer3 and to the alignment of the two halves of buffer1. The buffer3 pmos was set to 49 um against a 36 um series pair, and one um moves the duty by about a point there. A footer on the restore inverter, tried first for park, delayed restore by about 8 ps at slow, and the output duty there fell to 16 %. The converter headers replaced it.

| Device | Before | After |
| --- | --- | --- |
| Gated stage | steal device and dummy, 12 um | none, the stage runs as drive_p and drive_n |
| Gating latch | eight units, 1.1k loads | two units, 4.2k loads, 0.8 V swing |
| Converter | one mirror converter | two in opposite phase, each on a pmos header |
| buffer1 | 3/7.5 um inverter | two 1.5/3.75 um halves, one from each converter |
| buffer3 | 14/35 um inverter | NAND, 36 um series pair and 49 um pmos |

## Park

The gate also takes park now, so its bias can be cut in standby. park sets clear at once, and clear holds pass low and buffer3 high, so the output stays low without any bias. The bias is cut only once clear is high: the start and divider branches open, bias is pulled to ground and both converter headers open, so convert is held low and opposite high with no current through the input pairs. When park falls the bias returns at once, while clear falls only when an RC node crosses an inverter threshold. In the standby case of the gate testbench, run by ngspice on the schematic, the bias at slow is within 4 % of its final value 24 ns after wake and clear falls 47 ns after wake. At fast the figures are 7.6 ns and 32.5 ns. By then the clock is back as well, and the gating latch holds the closed state, because the sequencer keeps the enable low for more than 4 us after wake. The logic needs no change for this.

## Results

The figures below come from the gate testbench on the schematic, run by `signoff sim` at typ and as the same deck by ngspice at slow and fast.

| Figure | Oscillator | typ | slow | fast | Limit |
| --- | --- | --- | --- | --- | --- |
| Shortest output phase (min_phase_pct) | 7.32 GHz | 47.95 % | 48.32 % | 48.31 % | at least 40 % |
| | 7.68 GHz | 47.84 % | 47.36 % | 48.31 % | |
| Steady high share (duty_pct) | 7.32 GHz | 52.00 % | 51.34 % | 51.55 % | 45 to 55 % |
| | 7.68 GHz | 52.12 % | 49.13 % | 51.60 % | |
| First pulse against steady (first_pulse_difference_pct) | 7.32 GHz | 0.78 | 1.80 | 0.24 | at most 3 points |
| | 7.68 GHz | 0.90 | 1.02 | 0.29 | |
| Output edges through park and wake (park_edges) | 7.68 GHz | 0 | 0 | 0 | 0 |
| Gate current in park (i_gate_park_ua) | 7.68 GHz | 2.4 uA | 6.1 uA | 1.5 uA | |
| Gate current in the sweep (i_gate_ma) | 7.32 GHz | 6.07 mA | 4.87 mA | 7.14 mA | |
| | 7.68 GHz | 6.64 mA | 4.94 mA | 7.80 mA | |

The standby case runs at 7.68 GHz only, and its shortest phase is part of that frequency's min_phase_pct. The sweep current is averaged over ten periods from 20 ns, while the enable still pulses. The second converter adds six and a half units of tail current, and the smaller gating latch gives back six.

Two planted faults show the new rows failing, in short runs of the divider and gate on the schematic. With both halves of buffer1 driven from convert, a short run with the enable held high gives a steady duty of 54.5 % at typ, 56.1 % at fast and no output at all at slow. With a steal device that stops the drive stage while the gate is closed, the first pulse after opening at typ is 38.6 % against 51.5 % in steady running.
