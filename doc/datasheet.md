# datapathclock datasheet

datapathclock is a fractional-N charge-pump PLL that makes the 3.66 to 3.84 GHz fabric clock of a network-switch chip from a 125 MHz reference. It is built on IHP SG13G2 and runs from 1.2 V (5 % either way) between -40 and 125 °C. An LC oscillator runs at twice the output frequency and a CML divider halves it. The feedback divider is a four-cell multi-modulus divider (MMD) that divides by 29, 30 or 31 under a first-order accumulator, and a 7-bit DTC delays each feedback edge by the accumulator residue. The pump is drain-switched, and an error amplifier holds its idle node at the control voltage. A glitch-free gate passes the clock to the fabric, and the logic calibrates the loop before it opens the gate.

## Features

- Output from 3.66 to 3.84 GHz in steps of 125 MHz / 65536 (1.9 kHz), set by one channel word.
- 64-band oscillator with a binary band search at start-up and a pump current table indexed by band.
- DTC cancellation of the fractional residue, with LMS calibration of the DTC gain from a bang-bang sampler and a one-shot trim of the pump's sink current.
- Drain-switched pump with a rail-to-rail error amplifier, biased through rppd so that the pump current tracks the filter resistor.
- Standby that parks the oscillator, the CML stages and the pump and holds every calibrated code. Wake skips the band search and the trim.
- Reference-loss watchdog that tri-states the pump and closes the gate, and relocks from the held codes when the reference returns.
- Output gate that opens and closes without runt pulses, through standby and reference loss as well, at the typical, slow and fast corners (with slow transistors at 1.14 V it does not: at -40 °C with wcs or bcs passives, at 27 °C with wcs passives, and at -40, 27 and 125 °C with typical passives; see Unmet figures).

## Block diagram

```
ref ─┬──────────────► PFD ─up/dn─► pump + amp ─► filter (R, C1, C2) ─► vctrl ─► VCO 7.5 GHz ─► CML /2 ─┬─► gate ─► clk_out
     ├─► refdiv4 ─► watchdog      ▲                                                                   │
     └─► BBPD (samples fb_dtc)    fb_dtc ◄── DTC ◄── fb ◄── MMD 29..31 (CML cell, 3 TSPC cells, retimer) ◄┘
logic on ref: sequencer, band search, pump table
logic on fb: modulator, LMS, sink trim, watchdog
```

The analog top level is `circuits/datapathclock.sp` and holds the blocks as instances. The logic top level is `dpc_logic` in `rtl/`.

## Ports

The IP is the analog top level and `dpc_logic` connected as in the second table. The integrator sees the ports of the first table.

| Port | Direction | Width | Block | Description |
| --- | --- | --- | --- | --- |
| vdd, vss | supply | 1 | analog | 1.2 V supply and ground of every analog block |
| ref | input | 1 | analog and logic (`ref_clk`) | 125 MHz CMOS reference, 50 % duty |
| clk_out | output | 1 | analog | fabric clock, low while the gate is closed, driving 200 fF in the gate bench |
| por | input | 1 | logic and gate | power-on reset, active high, clears the logic and holds clk_out low at once, so a por raised while the clock runs cuts the pulse in progress. Use enable or standby to stop the clock without a runt. |
| enable | input | 1 | logic | register, see below |
| standby | input | 1 | logic | register, see below |
| chan_int | input | 5 | logic | register, see below |
| chan_frac | input | 16 | logic | register, see below |
| locked | output | 1 | logic | status, see below |
| cal_fail | output | 1 | logic | status, see below |
| ref_lost | output | 1 | logic | status, see below |
| ready | output | 1 | logic | status, see below |

