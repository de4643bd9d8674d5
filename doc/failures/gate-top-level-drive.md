# Output gate under the top level's drive at slow and 3.84 GHz

The gate bench drove the /2 from a sine of 0.58 V about 0.56 V through 120 Ohm at every corner and put the MMD's load (20 fF) on the /2's q outputs. In the top level the tank drives the /2, and the MMD's first cell loads ip and in beside the gate, while qp and qn drive nothing. The gate then sees less swing: 0.31 V peak differential at slow and 7.68 GHz, against 0.37 V from the former bench's source.

## The fault in the bench

The gate bench now runs the oscillator and coil into the /2 as the top level wires them, with the whole MMD dividing by 30 on ip and in beside the gate. For each end of the output range it searches the band as the logic does and sets vctrl by a secant step in that band. gate_rst is swept over 12 phases of a period. The row gate_partial counts output pulses that cross a quarter or three quarters of the supply without going from rail to rail.

On the former gate, at slow and 7.68 GHz (band 21), the bench gives 1.93 % after a gate_rst pulse, 18.6 % on a close by the enable, 7.3 % in the standby run, 57.25 % duty and 16 partial pulses. At 7.32 GHz at slow every row holds (44.6 %). Both from `signoff sim` of 24 December on commit 39a0986.

## Cause

Two parts were short of margin at slow and 3.84 GHz.

- The drive stage (660 Ohm for eight units) swung each side only 0.37 V from the /2's 0.31 V. buffer2 then swings only 0.21 to 0.87 V into the 85 um of buffer3 and the pass latch, and buffer3's share of the period follows that swing, so the steady output was high for about 58 % of the period and the low phases after an opening fell under 40 %.
- The request came from one inverter of 1/2 um that drove the 12 um of the pass latch's input gates. Its edges took about 250 ps at slow, so after a close it was still at 0.2 to 0.6 V while the pass latch was transparent, pass hung at 0.6 to 0.8 V for a period, and the output gave part-height pulses.

Because buffer2 does not reach its rails at slow, its mean level also carries over from one cycle to the next. When the gate opens, buffer3 starts to switch, its Miller load on buffer2 changes, and the output's high share settles over about eight periods (52.6, 55.7, 54.2, 52.8 ... 50.4 % after the steady opening). The first pulse after a long close is therefore the longest, and the bench's first opening, 8 ns after the tank's kick, is its worst case for gate_first_pulse.

## Fix

| Device | Before | After |
| --- | --- | --- |
| Drive stage loads (rppd) | l=2.53u, 660 Ohm | l=3.4u, about 890 Ohm |
| Request | one 1/2 um inverter into the pass latch | that inverter, then 1/2.5 um and 3/7.5 um inverters |
| buffer3 pmos | 49 um | 50 um |

The drive pair stays at 12 um, because a wider pair loads the /2 beside the MMD: with 20 um pairs the /2 swing at slow fell from 0.31 to 0.27 V. The larger loads raise the drive stage's gain instead and leave the /2's load as it was (div2_swing 0.310 V at slow, `signoff sim` of 24 December on the drive loads at l=3.4u).

## Attempts

Short runs of the bench's sweep at slow and 7.68 GHz, the search left out. Shortest phase is the least of the en_rising, en_falling and rst cases. The first group ran on an earlier form of the deck (first opening 4 ns after the kick, no defined start of the /2 and MMD latches, band 18 at 0.61 V) Some of its runs counted partial pulses at 10 and 90 % of the supply, which also counts bumps of 0.12 V on the closed output; every count above zero in this table is of that kind.

| Change | Shortest phase | Duty | First pulse | Partial pulses |
| --- | --- | --- | --- | --- |
| Former gate | 11.4 % | 58.9 % | 3.39 | 26 |
| MMD moved to the /2's q outputs | 14.3 % | 55.3 % | 2.00 | 16 |
| Request buffered | 34.1 % | 59.2 % | 3.51 | 0 |
| Gating latch at four units, 2.1k loads, 6 um pairs, request buffered | 27.8 % | 61.6 % | 8.71 | 26 |
| The same, buffer3 halved | 30.4 % | 65.8 % | 22.05 | 115 |
| The same, MMD on the q outputs | 35.1 % | 57.0 % | 5.71 | 0 |
| The same, 20 um drive pairs | 37.4 % | 55.3 % | 4.79 | 0 |
| The same, 20 um drive pairs and buffer3 halved | 1.9 % | 61.7 % | 16.18 | 32 |
| Request buffered, 20 um drive pairs | 40.6 % | 54.1 % | 1.29 | 0 |
| The same, buffer3 pmos 51 um | 42.1 % | 52.0 % | 1.89 | 0 |
| The same, buffer3 pmos 53 um | 43.5 % | 50.2 % | 2.67 | 0 |
| The same, buffer3 pmos 55 um | 44.0 % | 48.4 % | 3.42 | 0.5 |
| Request buffered, 28 um drive pairs | 40.2 % | 54.4 % | 1.38 | 0.5 |
| Request buffered, buffer2 9/22.5 um | 34.4 % | 53.5 % | 4.11 | 0 |
| Request buffered, buffer3 at two thirds (24 um pair, 33 um pmos) | 39.9 % | 57.7 % | 6.73 | 0 |
| Request buffered, 16 um drive pairs, buffer3 pmos 52 um | 42.0 % | 51.9 % | 2.06 | 0 |
| Request buffered, drive loads l=3.0u | 40.8 % | 54.0 % | 1.20 | 0 |
| The same, buffer3 pmos 52 um | 43.1 % | 51.1 % | 2.28 | 0 |
| Request buffered, drive loads l=3.4u, buffer3 pmos 52 um | 43.4 % | 51.3 % | 1.95 | 0 |

