# Output gate request arriving late in the pass latch's window with slow transistors at -40 C

The gate's pass latch is transparent while buffer1 is high, for about half a period, and takes the request from the gating latch there. Slow transistors at 1.14 V and -40 C are inside the specification's range but are not a locked corner. This failure is not mended: the gate is unchanged, and the gate_cross bench now measures it in CI (pending rows gate_cross_runt and gate_cross_partial).

## The fault

On the gate of the CI run of 24 December (commit 4ab425a), the gate bench at slow transistors, 1.14 V and -40 C with wcs passives gave these figures (`signoff sim` of 25 December with a configuration that adds that corner to the project's own, schematic):

| End | min_phase_pct | partial_pulses | Worst case |
| --- | --- | --- | --- |
| 7.32 GHz, band 42 | 17.84 % | 31 | a gate_rst pulse, 22.02 % on a close by the enable |
| 7.68 GHz, band 22 | 36.56 % | 0 | a gate_rst pulse, 40.89 % on an opening |

The crossing runs of 24 December gave 0.58 % and 33 partial pulses at ss_cold (bcs passives) and one partial pulse at ff_hot, both at 7.68 GHz.

## Cause

The request moves on the divider's clock, through the gating latch and then one inverter of gating_n with a long, weak nmos and two more inverters. The clock reaches buffer1 through the drive stage, the two averaging mirror converters and buffer1. The two paths scale differently with process, supply, temperature and the passives, so the request's arrival against buffer1's rise moves by most of a period. In short runs of the bench's deck (ngspice, first 24 ns, five openings and closes, at the band and vctrl that the bench's search found), a close reached the pass latch 60 to 79 ps after buffer1 rose, and an opening 110 to 246 ps after:

| Corner, 7.68 GHz unless named | Period | Close | Opening |
| --- | --- | --- | --- |
| typ | 261 ps | 60 ps | 246 ps |
| ff, 1.14 V, 125 C, wcs | 261 ps | 62 ps | 220 ps |
| ss, 1.14 V, -40 C, bcs | 260 ps | 68 ps | 110 ps |
| ss, 1.14 V, -40 C, wcs | 256 ps | 79 ps | 154 ps |
| ss, 1.14 V, -40 C, wcs, 7.32 GHz | 273 ps | 78 ps | 135 ps |

A close is taken through the latch's pmos side, which is open while buffer2 is low, from about 60 ps after buffer1's rise to about 60 ps after its fall at slow transistors and -40 C. An opening is taken through the nmos side, open while buffer1 is high. A CMOS stage takes about 60 ps there. A close that comes 27 ps into the pmos side's window still left pass_b part way when it shut, and pass settled only about 300 ps later, across the next high phase (the 7.32 GHz case). With bcs passives the opening came 110 ps into a window of 130 ps, and the short run gave a shortest phase of 13.6 %.

## Attempts

None is kept. Whole deck means the gate bench's deck with the band and vctrl of the bench's search; short runs are as above. All at slow transistors, 1.14 V and -40 C, wcs passives and 7.32 GHz unless named.

| Change | Result |
| --- | --- |
| Two CMOS latches clocked from buffer1 and buffer2 between the request and the pass latch, the first transparent with the pass latch and the second in the other half period, its pmos clock from an inverter of buffer2 (whole deck) | buffer2 peaks at 0.86 to 0.93 V there, so that inverter fell only to 0.42 to 0.47 V, and the second latch hung between the rails and left the gate open |
| The same with the second latch clocked from buffer1 and a light inverter of it, stronger keepers and input pairs (whole deck) | the first latch took 140 ps to write a close that came 80 ps before its window shut and hung for 300 ps after; pulses of 5.5 % and 56 partial pulses |
| The second latch driving the pass latch with no inverter between, its nmos clock from buffer2 (whole deck) | its output never fell below 0.44 V, so the gate stayed open |
| Six sizings of the two latches, input pairs of 2 to 4 um nmos, keepers of half to the full input, with and without an inverter after the second (short runs) | shortest phase 10.0 to 17.5 % where the gate switched, none with all pulses full; the two latches need about two stage delays each, and half a period is about two |
| One copy of the chain's mirror converter (a third of it at a third of its current) and two inverters in place of the single inverter, gating latch as before (short runs) | close 109 to 132 ps and opening 126 to 189 ps after buffer1's rise at typ, ff_hot and both ss cold cases: the spread shrank, but the close sat at the end of the window |
| The same with the gating latch in the other phase (short runs) | at 7.68 GHz the opening came 10 ps into the window and the first pulse after it was 36.8 % |
| Two copies in opposite phase, as convert and opposite, and two inverters, gating latch in the other phase (short runs) | close and opening within 11 ps of the window's opening |
| Two copies in opposite phase driving the two halves of one request inverter, as convert and opposite drive buffer1, gating latch in the other phase (whole benches, below) | close and opening together, 27 to 77 ps before the window in the short runs; every crossing met runt and gate_partial, but gate_first_pulse missed at slow |
| The same with the request inverter's halves at 1.5/3.75 um (whole deck, 7.68 GHz) | first pulse 3.96 at slow and 3.84 at ss, 1.14 V, 27 C, wcs |
| The same with both copies at half the chain's converter and 3 units each (whole deck, 7.68 GHz) | first pulse 4.77 at slow, and 15.7 with 36.7 % at ss, 1.14 V, 27 C |
| The copies' input pairs at 2 um, a lighter load on the gating latch (whole deck, 7.68 GHz) | first pulse 4.19 at slow and 3.95 at ss, 1.14 V, 27 C, shortest phase 39.7 % at ss, 1.14 V, -40 C, bcs |
| The pass inverter at 6/15 um, with and without 6 um nmos in the pass latch's input pair, with and without 1/2.5 um request halves (whole deck, 7.68 GHz) | 1.2 to 9.0 % shortest phase and 18 to 30 partial pulses at slow |

The two-copy request of the eighth row gave, in `signoff sim` of 25 December on the schematic (gate bench at typ, slow and fast, gate_cross bench, gate_wake at slow):

| Figure | typ | slow | fast | ss, -40 C, wcs | ss, -40 C, bcs | ss, 27 C, wcs | ff, 125 C, wcs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| min_phase_pct | 47.37 % | 40.39 % | 48.07 % | 47.15 % | 45.56 % | 44.03 % | 46.68 % |
| first_pulse_difference_pct | 1.17 | 3.87 (missed) | 0.33 | 2.37 | 2.15 | 3.73 (missed) | 1.13 |
| duty_pct | 52.32 to 52.51 % | 52.19 to 52.73 % | 51.78 to 51.87 % | 49.52 to 50.58 % | 47.70 to 49.88 % | 51.88 to 52.43 % | 52.86 to 53.15 % |
| partial_pulses | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

gate_wake at slow gave 41.32 %, no partial pulse and no park edge. Each figure is the worse of the two ends except duty, and both first-pulse misses are at 7.68 GHz. On the present gate the pass rises 83 ps before buffer2's next rise after an opening at slow and 7.68 GHz; with the two copies it rose 65 ps before, and the first high phase fell about four points short of the steady one. Moving the request earlier with lighter or stronger copies did not shorten that miss, and the copies switch four bias units on the node that also biases the drive stage and the converters, which may kick the chain at every opening; that was not traced.

## What is left

A request path that scales with the chain, as the two copies do, but leaves the chain's bias alone, for example copies biased from a replica of their own, and that places the opening earlier than the close by about a stage, as the present gate does at most corners. It is not built.

## The miss with typical passives

The gate bench run once over slow, typical and fast transistors, 1.14 and 1.26 V and -40, 27 and 125 C with typical passives (`signoff sim` of 25 December, on the present gate) misses the runt row with slow transistors at 1.14 V at every temperature: 25.97 % at -40 C, 29.28 % at 27 C and 37.18 % at 125 C, the last two at 7.32 GHz. The locked slow corner meets it only with its wcs passives. Slow transistors at 1.26 V and every typical and fast case meet every gate row, so the miss follows the slow transistors at the low supply, as the arrival of the request in the pass latch's window predicts. The gate_cross bench now runs those three crossings as well, both ends each, and gave the same figures to the printed digit (`signoff sim` of 25 December).
