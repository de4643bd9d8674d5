# datapathclock

datapathclock is a fractional-N charge-pump PLL for the fabric clock of a network-switch chip, on IHP SG13G2 at 1.2 V (5 % either way, -40 to 125 °C). It makes a 3.66 to 3.84 GHz clock from a 125 MHz reference. An LC oscillator runs at twice the output frequency and a CML divider halves it. A four-cell multi-modulus divider (MMD) divides the output by 29 to 31 under a first-order accumulator, and a 7-bit DTC delays each feedback edge by the accumulator residue, so the PFD sees an almost constant phase. The pump is drain-switched, and a one-stage rail-to-rail error amplifier holds its idle node at the control voltage, so no charge is shared when a current is steered to the output. A glitch-free gate passes the clock to the fabric.

```
ref ─┬──────────────► PFD ─up/dn─► pump + amp ─► filter (R, C1, C2) ─► vctrl ─► VCO 7.5 GHz ─► CML /2 ─┬─► gate ─► clk_out
     ├─► refdiv4 ─► watchdog      ▲                                                                   │
     └─► BBPD (samples fb_dtc)    fb_dtc ◄── DTC ◄── fb ◄── MMD 29..31 (CML cell, 3 TSPC cells, retimer) ◄┘
logic: modulator on fb (P1, P0 and the DTC code)
```

The binding requirements are in the specification's list of binding rows, and their limits are locked in `signoff/datapathclock.limits.toml`, a copy of the project's locked limits that is never edited here.

## Status

Every analog block is hand-written SPICE on the kit's devices, and the IP's top level (`circuits/datapathclock.sp`) holds instances only. The PFD, the pump, its error amplifier, its bias and the loop filter are drawn, pass DRC and LVS, and are simulated from their extracted netlists in every bench. The logic is complete (sequencer, band search, pump table, LMS with the one-shot sink trim, watchdog, synchronisers and modulator under `dpc_logic`), and an event-driven loop model in C++ runs it through Verilator. The model's parameters are fitted from block simulations at each corner in the same run. The /2, the error amplifier and the output gate cut their bias in standby, and a preset cell holds vctrl at mid-window through bias and the band search. The logic goes through the kit's stock OpenROAD flow (`flow/`, bench `flow`), routed with no violation and with positive setup and hold slack at the slow and fast corners under a 5 % derate (`doc/flow.md`). `doc/datasheet.md` is the reference manual of the IP.

## Results

Every figure below comes from the CI run of 26 December on commit 483dfa9 (`.ci/run` on a clean clone, 8 cores, HOME unset), whose two table.md files equal those of the run on fb177b3. The PFD, pump, error amplifier, bias and filter are simulated from their extracted netlists (capacitance only), every other block from its schematic netlist with estimated wire loads. Figures from the loop model say so, and the jitter is a model estimate from simulated sensitivities and device noise. Each cell gives the least and the greatest value over typ, slow and fast and over the cases the row holds (channels, bands, voltages, frequencies, mismatch samples), and the corner of the worst value.