| Logic signal | Analog port | Description |
| --- | --- | --- |
| band[5:0] | band0 to band5 | oscillator band code |
| icp[4:0] | icp0 to icp4 | pump current code from the band table |
| trim[3:0] | trim0 to trim3 | sink trim code |
| ratio_sel[1:0] | p1, p0 | MMD modulus minus 28 |
| dtc_code[6:0] | c0 to c6 | DTC delay code |
| park | park | parks the oscillator, /2, MMD, gate, amplifier and pump bias |
| cp_hiz | hiz | pump in tri-state |
| iso | iso | filter isolated from the pump |
| mmd_restart | restart | holds the MMD, released on a reference edge |
| gate_en | gate_en | opens the output gate |
| gate_rst | gate_rst | closes a running gate through its gating latch |
| refdiv_rst | refdiv_rst | holds refdiv4 low |
| preset | preset | drives the pump output to mid-window through bias, the band search and alignment |
| fb | fb | retimed MMD output, clock of the fb domain |
| bbpd_q | bbpd_q | retimed sampler decision |
| tog | tog | refdiv4 output, one edge every four reference periods |

The preset cell drives the pump side of the isolation switch from a mid-rail rppd divider while `preset` is high and `park` is low. It brings vctrl from either rail to within 3.4 mV of mid-window in the 8 us of bias (preset bench on the schematic, every corner, 22 December), draws 60 uA only while enabled, and leaks only into the pump side in standby.

## Registers

The host registers are synchronised into the reference domain by two flip-flops. The channel word is captured only when `enable` rises in the idle state, so a new channel is loaded by taking `enable` low and high again.

| Register | Width | Description |
| --- | --- | --- |
| enable | 1 | starts a cold start when raised, and parks the IP and clears the status when lowered |
| standby | 1 | closes the gate and parks the IP with its codes held while high, and wakes it when lowered |
| chan_int | 5 | integer part of the ratio N, 29 or 30 |
| chan_frac | 16 | fractional part of N in units of 1/65536 |

The output frequency is 125 MHz times N, where N = chan_int + chan_frac / 65536. N must lie between 29.28 and 30.72. A word with chan_int of 29 requires chan_frac of at least 18351, and a word with chan_int of 30 requires chan_frac of at most 47185. Any other word sets cal_fail at once.

| Status | Asserted | Cleared |
| --- | --- | --- |
| locked | at the end of the lock wait of a cold start or wake | when the gate has closed for standby or disable, or at once when ref_lost rises |
| ready | when the gate has opened | when the gate starts to close, or at once when ref_lost rises |
| ref_lost | when the watchdog finds the reference missing | when the returned reference has taken the sequencer into the wake or bias state |
| cal_fail | when calibration fails or fb stops, with the gate closed and the IP parked | when enable is lowered |

## Operation

### Power-up and cold start

While `por` is high the logic is held in idle, the oscillator, pump and CML stages are parked and clk_out is held low. When `enable` rises the sequencer checks the channel word and steps through the states below. The durations are set by parameters of `dpc_sequencer`, `dpc_band_search` and `dpc_lms` and are given in reference periods (8 ns).

| State | Duration | Action |
| --- | --- | --- |
| bias | 1000 periods (8 us) | bias settles with the pump in tri-state and vctrl preset |
| band search | 27135 periods (217 us) | six binary trials from band 32, the first five counted over 2048 periods and the last over 8192, then the other code of the final pair over 8192, and the nearer band of the pair is kept |
| pump table load | 6 periods | pump code read from the band table, MMD restarted on a reference edge |
| lock wait | 2000 periods (16 us) | loop closed |
| coarse LMS | 4096 fb cycles (33 us) | DTC gain converged roughly with the trim at code 8 |
| sink trim | 1152 fb cycles a code | trim walks until the mean sampler sign reverses and keeps the nearer of the two codes |
| LMS | 4096 fb cycles (33 us) | DTC gain converged, then held |
| frequency check | 1097 periods (8.8 us) | fb counted over 1024 periods with the loop closed, which must give 1024 within one count |
| release | 8 periods | gate opened, ready asserted |

When the fraction lies within 1/64 of an integer, the search runs on the word 1/128 further from that integer, and the trim and LMS run on the word 1/64 further from it. The loop relocks for 512 periods when it moves to that word and again when it returns to the target. This is needed because the loop tracks a slow residue ramp and hides it from the sampler.

A cold start of the default channel (N = 30.125) at the typical corner reaches ready 334.1 us after enable, in band 26 at pump code 11 and trim code 8, with vctrl at 0.537 V (model, `make typ` on the stored typical fit). At N = 29.28, 30.00 and 30.72 on the stored typical, slow and fast fits, a cold start reaches ready after 334 to 388 us (model).

