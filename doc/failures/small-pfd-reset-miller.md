# PFD gain bent near zero phase

In the first pfd bench runs at typ, the output that rose second was about 4 ps late, and the width difference was 1.5 ps for a 1 ps late feedback edge but almost zero for a 1 ps early one. Both flip-flop state nodes drove the reset NAND directly, and its Miller capacitance depends on whether the other input is already high. Each state node now drives its own small inverter into the NAND, which leaves the outputs unaffected by the reset gate. The width difference now follows the offset to within 0.2 ps at 1, 20 and 100 ps in both directions.
