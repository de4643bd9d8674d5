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

Every analog block exists as hand-written SPICE on the kit's devices, and the loop closes on transistors at the typical corner. The logic so far is the modulator alone. The sequencer, band search, LMS, watchdog, the loop model, the OpenROAD flow, the drawn layouts and the planted faults are not built yet, and each of them stands in `signoff/pending` with its reason.

## Results

Every figure below comes from the CI run of `signoff run signoff/datapathclock.toml` on schematic netlists with estimated wire loads; no block is drawn yet. Each row names the bench that made it. The loop model does not exist yet, so no figure here is from the model, and jitter and spurs are not estimated yet.

| Figure | Limit | typ | slow | fast | Bench |
| --- | --- | --- | --- | --- | --- |
| settled phase error over the last 20 reference cycles | at most 10 ps | 5.2 ps | not run, the MMD does not divide | 14.8 ps | loop_settle |
| output cycle count error over ten reference cycles | 0 | 0 | not run, the MMD does not divide | 0 | loop_tran |
| correction sign against a 100 ps phase step | +1 | +1 | not run | +1 | loop_tran |
| power of the IP in lock (logic in d_cosim not included) | at most 90 mW | 21.5 mW | not run | 28.5 mW | loop_tran |
| open-loop frequency error cancelled by the vctrl preset | | -347 ppm | not run | -91 ppm | loop_tran |
| error amplifier gain-bandwidth, lowest of 0.3, 0.6 and 0.9 V | at least 125 MHz | 248 MHz | 146 MHz | 378 MHz | amp |
| DTC range, code 0 to 127 | at least 300 ps | 428 ps | 597 ps | 324 ps | dtc |
| DTC edge error with the code changed inside | within 2 ps | -0.06 ps | 0.13 ps | -0.05 ps | dtc |
| MMD count error at 29, 30 and 31, 4.03 GHz | 0 | 0 | no division | 0 | mmd |
| fb high time | at least 3 ns | 4.01 ns | no division | 4.01 ns | mmd |
| shortest output phase through enable, reset and supply ramp | at least 40 % | 45.7 % | 0 % (no output) | 46.2 % | gate |
| pump bias settling after park | at most 0.5 us | 0.20 us | 0.25 us | 0.16 us | cp |
| BBPD threshold against the PFD balance point | within 5 ps | -0.13 ps | 0.60 ps | -0.13 ps | bbpd |
| BBPD decision after the reference rising edge | at least 4 ns | 4.25 ns | 4.34 ns | 4.18 ns | bbpd |

Oscillator range and band overlap, bandwidth and phase margin, jitter, the reference and fractional spurs, wake and the model's agreement have no bench yet and stand in the pending list.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine image. `signoff run signoff/datapathclock.toml` runs every bench at the typical, slow and fast corners and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`, which CI prints. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, g++ and the IHP SG13G2 kit under `$PDK_ROOT`, all on the machine image.

On a fresh machine, these two commands do all the set-up and run the main job (the typical-corner lock) and the tests:

```
make setup typ
make setup test
```

CI runs `.ci/run`, which installs what it uses, builds everything from source, runs the tests, runs `signoff run` on each configuration in `signoff/` and prints the pending list.

## Loop benches

Both loop benches are command benches that first measure the blocks they rely on at the corner. The oscillator with its coil and divide-by-2, run at two bands, gives the band that reaches the channel near 0.65 V and then that band's output frequency at three control voltages, the DTC gives its step at three codes, and the pump gives its net charge at zero phase error at two sink-trim codes. The trim code that nulls that charge stands in for the one-shot sink trim until `dpc_lms` exists, because both end at the code where the pump's own offset is cancelled. The DTC gain is the output period over the measured step, held fixed until LMS exists.

| Bench | Run | Figures |
| --- | --- | --- |
| `loop_settle` | Behavioural oscillator with divide-by-2 (a d_osc phase integrator on the fitted frequency table) and behavioural MMD (Icarus, with the retimer delay and high time measured on the transistor MMD), every other loop block on transistors, the modulator in d_cosim. A three-cycle run with the pump in tri-state gives the feedback edge times; the loop then starts 200 ps from lock and runs 1.6 us. | `phase_error_ps`, the largest error over the last 20 reference cycles |
| `loop_tran` | Every block on transistors and the modulator in d_cosim. A three-cycle open-loop run of the same deck with the pump in tri-state measures the deck's own frequency error, which the vctrl preset cancels. The loop then starts in lock with a 100 ps phase step. | `count_error` (output cycles over the first ten reference cycles against the modulator's logged ratios), `correction_sign`, `power_mw`, `preset_freq_error_ppm` |

The whole deck runs at about 23 time points a second, so `loop_tran` runs 12 reference cycles after the step rather than 25. The throughput note (`doc/throughput.md`) gives the time points, CPU minutes and CI wall time.

## Changes to the plan

| Change | Reason |
| --- | --- |
| fb stays high for at least 3 ns (16 input cycles, 4.0 ns at typ) | the logic needs that long at the slow corner to settle the DTC code before the DTC register loads on the falling edge of the delayed fb |
| the gate has a second reset, `por`, and `rst` clears only the first synchroniser latch | an asynchronous clear of a running gate cuts an output pulse short; only power-up may force the output low directly |
| refdiv4 has three flip-flops | a toggle every four reference periods is a divide-by-8, which two flip-flops cannot make, and the watchdog's six-cycle threshold assumes edges four periods apart |
| the loop benches choose the band at the corner and lock near 0.65 V | the oscillator's gain is curved (slightly positive near 0.3 V, near -200 MHz/V at 0.9 V), so a lock point near mid-window on the steep side keeps the loop gain well defined; a flatter curve needs the varactor gates biased through kit capacitors, a change to the architecture |
| `loop_tran` runs 12 reference cycles after the step, not 25 | the whole deck has 846 transistors and runs at about 25 time points a second, so 25 cycles would take close to an hour a corner (see the throughput note) |

## Repository

| Folder | Contents |
| --- | --- |
| `circuits/` | one block a file, SPICE subcircuits; `circuits/behavioural/` holds the behavioural oscillator and MMD used by `loop_settle` only |
| `rtl/` | SystemVerilog logic |
| `model/` | C++ measurement code and its tests |
| `benches/` | ngspice decks, the loop bench scripts and their d_cosim wrappers |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | design review table, failure notes |
| `tests/` | test inputs written here (`cases/`) |