### Normal running

In normal running the modulator updates the MMD modulus and the DTC code right after each fb edge, and LMS and the trim are frozen. The bandwidth and phase margin hold at every channel with the band's pump code (see Performance). Lowering `enable` closes the gate within eight reference periods and returns the IP to idle with everything parked.

### Standby and wake

Raising `standby` closes the gate and waits eight periods for its synchroniser. A standby raised during calibration takes effect after the frequency check. The oscillator, /2, MMD first cell, gate, amplifier and pump bias are then parked, the pump is put in tri-state and the filter is isolated. The band, pump, trim and DTC gain codes and the accumulator are held. The filter's standby leakage (see Performance) moves vctrl by a few millivolts at most over 100 us.

Lowering `standby` wakes the IP along the path below. The band search and the trim are skipped.

| State | Duration | Action |
| --- | --- | --- |
| wake | 64 periods (0.51 us) | park released, bias and oscillator start |
| align | 2 periods | MMD restarted on a reference edge |
| relock | 512 periods (4.1 us) | filter and pump reconnected, fb counted over the last 64 periods, which must give 63 to 65 |
| release | 8 periods | gate opened, ready asserted |

The loop settles to 10 ps well inside the relock wait (see Performance).

### Reference loss and relock

`refdiv4` divides the reference by eight, so its output toggles every four reference periods. The watchdog in the fb domain counts fb cycles between toggle edges. After six cycles with no edge, which is at most eight missing reference periods, it tri-states the pump, closes the gate and raises ref_lost. Ten cycles are allowed for the first edge after park or an MMD restart, because the toggle phase is unknown there. The oscillator keeps running on the held vctrl.

When the reference returns, a loss during normal running, standby close or wake relocks along the wake path with the held codes. A loss during calibration restarts the cold start from the bias state.

### Calibration failure

cal_fail is raised, the gate is kept closed and the IP is parked in any of these cases:

- a channel word outside the range above,
- a band search that ends at band 0 or 63 more than 24 counts of the 8192-period window from target, or whose counter saturates,
- a sink trim that reaches the end of its range without a reversal,
- a frequency check or a relock count outside its window,
- fb with no edge for more than 64 reference periods in any state from the band search on. The fb-domain watchdog cannot see its own clock stop, so this is checked from the reference side. If the gate is open, it is closed within eight periods before the IP is parked.

cal_fail stays high until `enable` is lowered.

## Performance

Every figure in this section and under Power, and every drawn area, comes from the last CI run of 24 December, on commit 4ab425a (`.ci/run` on a clean clone, 8 cores), which runs `signoff run` on `signoff/datapathclock.toml` and on the drawn configuration `signoff/datapathclock_pump.toml`. The three cp_charge rows come from the CI run of 25 December on commit 7640e6a, whose cp_charge bench reads one reference cycle after one to settle. Of that run's other figures, only those that the README names (shortest phase, duty, first pulse, jitter, band step, slack, start-up gain) were compared with this section, and they are the same. The CI runs of 26 December on commits fb177b3 and 483dfa9, whose table.md files are equal, gave every figure of the README's table; this section's other figures were not compared with them. The column "From" says what was simulated:

| From | Netlists |
| --- | --- |
| schematic | schematic netlists with estimated wire loads |
| extracted | extracted layout (capacitance only) of the PFD, pump, amplifier, bias and filter |
| mixed | top level or loop with the PFD, pump, amplifier, bias and filter extracted and the other blocks schematic |
| model | loop model on parameters fitted at the corner in the same run from mixed netlists |
| layout | GDS of the five drawn cells, checked with the PDK's DRC deck and LVS |
| RTL | SystemVerilog of the logic in Icarus |
| routed layout | logic placed and routed by the OpenROAD flow, timed at the slow and fast corners |

The corners are these:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| typ | tt | 1.2 V | 27 °C | typical |
| slow | ss | 1.14 V | 125 °C | wcs |
| fast | ff | 1.26 V | -40 °C | bcs |

Where a row holds several cases (channels, bands, control voltages, frequencies, mismatch samples), each corner gives the worst case or the range. Limits are those of the sign-off configuration, and a limit stated at one corner applies at that corner alone.