| Figure | Limit | Typ, slow and fast | Worst at | Bench |
| --- | --- | --- | --- | --- |
| lowest oscillator frequency over 64 bands | at most 7.32 GHz | 6.904 to 6.946 | slow | vco_bands |
| highest oscillator frequency over 64 bands | at least 7.68 GHz | 7.876 to 8.165 | fast | vco_bands |
| highest oscillator frequency, band 0, ff transistors and wcs passives at 1.26 V, -40 and 125 C | at least 7.68 GHz | 7.714 to 7.732 | -40 C | vco_cross |
| lowest oscillator frequency, band 63, ss transistors and bcs passives at 1.14 and 1.26 V, -40 and 125 C | at most 7.32 GHz | 7.186 to 7.299 | 1.14 V, -40 C | vco_cross |
| smallest overlap of adjacent bands | at least 20 % | 60.4 to 70.9 | slow | vco_bands |
| oscillator gain within 0.12 V of mid-window, outer bands | -116 to -92.8 MHz/V | -115.8 to -93.5 | fast | vco |
| least gain over the window against mid-window, outer bands | at least 0.5 | 0.509 to 0.648 | slow | vco |
| oscillator start-up loop gain, outer bands | at least 3 at slow | 2.32 and 2.59 at slow | slow (pending) | vco |
| oscillator core power, outer bands | at most 6 mW at typ | 5.64 to 5.97 at typ | typ | vco |
| band table's gain in band 32 against two chain runs (model) | 0.95 to 1.05 | 1.004 to 1.008 | slow | model |
| closed-loop bandwidth, 145 channels and every band-boundary channel in both bands (model) | 1.5 to 3 MHz | 1.70 to 2.66 | fast | model |
| phase margin, same channels (model) | at least 55 deg | 58.3 to 60.4 | slow | model |
| lock-point reach of every band a channel uses (model) | at most 0.11 V | 0.092 to 0.110 | slow | model |
| fractional spur at 1/64 off integer after LMS (model) | at most -40 dBc at slow | -48.2 at slow | | model |
| integrated jitter, 10 kHz to 62.5 MHz, channel 30.015625 (model estimate from `.noise` and the ISF) | at most 1.5 ps at slow | 0.828 at slow | | model |
| reference spur, PFD and pump untrimmed, ten mismatch samples | at most -42 dBc at slow | -100.2 to -95.1 at slow | sample 7 | refspur |
| settling to 10 ps after 100 us of standby (model) | at most 5 us | 1.64 to 2.28 | slow | model |
| trim code changes after calibration (model) | 0 | 0 | | model |
| logic function cases on the run's own fits (model) | 0 | 0 | | model |
| shortest output phase through gating, reference loss and gate_rst, 7.32 and 7.68 GHz, the /2 driven by the oscillator beside the MMD | at least 40 % | 42.66 to 48.22 | slow | gate |
| shortest output phase through a supply ramp under por (7.32 and 7.68 GHz) and park and wake (7.68 GHz), on the same deck | at least 40 % | 41.94 to 48.01 | slow | gate_wake |
| output duty with the enable high, 7.32 and 7.68 GHz | 45 to 55 % | 51.77 to 52.48 | typ | gate |
| first pulse after opening against the steady phase | at most 3 points | 0.23 to 2.34 | slow | gate |
| output pulses that do not go from rail to rail, enable and reset sweeps | 0 | 0 | | gate |
| the same through park and wake | 0 | 0 | | gate_wake |
| output edges through park and wake | 0 | 0 | | gate_wake |
| supply current of the parked IP | at most 0.2 mA at typ | 0.059 | | standby |
| power of the IP in lock, transistor deck plus the flow's logic estimate | at most 90 mW at typ | 35.7 (26.3 and 9.3) | | loop_tran |
| settled phase error over the last 20 reference cycles | at most 10 ps | 8.25 to 9.40 | slow | loop_settle |
| output cycle count error (ten reference cycles and every fb interval) | 0 | 0 | | loop_tran |
| correction sign after a 100 ps step, against the model | +1 | +1 | | loop_tran |
| correction after ten cycles, transistors against the model | 0.85 to 1.15 | 0.925 to 1.060 | fast | loop_tran |
| difference of model and transistor step trajectories | at most 20 % | 1.53 to 3.85 | fast | loop_tran |
| error amplifier gain-bandwidth, three voltages | at least 125 MHz | 134 to 624 | slow | amp |
| error amplifier phase margin, pump code 31 | at least 55 deg | 59.2 to 98.4 | fast | amp |
| error amplifier open-loop gain | at least 20 dB | 21.4 to 36.5 | slow | amp |
| PFD overlap pulse | 120 to 180 ps | 129.3 to 174.1 | slow | pfd |
| zero-phase charge over half the trim reach, five voltages | at most 1 | 0.02 to 0.73 | slow | cp_charge |
| charge with fb 100 ps late against 100 times the slope at zero | at least 0.8 | 0.829 to 0.993 | fast | cp_charge |
| the same with fb 100 ps early | at least 0.8 | 0.842 to 1.198 | fast | cp_charge |
| DRC violations of the five drawn cells | 0 | 0 | | drc |
| LVS of the five drawn cells | match | all five match | | lvs |
| vctrl leakage in standby at 125 C | at most 4 nA | 0.45 to 3.22 | fast | filter_leak |
| loop filter zero | 0.2 to 0.4 MHz | 0.248 to 0.380 | fast | filter |
| pump bias settling after park | at most 0.5 us | 0.171 to 0.274 | slow | cp |
| DTC range, code 0 to 127 | at least 300 ps | 323.9 to 596.7 | fast | dtc |
| DTC edge error with the code changed inside | within 2 ps | -0.06 to 0.13 | | dtc |
| MMD count error at 29, 30 and 31, 4.03 GHz | 0 | 0 | | mmd |
| MMD division after park with a clock growing over 2 ns | 0 | 0 | | mmd |
| fb high time | at least 3 ns | 3.90 to 4.45 | typ | mmd |
| fb edges while parked | 0 | 0 | | mmd |
| /2 swing into the MMD and gate | at least 0.25 V | 0.310 to 0.564 | slow | div2 |
| /2 current | at most 3.33 mA at typ | 3.14 at typ | typ | div2 |
| BBPD threshold against the PFD balance point | within 5 ps | -0.13 to 0.60 | slow | bbpd |
| BBPD decision after the reference rising edge | at least 4 ns | 4.18 to 4.34 | fast | bbpd |
| refdiv4 half period in reference periods | 3.9 to 4.1 | 3.9994 to 4.0006 | | refdiv4 |
| logic bench failures around the model | 0 | 0 | | logic |
| unknown outputs after reset (Icarus) | 0 | 0 | | logic |
| vctrl against mid-window when the search starts, from either rail | within 10 mV | -3.39 to -1.38 | slow | preset |
| detailed-route and antenna violations of the logic (OpenROAD flow) | 0 | 0 and 0 | | flow |
| worst setup and hold slack of the logic at slow and fast, 5 % derate | at least 0 ns | 0.327 and 0.070 | slow, fast | flow |

