# Logic flow

The logic (`dpc_logic`, every file under `rtl/`) is taken from RTL to a routed layout by the stock OpenROAD flow (ORFS) of the IHP SG13G2 platform. `benches/flow.sh` runs the flow with the configuration in `flow/`, times the final layout and prints the figures that the bench `flow` of the models configuration judges. `make flow` runs the same script into `build/flow/run`. Work folders stay under the run folder and are never committed.

## Flow

Yosys reads the SystemVerilog with its built-in slang frontend (`SYNTH_HDL_FRONTEND = slang`), flattens the design and maps it with ABC aimed at 7.552 ns. The core is sized for 35 % utilization and placed at a density of 0.6. Design and timing are repaired at the slow and fast corners together (`CORNERS = slow fast`), with a hold margin of 0.05 ns.

The Liberty fanout limit of 8 applies to the clock nets too, so the clock trees are built with sink clusters of 8 and a buffer every 100 um. The platform's routing tracks do not fall on the cell grid. The flow therefore makes its own tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and routes Metal2 to Metal5 with a global-routing layer adjustment of 0.3. Fill uses `sg13g2_fill_1` and `sg13g2_fill_2` only, without decap cells.

## Timing

The final layout (`6_final.odb`) and the flow's own RCX parasitics (`6_final.spef`) are timed by `flow/timing.tcl` in one OpenROAD session for each corner. Each session loads that corner's Liberty alone, reads the committed constraints and propagates the clocks. The constraints set a derate of 0.95 early and 1.05 late on cells and nets.

| Corner | Liberty | Used for |
| --- | --- | --- |
| slow | `sg13g2_stdcell_slow_1p08V_125C` | setup and hold slack |
| fast | `sg13g2_stdcell_fast_1p32V_m40C` | setup and hold slack |
| typ | `sg13g2_stdcell_typ_1p20V_25C` | power |

`flow/figures.tcl` takes the worst slack of the slow and fast sessions, counts the detailed-route violations in the router's report, runs the antenna check on the final layout and sums the standard-cell area without fill. A missing report or figure stops the bench with an error.

Power is the flow's `report_power` at typ on the final layout, with both clocks at 125 MHz and every other net toggling on half the clock edges at 50 % duty. That activity lies above the logic's in lock, where the sequencer, the band search and most counters stand still. OpenSTA's propagated activity was not used, because it grows through the modulator's and LMS's adders past one toggle a clock period and gave 65.1 mW on the same layout. `make flow-power` copies the estimate into `flow/logic_power.txt`, which loop_tran adds to the power of the transistor deck, and the bench fails when the committed figure is more than 5 % away from its own.

## Constraints

Both clocks run at 125 MHz. `ref_clk` has a period of 8 ns. `fb` is given its shortest real period, 29 cycles of the 3.84 GHz fabric clock (7.552 ns), and a high time of 3 ns, the least that the row `fb_high` allows. Port delays count from the clock ports, because the DTC and the MMD see fb on the same net as the logic. For that reason the constraints do not follow the built clock tree, and the logic's own tree latency counts against every output.

| Ports | Constraint | Reason |
| --- | --- | --- |
| `enable`, `standby`, `chan_int`, `chan_frac`, `por` | input, 0 to 4 ns after `ref_clk` | host controls and power-on reset, taken by the host synchroniser and the reset pins |
| `tog` | input, 0 to 2 ns after `ref_clk` | refdiv4 toggles on the reference edge |
| `bbpd_q` | input, 4.0 to 5.4 ns after `fb` | the sampler decision changes 4.18 to 4.35 ns after the reference edge (bench `bbpd`, CI of 22 December), and the reference trails fb by the DTC delay in lock |
| `band`, `icp`, `park`, `iso`, `preset`, `mmd_restart`, `refdiv_rst`, `gate_rst`, `cal_fail` | output, within 4 ns of `ref_clk` | half a reference period for the analog side |
| `trim`, `ref_lost` | output, within 4 ns of `fb` | half a period for the analog side |
| `cp_hiz`, `gate_en`, `locked`, `ready` | output, within 4 ns of the clock that launches the path | sequencer controls masked by the fb-side loss flag |
| `dtc_code` | output, settled 2.984 ns after fb rises and held until 0.369 ns after fb falls | the DTC loads its code register on the fall of its delayed output, 184 ps (fast) to 369 ps (slow) after fb falls at code 0, and its latch is taken to need 0.2 ns of setup (R2-1) |
| `ratio_sel` | output, settled 4.0 ns after fb rises | the MMD reads P1 and P0 for the division that starts on an fb rise while its second cell's modulus output is high, at the earliest 4.18 ns after that rise at slow and 4.36 ns at fast |

The MMD read time was taken from the deck of the bench `mmd` run at 3.84 GHz at slow and fast with the cells' modulus signals saved (schematic, 22 December). It is not a figure of CI.

The paths between the clocks pass through the two-flop synchronisers or are quasi-static. Each of them keeps a bound of one period, counted without clock latency, and has no hold check.

| From | To | Reason |
| --- | --- | --- |
| either clock | synchroniser first stages | the data is asynchronous to them by design |
| `fb` | `band_search.count_read` | the count has stopped when the reference side reads it, `READ_WAIT` periods after the window closes |
| `sequencer.int30`, `frac`, `frac_offset` | `fb` | the channel word is loaded in idle while the MMD is held in restart, and the offset word changes only with the state, two fb edges before the swap synchroniser selects it |
| `ref_clk` | watchdog | `fb_hold` releases the watchdog's reset together with the MMD restart, a whole division before fb rises |
| `por` | `fb_reset_sync` | the reset is released to the fb side through its own synchroniser |

## Results

The figures below come from `signoff sim signoff/datapathclock.toml flow --corner typ` on 22 December, on the routed layout with the flow's RCX parasitics, after the modulator was changed to form its next residue an edge ahead and the pump table was regenerated for the binary oscillator bank, on the modulator that keeps its residue sequence and pipelines only the gain product (23 December). The run took about 12 minutes of wall time on two cores, most of it in detailed routing.

| Figure | slow | fast | Bench figure |
| --- | --- | --- | --- |
| Worst setup slack | 0.504 ns | 2.311 ns | `setup_slack_ns = 0.5043` |
| Worst hold slack | 0.177 ns | 0.072 ns | `hold_slack_ns = 0.0716` |
| `dtc_code` setup slack | not read on this run | | |
| `ratio_sel` setup slack | not read on this run | | |
| Detailed-route violations | | | `route_violations = 0` |
| Antenna violations | | | `antenna_violations = 0` |

The worst setup path at slow runs from the modulator's residue register through the gain product, the error feedback and the dither to `dtc_code`. Before the change it also held the 16-bit sum and the word multiplexer and missed by 1.52 ns, as the failure note on modulator setup at the slow corner describes. Runs of the first pipelined modulator gave 0.408 and 0.166 ns at slow, so placement alone moves this slack by a few tenths of a nanosecond.

| Layout | Value |
| --- | --- |
| Standard cells without fill | 4633 |
| Cell area | 66220 um2 |
| Power at typ, 125 MHz | 9.82 mW |

## Layout

![routed logic](layout_logic.png)

The picture is made by `make flow-png` from the GDS of the last `make flow` (`FLOW_RUN` names another run folder).