The bench then got its present form. On it, with the request buffered and the drive loads at l=3.4u, in band 21 at 0.589 V and band 18 at 0.61 V:

| Change | Shortest phase | Duty | First pulse | Partial pulses |
| --- | --- | --- | --- | --- |
| buffer3 pmos 52 um | 44.1 / 42.6 % | 50.6 / 51.0 % | 3.12 / 3.38 | 0 / 0 |
| The same, pass inverter 6/15 um | 43.5 / 42.4 % | 51.7 / 52.1 % | 1.42 / 7.73 | 0 / 0 |
| The same, pass inverter 6/15 um, buffer3 pmos 51 um | 42.8 % / not run | 52.6 % | 1.72 | 0 |
| buffer3 pmos 51 um | 43.4 % / not run | 51.5 % | 2.72 | 0 |
| buffer3 pmos 50 um (kept) | 42.7 / 41.1 % | 52.5 / 52.9 % | 2.32 / 2.53 | 0 / 0 |
| buffer2 7/17.5 um | 33.2 % / not run | 43.3 % | 7.32 | 0 |
| Gating latch clocked from the other phase | 42.7 / 40.1 % | 51.0 / 51.4 % | 3.19 / 3.20 | 0 / 0 |
| The same, request unbuffered | 20.2 / 6.1 % | 50.9 / 51.3 % | 1.79 / 30.25 | 7 / 14 |

With the pass inverter at 6/15 um one reopening after gate_rst in band 18 gave a first high phase of 44.3 %: the request still reached the pass latch inside its transparent window there. The gating latch clocked from the other phase met every row at ss_cold (45.5 %, no partial pulse, band 38) but gave 36.5 % on a close at ff_hot (band 4), so it was not kept.

## Results

`signoff sim` of 24 December on the kept gate, the whole bench. Shortest phase covers the sweeps, the supply ramp and the standby run.

| Figure | Oscillator | typ | slow | fast | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| min_phase_pct | 7.32 GHz | 47.61 % | 44.44 % | 47.95 % | 45.85 % | 47.07 % |
| | 7.68 GHz | 47.08 % | 41.94 % | 47.77 % | 0.58 % | 46.45 % |
| duty_pct | 7.32 GHz | 52.30 % | 51.99 % | 51.77 % | 49.80 % | 52.83 % |
| | 7.68 GHz | 52.49 % | 52.48 % | 51.86 % | 47.57 % | 53.12 % |
| first_pulse_difference_pct | 7.32 GHz | 0.83 | 1.32 | 0.23 | 1.30 | 0.83 |
| | 7.68 GHz | 1.00 | 2.33 | 0.30 | 0.77 | 0.97 |
| partial_pulses | 7.32 GHz | 0 | 0 | 0 | 0 | 0 |
| | 7.68 GHz | 0 | 0 | 0 | 33 | 1 |
| park_edges | 7.68 GHz | 0 | 0 | 0 | 0 | 0 |

At slow the least phase at 7.68 GHz is the standby run's (41.94 %); the sweep's is 42.66 % on an opening. The crossings remain open (pending rows gate_cross_runt and gate_cross_partial): there the request's arrival in the pass latch's window moves by about half a period, and no fixed phase of the gating latch suits ss_cold and ff_hot together. The attempts to retime it in the output chain's own clock, or to send it through copies of the chain's converters, are in the failure note on the request's arrival at the pass latch.

## Side effect

In the CI run of 24 December on commit 6d44815, every gate row held at typ, slow and fast, but loop_tran at fast missed step_correction (0.824 against at least 0.85, 0.850 on commit 015bc65). The deck had started 48 to 68 ppm below its channel after a retune on the chain runs' gain; the fix is in the failure note on the step correction at fast after a retune. The gate's own share in the change was not traced.
