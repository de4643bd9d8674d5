# Pump connected on the restart edge

The sequencer released the MMD restart and connected the pump on the same reference edge. The PFD had set UP on that edge, and the first fb edge arrives one division cycle plus the fb delay later, so the pump sank current for about 9 ns and vctrl fell from 0.600 V to 0.000 V at the first edge.

The pump now stays in tri-state, with the preset on, for two reference periods after the restart is released (states ALIGN on cold start and WAKE_ALIGN on wake and relock). The first connected pulse then lasts only the fb delay, about 1.1 ns. With the plan's oscillator curve vctrl dipped to 0.235 V and settled at 0.667 V within 2 us.

With the typical and fast parameter files as typed in, the 1.1 ns pulse still drives vctrl past the peak of their band curves near 0.45 V, where the oscillator gain changes sign, and the loop latches at 0 V. The cold starts at N = 29.28 and 30.72 fail at typ and fast for that reason. This is a property of the oscillator curve and is not mended in the logic.

Loop model, typical figures. No process corner applies to the logic.