That run ended SIGNOFF PASS on the drawn configuration `signoff/datapathclock_pump.toml` and SIGNOFF OPEN on `signoff/datapathclock.toml`: its only failed items are the start-up gain, out of reach, and the gate_cross rows gate_cross_runt and gate_cross_partial, all three pending. Every other row is met, and the ten planted faults of the main configuration and the two of the drawn one were caught. The power row adds the committed logic power of 9.347 mW to the transistor deck's 26.32 mW. band_step meets its row at slow with 0.2 % to spare (0.10983 V). The settling run stops as soon as its own rule holds, so its figure lies just under 10 ps by construction. The run took 4658 s of wall time and 36,019 s of CPU, under the 7200 s that the project's CI allows; the machine was faster than for the run on fb177b3, 6605 s, which did not land on the CI machine, and at equal speed the same work would take about 5500 s (throughput note).

The gate_cross bench runs the gate bench's deck at six crossings that no locked corner takes, both ends of the output range each, all with slow transistors at 1.14 V: -40 C with wcs, bcs and typical passives, 27 C with wcs and typical passives, and 125 C with typical passives. On the present gate (`signoff sim` of 25 December, schematic) it gives a shortest output phase of 0.43 to 48.67 % and 0 to 32 pulses that do not reach the rails, so its rows gate_cross_runt and gate_cross_partial stand pending: the shortest phase is missed at every one of the six crossings, and the partial pulses at the three at -40 C (failure note on the request's arrival at the pass latch). Its duty (47.57 to 52.11 %) and first-pulse (0.77 to 2.47 points) rows are met. The gate bench run once outside CI over the supply and temperature ranges with typical passives misses the runt row only with slow transistors at 1.14 V, the three crossings with typical passives above (crossing record).

The main job (`make typ`, model at typ, N = 30.125, parameters fitted by the model bench at the typical corner on the present design, `signoff sim` of 24 December) gives band 26, pump code 11, trim code 8, lock 334.1 us after enable at 0.537 V, bandwidth 1.96 MHz and 60.9 deg of phase margin.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine image. `signoff run signoff/datapathclock.toml` runs every bench at the typical, slow and fast corners and holds each figure to the locked limits and the project's own rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`, which CI prints. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, g++ and the IHP SG13G2 kit under `$PDK_ROOT`, all on the machine image.

On a fresh machine, these two commands do all the set-up and run the main job and the tests:

```
make setup typ
make setup test
```

The main job (`make typ`) runs the loop model's cold start on the default channel (N = 30.125) at the typical corner from the fitted parameters in `tests/cases/model/typ.params` and prints the band, the pump code, the lock time, the bandwidth and the phase margin, in well under a minute. `make lock` runs the two transistor loop benches at the typical corner, which takes about an hour.