### Specification rows

| Figure | Limit | typ | slow | fast | Bench | From |
| --- | --- | --- | --- | --- | --- | --- |
| lowest oscillator frequency, 64 bands | at most 7.32 GHz | 6.937 | 6.946 | 6.904 | vco_bands | schematic |
| highest oscillator frequency, 64 bands | at least 7.68 GHz | 8.041 | 8.165 | 7.876 | vco_bands | schematic |
| highest oscillator frequency in band 0, ff transistors and wcs passives at 1.26 V, -40 and 125 °C | at least 7.68 GHz | 7.714 to 7.732 | | | vco_cross | schematic |
| lowest oscillator frequency in band 63, ss transistors and bcs passives at 1.14 and 1.26 V, -40 and 125 °C | at most 7.32 GHz | 7.186 to 7.299 | | | vco_cross | schematic |
| smallest overlap of adjacent bands | at least 20 % | 66.61 | 60.39 | 70.85 | vco_bands | schematic |
| closed-loop bandwidth, every channel and band-boundary channel | 1.5 to 3 MHz | 1.78 to 2.31 | 1.96 to 2.66 | 1.70 to 2.26 | model | model |
| phase margin, same channels | at least 55 deg | 60.4 | 58.3 | 59.5 | model | model |
| integrated jitter, 10 kHz to 62.5 MHz, N = 30.015625 | at most 1.5 ps at slow | | 0.828 | | model | model estimate |
| integrated jitter, stretch | at most 1.2 ps at slow | | 0.828 | | model | model estimate |
| reference spur, untrimmed, ten mismatch samples | at most -42 dBc at slow | | -95.1 (sample 7) | | refspur | mixed |
| fractional spur at 1/64 off integer after LMS | at most -40 dBc at slow | | -48.2 | | model | model |
| fractional spur, stretch | at most -45 dBc at slow | | -48.2 | | model | model |
| time to 10 ps phase error after 100 us of standby | at most 5 us | 1.91 | 2.28 | 1.73 | model | model |
| shortest output high or low phase, enable swept over 20 phases and gate_rst over 12, reference loss, the /2 driven by the oscillator beside the MMD; missed with slow transistors at 1.14 V at -40 °C with wcs or bcs passives, at 27 °C with wcs passives and at every temperature with typical passives (Unmet figures) | at least 40 % | 47.51 | 42.66 | 48.13 | gate | schematic |
| shortest output high or low phase, supply ramp under por and park and wake, same deck | at least 40 % | 47.19 | 41.94 | 47.96 | gate_wake | schematic |
| supply power of the IP in lock, logic included | at most 90 mW at typ | 35.7 | | | loop_tran | mixed |
| analog part of that power, transistor deck | none | 26.3 | | | loop_tran | mixed |
| logic part of that power, flow estimate | none | 9.35 | | | flow | routed layout |

Both stretch rows are met. The jitter and the phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. It is made at slow alone, and it leaves out the white part of the oscillator's common-mode noise and the gate's opposite converter and restore inverter.

### Lock on transistors and the model

The settling run uses behavioural oscillator and dividers fitted at the corner, with every other block on transistors, and starts 200 ps from lock. The step run has every analog block on transistors, starts in lock with a 100 ps phase step and runs 12 reference cycles.

| Figure | Limit | typ | slow | fast | Bench | From |
| --- | --- | --- | --- | --- | --- | --- |
| largest phase error over the last 20 reference cycles of settling | at most 10 ps | 9.27 | 9.40 | 8.25 | loop_settle | mixed |
| output cycle count error, ten reference cycles and every fb interval | 0 | 0 | 0 | 0 | loop_tran | mixed |
| sign of the correction after a 100 ps step | +1 | +1 | +1 | +1 | loop_tran | mixed |
| correction after ten cycles against the model's | 0.85 to 1.15 | 1.033 | 1.060 | 0.925 | loop_tran | mixed |
| largest difference of model and transistor step trajectories, share of the step | at most 20 % | 1.53 | 3.76 | 3.85 | loop_tran | mixed |
| band table's gain in band 32 against two oscillator chain runs | 0.95 to 1.05 | 1.008 | 1.008 | 1.004 | model | model |
| lock-point reach of every band a channel uses | at most 0.11 V | 0.102 | 0.110 | 0.092 | model | model |
| sink trim code changes over 65536 cycles after ready | 0 | 0 | 0 | 0 | model | model |
| failed logic function cases on the corner's own fits | 0 | 0 | 0 | 0 | model | model |
| failed checks of the logic bench on its written test loop | 0 | 0 | | | logic | model |
| unknown outputs after reset (Icarus) | 0 | 0 | | | logic | RTL |

