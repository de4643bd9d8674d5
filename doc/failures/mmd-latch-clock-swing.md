# MMD first cell: latch clock swing too small

The first CML cell was first built with the input clock wired straight onto the latch clock pairs. In a transient at 4.03 GHz (typical corner, schematic) both divider latches settled to equal outputs within two cycles of restart release and the cell stopped dividing. The input common mode (vdd - 0.25 V) sits close to the latch output common mode, so the clock pair ran in triode and a 0.25 V differential clock left the off device conducting. Both latches then stayed partly transparent and the regenerative gain fell below one. AC coupling the clock onto tail-less clock devices did not help at this amplitude, and a self-biased inverter chain could not make a rail-to-rail 4 GHz clock either, because each stage has a gain of only about 2 at that frequency. The fix was a resistively loaded clock buffer with 500 uA and 0.5 V swing, DC coupled to the clock switches, together with a 0.45 V latch swing and wider input pairs. With an ideal CMOS clock the latch pair divided by 2 at once, which isolated the clock as the cause.