CI runs `.ci/run`, which installs what it uses, builds everything from source, runs the tests, runs `signoff run` on each configuration in `signoff/` with fifteen slots to four cores (`-j`), both configurations at once, and prints the pending list.

## Layout

The PFD, the pump, its error amplifier, its bias and the loop filter are drawn. Each has one short script in `layout/` that places the kit's own PCells (MOS, rppd, rhigh, cap_cmim and the well and substrate ties) and draws its wiring, and `make layout` runs them with `$PYTHON_EXE` into `build/layout/`. The drawn configuration `signoff/datapathclock_pump.toml` (kind analog) checks the five cells with the kit's DRC deck and LVS, and holds the amplifier's gain-bandwidth and the project's rows for the overlap pulse, the zero-phase charge, the 100 ps charge and the amplifier's gain and margin on their extracted netlists. The bias and the filter are drawn as well because the amplifier and charge benches instantiate them, and sign-off judges a drawn configuration's rows only when every cell of the bench has a layout. In `signoff/datapathclock.toml` the same five cells carry their layouts, so every bench that lists them, the loop benches and the model bench included, simulates their extracted netlists (capacitance only), and their estimated wire loads are gone from the schematics.

| Block | Script | Area (um2) | Wiring (fF) | Matching |
| --- | --- | --- | --- | --- |
| PFD | `layout/pfd.py` | 1112 | 75 | up and dn halves mirrored about the reset NOR and its rhigh |
| pump | `layout/cp.py` | 34,693 | 2723 | source and sink DACs in mirrored 61-column common-centroid rows with end dummies, sink trim and its reference interleaved with the sink units, up and dn drivers mirrored |
| error amplifier | `layout/cp_amp.py` | 5153 | 300 | both input pairs and their loads ABBA between dummies, resistor pairs in common-centroid halves |
| pump bias | `layout/cp_bias.py` | 7749 | 308 | input pair common-centroid, replica units at the pump's finger sizes, divider in equal bodies |
| loop filter | `layout/filter.py` | 52,053 | 198 | C1 as eight plates in two columns, the zero resistor folded in equal bodies |

Areas and wiring are the sign-off figures (`CELL.area_um2`, `CELL.wiring_fF`) of the drawn configuration. `layout/png.py` makes the pictures `doc/layout_pfd.png`, `doc/layout_cp.png`, `doc/layout_cp_amp.png`, `doc/layout_cp_bias.png` and `doc/layout_filter.png` from the built GDS.

## Loop model

The model (`model/loop_model.cpp`) advances the loop from event to event: reference edges, the oscillator's phase reaching the next divider edge, the DTC delay of each feedback edge from the full 128-code table, the PFD's up and down pulses with their overlap, and the pump's charge with its mismatch, zero-phase charge and leakage. Between events the filter's state is updated exactly. The sampler decides with its fitted offset, and the Verilated `dpc_logic` is clocked on every reference and feedback edge, so cold start, calibration, standby, wake and reference loss run through the real logic.

The `model` bench fits every parameter at the corner (`benches/loop/fits.sh`, arithmetic in `dpc_fit`): all 64 bands over the window, each run started from its operating point with park low and a kick and read from 1.2 to 2.5 ns, corrected to zero time step and shifted onto a run of the oscillator with its real /2, MMD and gate loads started as the whole deck is (from its operating point with park low), with a second such run 0.1 V below mid-window against which the band table's gain in band 32 is checked (`band_gain_ratio`), the oscillator's start-up from park in a short run of its own, the MMD's retimer delay and fb high time, every DTC code, the pump's currents, gain, overlap, zero-phase charge and trim step, the pump's charge per cycle against phase error with its own filter connected at three control voltages, the filter, the standby leakage, the bias turn-on and the sampler offset. It then cold-starts every channel from 29.28 to 30.72 in steps of 0.01 through the logic, and the channel on each boundary between two bands' serving ranges held in each of the two, and prints the least and greatest bandwidth, the least phase margin and the farthest lock point from mid-window, each with its channel and band. It also prints the lock-point reach of every band a channel uses (half the larger adjacent step plus one count of the search's final pair, over the least gain of the band's lock span), reruns the logic bench's function cases on the run's own fits (`logic_failures`), and prints the fractional spur at 1/64 off integer after LMS, the trim code changes after calibration and the settling time of a wake after 100 us of standby.