The settling run stops as soon as its rule holds, so its figure lies just under 10 ps by construction.

The step run takes the DTC's miss on each code's residue, measured on fb and fb_dtc, out of the deck's edges before it compares them with the model, which has no DTC. The open-loop run that places the loop is repeated once the deck has been retuned, and vctrl is set on the secant through both runs, so the loop starts within 10 ppm of its channel (failure note on the step correction at fast after a retune).

### Blocks

| Figure | Limit | typ | slow | fast | Bench | From |
| --- | --- | --- | --- | --- | --- | --- |
| flattest oscillator gain within 0.12 V of mid-window, outer bands | -116 to -92.8 MHz/V | -94.2 | -95.6 | -93.5 | vco | schematic |
| steepest oscillator gain within 0.12 V of mid-window, outer bands | -116 to -92.8 MHz/V | -113.0 | -112.4 | -115.8 | vco | schematic |
| least gain over the window against mid-window, outer bands | at least 0.5 | 0.637 | 0.509 | 0.606 | vco | schematic |
| oscillator start-up loop gain, outer bands | at least 3 at slow | | 2.32 (missed) | | vco | schematic |
| oscillator core power, outer bands | at most 6 mW at typ | 5.97 | | | vco | schematic |
| /2 swing into the MMD and gate | at least 0.25 V | 0.456 | 0.310 | 0.564 | div2 | schematic |
| /2 toggles at 7.68 and 8.06 GHz and the MMD divides from it | yes | yes | yes | yes | div2 | schematic |
| /2 supply current | at most 3.33 mA at typ | 3.14 | | | div2 | schematic |
| MMD count error at 29, 30 and 31, 4.03 GHz | 0 | 0 | 0 | 0 | mmd | schematic |
| MMD division within 24 ns of park release, clock growing over 2 ns | 0 | 0 | 0 | 0 | mmd | schematic |
| fb high time | at least 3 ns | 3.90 | 4.45 | 3.95 | mmd | schematic |
| fb edges while parked | 0 | 0 | 0 | 0 | mmd | schematic |
| DTC range, code 0 to 127 | at least 300 ps | 427.7 | 596.7 | 323.9 | dtc | schematic |
| DTC edge error with the code changed inside | within 2 ps | -0.06 | 0.13 | -0.05 | dtc | schematic |
| BBPD threshold against the PFD balance point | within 5 ps | -0.13 | 0.60 | -0.13 | bbpd | schematic |
| BBPD decision after the reference rising edge | at least 4 ns | 4.25 | 4.34 | 4.18 | bbpd | schematic |
| PFD overlap pulse | 120 to 180 ps | 158.3 | 174.1 | 129.3 | pfd | extracted |
| amplifier gain-bandwidth, least of three voltages | at least 125 MHz | 254 | 134 | 418 | amp | extracted |
| amplifier phase margin at pump code 31 | at least 55 deg | 66.0 | 74.7 | 59.2 | amp | extracted |
| amplifier open-loop gain | at least 20 dB | 29.1 | 21.4 | 32.7 | amp | extracted |
| zero-phase charge over half the trim reach, five voltages | at most 1 | 0.23 | 0.73 | 0.52 | cp_charge | extracted |
| charge with fb 100 ps late against 100 times the slope at zero | at least 0.8 | 0.860 | 0.845 | 0.829 | cp_charge | extracted |
| the same with fb 100 ps early | at least 0.8 | 0.882 | 1.108 | 0.842 | cp_charge | extracted |
| pump bias within 1 % after park release | at most 0.5 us | 0.215 | 0.274 | 0.171 | cp | extracted |
| loop filter zero | 0.2 to 0.4 MHz | 0.306 | 0.248 | 0.380 | filter | extracted |
| vctrl leakage in standby at 125 °C | at most 4 nA | 2.37 | 1.94 | 3.22 | filter_leak | extracted |
| vctrl against mid-window when the band search starts, 8 us of bias from either rail | within 10 mV | -2.78 | -3.39 | -1.56 | preset | schematic |
| output duty with the enable high, 7.32 and 7.68 GHz | 45 to 55 % | 52.3 to 52.5 | 52.0 to 52.5 | 51.8 to 51.9 | gate | schematic |
| first pulse after opening against the steady phase | at most 3 points | 1.00 | 2.34 | 0.30 | gate | schematic |
| output pulses that do not go from rail to rail, sweeps at 7.32 and 7.68 GHz | 0 | 0 | 0 | 0 | gate | schematic |
| the same through park and wake at 7.68 GHz | 0 | 0 | 0 | 0 | gate_wake | schematic |
| output edges through park and wake | 0 | 0 | 0 | 0 | gate_wake | schematic |
| refdiv4 half period in reference periods | 3.9 to 4.1 | 3.9995 to 4.0005 | 3.9994 to 4.0006 | 3.9999 to 4.0001 | refdiv4 | schematic |
| supply current of the parked IP, logic aside | at most 0.2 mA at typ | 0.059 | | | standby | mixed |
| DRC violations of the five drawn cells | 0 | 0 | | | drc | layout |
| LVS of the five drawn cells | match | match | | | lvs | layout |
| detailed-route violations of the logic | 0 | 0 | | | flow | routed layout |
| antenna violations of the routed logic | 0 | 0 | | | flow | routed layout |
| worst setup slack of the logic at slow and fast, 5 % derate | at least 0 ns | 0.327 | | | flow | routed layout |
| worst hold slack of the logic at slow and fast, 5 % derate | at least 0 ns | 0.070 | | | flow | routed layout |