The pump's charge is taken from the filter-connected table wherever the model needs it: in the step, at each PFD reset of the event model, and as its slope through zero in the linear loop and the pump table. The pump compresses large errors (at the typical corner 0.80 fC/ps through zero at mid-window but -51 fC for a 100 ps late edge), so a gain measured with vctrl held at plus and minus 10 ps overstated the correction of a 100 ps step by a factor of two.

The pump table (`rtl/dpc_pump_table.sv`) is generated by `model/pump_table_gen.cpp` from the fitted parameter files (`make pump-table`), so each band's code keeps 55 deg of phase margin at the lock points that its channels reach at every corner and centres their bandwidth between 1.5 and 3 MHz.

## Jitter estimate

The model bench estimates the integrated jitter at the slow corner from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so `jitter_ps` is a model estimate, and the bench says so. The estimate is made on the model's spur channel (30 + 1024/65536) at its lock point. Each source passes through the linear loop's own transfer at that point and is integrated from 10 kHz to 62.5 MHz. Reference-side sources pass through L/(1+L), the oscillator through 1/(1+L), vctrl noise through the oscillator gain and 1/(1+L), and the output gate's edges reach the output directly. The runs are made at slow alone (`benches/loop/noise.sh`, arithmetic in `dpc_noise` and `model/noise.cpp`) and take about three CPU minutes.

| Source | Run |
| --- | --- |
| oscillator | ISF from 24 charge kicks of 10 fC against a still run, with the real /2 load at the lock point; `.noise` of the differential short-circuit current at each kick's bias point, white at the oscillation frequency and flicker as the excess at low frequency |
| pump, amplifier and bias | `.noise` of the extracted pump's output current with both switches on at the lock point, the white part times the overlap's share of the period and flicker times its square |
| filter | `.noise` at vctrl with the pump side open |
| DTC, PFD, retimer | charge noise of each stage's node held at mid-rail, its input held at the level it had when the node crossed in an edge run (the DTC ramp and sharpener stages, the PFD input and flip-flop stages up to `up`, the retimer's converter and fb driver), over the stage's window, divided by the slewing current, kept as a density below half the reference rate with the rest folded evenly into that band, so flicker counts in full in band |
| /2, gate, MMD clock buffer, retimer latches | each CML pair copied with its inputs and clock at the levels they had when it crossed in the chain fit run and its outputs tied through 1 H to their common level there, `.noise` of the differential output voltage over the differential slew rate; the gate's converter and inverters held at mid-rail like the DTC stages. The gate goes at the output rate straight to the output, and the /2 goes there and again at the retimer |
| oscillator common mode | cycle-mean common-mode sensitivity from 20 uA into and out of both tank nodes, times the flicker excess of the common-mode current at the 24 bias points; the white part is left out |
| oscillator supply | fractional pushing from two runs of the oscillator and its /2 at the lock point with the supply 10 mV above and below, times an assumed 10 nV/rtHz |
| DTC quantisation | LSB squared over 12, shaped by the first-order requantisation |
| DTC supply | sensitivity at code 127 times an assumed 10 nV/rtHz, averaged over the DTC's delay |
| reference | assumed -150 dBc/Hz floor and -130 dBc/Hz at 1 kHz at 125 MHz, falling 20 dB a decade |
| residual fractional error after LMS | power of the model run's output timing error between 10 kHz and 62.5 MHz |

The model bench at slow in the last CI run of 24 December (commit 4ab425a, the PFD, pump, amplifier, bias and filter from their extracted netlists) gives `jitter_ps` = 0.828 ps against the limit of 1.5 ps, in band 31. By source, each integrated alone over the same band (model estimate, fs rms); the root of the sum of their squares is the 0.828 ps:

| Source | Jitter (fs) |
| --- | --- |
| retimer, converter, fb driver and CML latches | 686 |
| residual fractional error after LMS | 238 |
| DTC | 212 |
| oscillator supply (assumed 10 nV/rtHz) | 209 |
| PFD | 190 |
| reference (assumed) | 102 |
| oscillator | 77 |
| DTC supply (assumed 10 nV/rtHz) | 70 |
| pump, amplifier and bias | 69 |
| output gate | 58 |
| oscillator common mode, flicker | 41 |
| DTC quantisation | 36 |
| filter | 33 |
| MMD clock buffer | 27 |
| /2 | 21 |