The gate_cross bench, run on the present gate after that CI run (`signoff sim` of 25 December, schematic), holds the gate rows at six crossings of slow transistors at 1.14 V: -40 °C with wcs, with bcs and with typical passives, 27 °C with wcs and with typical passives, and 125 °C with typical passives.

| Figure | Limit | Least to greatest over the six crossings and both ends | Bench | Source |
| --- | --- | --- | --- | --- |
| shortest output high or low phase, enable and gate_rst swept | at least 40 % | 0.43 to 48.67 (missed at every crossing: 0.43 at -40 °C with bcs passives, 17.84 with wcs and 25.97 with typical ones, 38.84 and 29.28 at 27 °C with wcs and typical passives, 37.18 at 125 °C) | gate_cross | schematic |
| output pulses that do not go from rail to rail | 0 | 0 to 32 (missed at -40 °C with each of the three passive corners) | gate_cross | schematic |
| output duty with the enable high | 45 to 55 % | 47.57 to 52.11 | gate_cross | schematic |
| first pulse after opening against the steady phase | at most 3 points | 0.77 to 2.47 | gate_cross | schematic |

The gate bench run once outside CI at slow, typical and fast transistors, 1.14 and 1.26 V and -40, 27 and 125 °C, with typical passives (`signoff sim` of 25 December, schematic), misses the shortest-phase row only with slow transistors at 1.14 V, the three crossings with typical passives above. Every other case meets every gate row, the shortest phase at 41.97 % or more and the duty within 51.67 to 54.03 % (crossing record).

### Unmet figures

Every row of the CI run above is met except the oscillator's start-up gain, which stands open below with the other open items; the gate_cross rows missed above stand open as well. The crossing figures come from single runs of the block benches outside CI on schematic netlists, at ss_cold (ss, 1.14 V, -40 °C, bcs passives) and ff_hot (ff, 1.14 V, 125 °C, wcs passives).