The rise from the 0.523 ps of the CI run on commit da9112f comes in part from the flicker of the edge stages, which was spread over the whole band before and now counts in full below half the reference rate (failure note on edge flicker counted in band), and in part from the retimer's latches, whose slave follows its master at only 1.30 V/ns at slow. The estimate is made at slow alone, and it leaves out the white part of the oscillator's common-mode noise and the gate's opposite converter and restore inverter (pending row `jitter_edge_coverage`). `make plots` draws `doc/phase_noise.png` from a run's `phase_noise.txt` with matplotlib, which it installs into `build/plot-venv`; CI does not draw it.

## Reference spur

The `refspur` bench (`benches/refspur.sh`) runs at the slow corner at the ten fixed mismatch samples that sign-off draws. It takes the band and pump code that the loop model finds for channel 30.0 on the corner's stored fit (band 31, code 11 at slow), measures the oscillator gain there from the oscillator, coil and /2 with their loads 50 mV either side of the lock point, and runs the extracted PFD, pump, amplifier and bias untrimmed (trim code 8) into the slow corner's filter. It first finds the fb offset at which the pump's net charge per cycle is zero, then runs with vctrl free at that offset and takes the ripple at 125 MHz over the last eight whole cycles; `dpc_fit spur` turns it into the spur through the measured gain. In the CI run of 24 December (commit 6d44815) the ten samples gave zero-charge offsets of -3.4 to 16.5 ps, ripple of 0.047 to 0.083 mV and spurs of -100.2 to -95.1 dBc, the worst at sample 7, against the limit of -42 dBc.

## Loop benches