| Figure | Reason |
| --- | --- |
| start-up loop gain (slow, band 41) | The coil's loss is about 4.4 of the 5.9 mS of tank loss at slow, so a loop gain of 3 needs about 30 % more transconductance, while typ already draws 5.96 of the 6 mW. The bank switches were widened as far as the top band allows. |
| oscillator gain near mid-window at the crossings | In the outer bands that the channels use, the flattest gain is -88.2 MHz/V at ss_cold and -90.0 MHz/V at ff_hot, and the steepest is -118.2 MHz/V at ff_hot (vco bench, 24 December). The window gain ratio is met at both crossings. |
| loop at the crossings | On the final design the model bench misses logic_failures at both crossings (three trim_frozen cases). The sink trim senses balance through the bang-bang sampler and ends about its threshold times the pump gain from balance, more than one trim step at the thresholds fitted there. band_step misses at ff_hot (0.117 V, model bench of 24 December). The loop benches meet their rows at both crossings: lock_settle 9.11 ps at ss_cold and 8.93 ps at ff_hot, step_correction 1.059 at ss_cold and 0.886 at ff_hot with the DTC's miss on each code taken out of the deck's edges (`signoff sim`, 23 December, schematic; the ss_cold step figure measured again on the kept waveforms). |
| output gate at the crossings | The gate_cross bench (`signoff sim` of 25 December, schematic) gives a shortest high or low phase of 0.43 % after a gate_rst pulse and 32 pulses that do not reach the rails at ss, 1.14 V, -40 °C with bcs passives and 7.68 GHz, 17.84 % and 31 such pulses with wcs passives at 7.32 GHz, and 38.84 % at ss, 1.14 V, 27 °C, wcs, 7.32 GHz. With typical passives it gives 25.97 % at -40 °C (7.68 GHz) with 31 partial pulses at 7.32 GHz, 29.28 % at 27 °C and 37.18 % at 125 °C (both 7.32 GHz). The output duty and first pulse are met in every case. The gating decision reaches the pass latch at a point of its transparent window that moves by most of a period over process, temperature and the passives (failure note on the request's arrival at the pass latch). |
| PFD overlap at ss_cold | 183.1 ps on the extracted PFD against 120 to 180 ps, its slowest reset path. |
| reading of the oscillator gain | The vco bench reads each local gain from two 8-cycle frequency readings at a 2 ps step, which scatter by up to about 5 MHz/V where the gain changes quickly. At a 0.5 ps step the same deck gives -91.8 MHz/V for the flattest gain near mid-window at typ and 0.498 for the window ratio at slow, so kvco_near_mid_flat and kvco_window hold only within that scatter. |
| band choice near a tie | Each count of the final pair can be one fb edge out, so two bands whose distances to the target differ by less than two counts (0.92 MHz at the output) are ordered by the phase of the count window. The four such cases are listed misses of the logic bench. |

### Jitter by source

Each source of the jitter estimate was integrated alone over 10 kHz to 62.5 MHz at the slow corner (model estimate, band 31, N = 30.015625, model bench of the same run). The root of the sum of the squares is the integrated jitter above.

| Source | Jitter (fs rms) |
| --- | --- |
| MMD retimer, converter, fb driver and CML latches | 686 |
| residual fractional error after LMS | 238 |
| DTC, sharpener stages included | 212 |
| oscillator supply pushing, assumed 10 nV/rtHz | 209 |
| PFD, flip-flops included | 190 |
| reference, assumed -150 dBc/Hz floor and -130 dBc/Hz at 1 kHz | 102 |
| oscillator | 77 |
| DTC supply, assumed 10 nV/rtHz | 70 |
| pump, amplifier and bias | 69 |
| output gate | 58 |
| oscillator common mode, flicker | 41 |
| DTC quantisation | 36 |
| filter | 33 |
| MMD clock buffer | 27 |
| /2 | 21 |

## Power

Each figure is the supply current or power that the block's own bench measures, with the block loaded by its next stage. The power of the whole IP in lock (loop_tran at N = 30.125 in band 26) and its current when parked (standby) are given with their limits under Performance. The logic runs in the benches as a cosimulation, so its power is the OpenROAD flow's estimate on the routed layout at typ (flow bench of the same run), which loop_tran adds to the transistor deck's.

| Block | Bench figure | Condition | typ | slow | fast | From |
| --- | --- | --- | --- | --- | --- | --- |
| oscillator core | p_core_mw (vco) | mid-window, outer bands | 5.64 to 5.97 mW | 4.30 to 4.57 mW | 7.57 to 8.08 mW | schematic |
| /2 | i_div2_ma (div2) | 7.68 GHz | 3.14 mA | 2.37 mA | 3.95 mA | schematic |
| MMD and retimer | i_mmd_ma (mmd) | 4.03 GHz input | 4.67 mA | 3.48 mA | 5.90 mA | schematic |
| output gate, converter and driver | i_gate_ma (gate) | 7.32 and 7.68 GHz, 200 fF, ten periods of the enable sweep, so the output runs for part of them | 6.23 to 6.24 mA | 4.70 to 5.61 mA | 7.33 to 7.35 mA | schematic |
| DTC | power_uw (dtc) | code sweep | 89.7 uW | 77.8 uW | 105.8 uW | schematic |
| pump, amplifier and bias | i_supply_ma (cp) | code 14, trim 8, 150 ps overlap pulses, mid-window | 1.48 mA | 1.19 mA | 1.84 mA | extracted |
| PFD, BBPD, refdiv4 | none | | no figure | | | |
| logic | logic_power_mw (flow) | both clocks at 125 MHz, every net toggling on half the clock edges | 9.35 mW | | | routed layout |

## Area

The PFD, pump, amplifier, bias and filter are drawn, and their area is the sign-off figure of the drawn configuration (`CELL.area_um2`). The other blocks are not drawn. For them the table gives device area, the sum of W times L of every MOS, rppd, rhigh and cap_cmim device in the netlist, counted through the hierarchy by `dpc_device_area` (`make device-area`). Device area is not drawn area. The drawn blocks show how far apart the two are, from 1.3 times for the capacitor-bound filter to 54 times for the PFD.

| Block | Drawn area (um2) | Device area (um2) |
| --- | --- | --- |
| PFD | 1112 | 20.7 |
| pump | 34,693 | 5195 |
| error amplifier | 5153 | 407 |
| pump bias | 7749 | 707 |
| loop filter | 52,053 | 40,261 |
| oscillator, coil not counted | not drawn | 2329 |
| /2 | not drawn | 344 |
| MMD and retimer | not drawn | 462 |
| DTC | not drawn | 67.6 |
| BBPD | not drawn | 8.0 |
| output gate | not drawn | 1101 |
| refdiv4 | not drawn | 8.3 |
| logic | 63,428 (cell area, 4442 cells, flow bench of 24 December on the regenerated pump table) | |

The five drawn cells cover 100,760 um2 and the seven blocks not drawn hold 4319 um2 of devices. The coil is a pi network standing in for a drawn inductor, and its netlist states no area, so it is not counted.

## Plots

`make plots` draws the pictures below from a sign-off run into `doc/` with matplotlib, which it installs into `build/plot-venv`. CI does not draw them. `PLOT_SPEC` names the spec folder of a run of `signoff/datapathclock.toml` (by default `build/signoff/datapathclock/spec`), `PHASE_NOISE` the slow corner's `phase_noise.txt` of the model bench, and `PLOT_RUN` the label that the pictures carry. The pictures here are drawn from the run above.

![Oscillator frequency against vctrl for all 64 bands at typ, slow and fast](tuning.png)

The tuning curves are the model bench's band fit of the schematic oscillator with its /2, MMD and gate loads at five control voltages, and the dots are the vco_bands bench at both ends of the window. The dashed lines are 7.32 and 7.68 GHz.

![vctrl and phase error of the loop_settle run at typ, slow and fast](lock.png)

The lock transient is the loop_settle run (mixed, with behavioural oscillator and dividers), from 200 ps off lock until its rule holds. The dashed lines are the 10 ps limit.

![Output phase noise by source at the slow corner](phase_noise.png)

The phase noise is that run's model estimate at the slow corner.

The drawn cells are shown in `layout_pfd.png`, `layout_cp.png`, `layout_cp_amp.png`, `layout_cp_bias.png` and `layout_filter.png`, made by `layout/png.py` from the built GDS, and the routed logic in `layout_logic.png` (`make flow-png`).

![PFD layout](layout_pfd.png)
![Pump layout](layout_cp.png)
![Error amplifier layout](layout_cp_amp.png)
![Pump bias layout](layout_cp_bias.png)
![Loop filter layout](layout_filter.png)
![Routed logic](layout_logic.png)