Both loop benches instantiate the top level. `loop_tran` first runs the same block fits as the model bench, and `loop_settle` only those of the oscillator, /2 and DTC (codes 0 and 127 alone, for the DTC's range), which place the loop. A fit or chain deck that two of these benches run alike at a corner is simulated once, and the other bench copies its waveforms and log, found by a key of the deck's text and the contents of the files that it includes (`simulate_all_shared`). The lock band is the one nearest the preset, and its pump code is the one the pump table gives that band, read from the Verilated `dpc_pump_table`, so the transistor loop runs at the code the logic would choose. Three chain runs of the oscillator with its real loads at the lock band and the whole deck's 2.7 ps step then give the vctrl preset. The sink trim comes from a run of the PFD, pump, amplifier and bias at that pump code with vctrl held at the lock point, from the charge at zero phase error at trim codes 0, 8 and 15, as the logic's one-shot trim finds it there. The chain runs start as the whole deck does, from the operating point with park low, because a release of park steps the tank common mode and moves the frequency by about 1000 ppm for tens of nanoseconds while the varactor gates follow.

| Bench | Run | Figures |
| --- | --- | --- |
| `loop_settle` | The oscillator, /2, MMD and gate are behavioural stand-ins fitted at the corner (a phase integrator and a d_state counter), defined inside a wrapper of the top level so that they shadow the transistor cells there. Every other loop block is transistors, with the modulator in d_cosim. The loop starts 200 ps from lock. From cycle 30 on, every 5 reference cycles the run stops, writes its waveform, and `dpc_measure` checks the row's own rule on it (the largest error over the last 20 cycles within 10 ps); the run resumes until that holds or 200 cycles (1.6 us) have passed. | `phase_error_ps`, the largest error over the last 20 reference cycles |
| `loop_tran` | Every block on transistors and the modulator in d_cosim. A short open-loop run of the same deck with the pump in tri-state measures the deck's frequency against the fit, from 14 ns on, after most of the tank's settling from its kick (at ff_hot it still drifts by tens of ppm over the next 30 ns), and vctrl is retuned when they differ by more than 10 ppm. The chain's gain can differ from the whole deck's by some 12 %, so a retuned deck runs open-loop once more and vctrl is set again on the secant through both runs. The loop then starts in lock with a 100 ps phase step. | `count_error` (output cycles between reference edges k and k + 10 against the commanded sum within one cycle, and every fb interval against its commanded ratio exactly), `correction_sign` (+1 only when the error ten cycles after the step has fallen by at least half of what the model predicts from the deck's own lock point), `correction_ratio` (the deck's correction after ten cycles against the model's, with the DTC's miss on each code's residue, measured on fb and fb_dtc, taken out of the deck's edges relative to edge 0), `dtc_residue_span_ps`, `model_error_pct`, `power_mw`, `fit_deck_ppm` |

The whole deck runs at about 23 time points a second, so `loop_tran` runs 12 reference cycles after the step rather than 25. The throughput note (`doc/throughput.md`) gives the time points, CPU minutes and CI wall time.

## Changes to the plan

| Change | Reason |
| --- | --- |
| fb stays high for at least 3 ns (16 input cycles) | the logic needs that long at the slow corner to settle the DTC code before the DTC register loads on the falling edge of the delayed fb |
| the gate has a second reset, `por`, and `rst` clears only the first synchroniser latch | an asynchronous clear of a running gate cuts an output pulse short; only power-up may force the output low directly |
| refdiv4 has three flip-flops | a toggle every four reference periods is a divide-by-8, which two flip-flops cannot make, and the watchdog's six-cycle threshold assumes edges four periods apart |
| `loop_tran` runs 12 reference cycles after the step, not 25 | 25 cycles would take close to an hour a corner (see the throughput note) |
| a coarse LMS pass runs before the one-shot trim, then LMS again | with the DTC gain at its reset value the residue sawtooth leaves a mean phase offset far beyond the trim's reach, so the trim walks to its end and calibration fails at slow |
| the band search's final pair is counted over 8192 periods with a 15-bit counter whose saturation ends in cal_fail, and the nearer band is kept | with a 1024-period count the lock point could land 0.18 V from mid-window, and a shorter final count left the farther band at some channels; cold start takes 334 to 388 us |
| an exact tie of the band search's final pair keeps k + 1 | k + 1 locks below mid-window, where the oscillator gain is higher and the same frequency offset costs less vctrl |
| while the sink trim runs, a pseudo-random offset of 0 to 7 codes is added to the DTC code | the DTC's residual nonlinearity skews the locked error on channels with a short residue pattern, so the sign's mean found the median, up to 2.3 trim steps from the null at slow and fast |
| the filter keeps its isolation switch | isolating it with the pump's drain switches alone leaked 7 to 46 nA at 125 C against 4 nA; the switch is judged at the lock point inside the charge bench |
| fb is watched from the reference side in every state from the search on, and more than 64 reference periods without an fb edge close the gate and raise cal_fail; wake and relock count fb over 64 periods before they release the gate | the fb-clocked watchdog cannot see a dead fb, so a wake or relock on a timer could release a runaway clock |
| channel words below 29.28 are refused like those above 30.72 | 29.00 to 29.2799 cold-started to ready with cal_fail low |
| the output gate gates at its last stage (a NAND with a pass latch) behind converters that run whenever the clock runs, and takes park | gating at the converter's input shortened the first pulse after every opening by 16 to 21 points, and with its bias cut the converter floats high |
| the watchdog allows 10 fb cycles for the first toggle edge after park or restart, then 6 | a wake that starts just after a toggle edge could otherwise raise ref_lost on a healthy reference |

## Repository

| Folder | Contents |
| --- | --- |
| `circuits/` | one block a file, SPICE subcircuits, and the top level `datapathclock.sp`; `circuits/behavioural/` holds the stand-ins used by `loop_settle` only |
| `rtl/` | SystemVerilog logic, top `dpc_logic` |
| `model/` | C++ loop model, block fits and measurement code, with their tests |
| `benches/` | ngspice decks, the loop and model bench scripts, the logic bench and their d_cosim wrappers |
| `layout/` | one KLayout script a drawn block, the PCell loader they share and the picture script |
| `flow/` | configuration, constraints and timing scripts of the logic's OpenROAD flow, and the committed logic power that loop_tran adds |
| `mk/` | make rules of the model, fits, logic and loop benches, included by the Makefile |
| `signoff/` | the sign-off configuration, the copies of the locked limits and the pending list |
| `doc/` | datasheet, flow note, design review table, crossings, throughput, failure notes and the plots with their script |
| `tests/` | test inputs written here (`cases/`) and planted faults (`faults/`) |
