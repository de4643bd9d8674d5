# Simulator throughput

The cost of CI is counted in units of the speed reference, the CPU seconds of its reference deck on the same machine, because machines differ twofold in ngspice speed. The reference takes 23.16 s on the project's 8-core machine, about 20 s on the machine of the CI run of 21 December, and 18.23 s on the 8-core machine of the CI run of 22 December with the drawn blocks, measured there right after that run. CPU is the user plus system time of the ngspice runs. Every command bench logs it for each deck in `run_seconds.txt` in its run folder (wall, user and system seconds), and the loop benches print it for their main deck as `loop_tran_cpu_s` and `loop_settle_cpu_s`. Time points per CPU second are printed beside it. The transient time that ngspice reports is wall time and is not used.

## Cost of CI

| Run | Reference | CPU | Wall |
| --- | --- | --- | --- |
| CI of 21 December, 8 cores | about 20 s | 620 units (12,471 s) | 115 units (2304 s) |
| last whole CI on the project's machine before the sweep, 8 cores | 23.16 s | not logged | 213 units (4939 s) |
| CI of 22 December on the project's machine, 8 cores | 23.16 s | 705 units (16,318 s) | 149 units (3456 s) |
| second CI of 22 December on the project's machine, the same design, 8 cores | 23.16 s | 761 units (17,624 s) | 150 units (3467 s) |
| CI of 22 December with the drawn blocks, 8 cores | 18.23 s | 1435 units (26,163 s) | 286 units (5220 s) |
| last CI of 22 December, commit d8bca83, both configurations at once, 8 cores | 24.34 s, measured with three loop_tran runs beside it | 1120 units (27,254 s) | 196 units (4767 s) |
| CI of 23 December, commit da9112f, both configurations at once, 8 cores | 18.27 s, measured on the idle machine after the run | 1684 units (30,758 s) | 313 units (5715 s) |
| CI of 24 December, commit 015bc65, both configurations at once, 8 cores | 21.86 s, measured on the idle machine after the run | 1679 units (36,695 s) | 288 units (6288 s) |
| second CI of 24 December, commit 6d44815, both configurations at once, 8 cores | 22.04 s, measured on the idle machine after the run | 1852 units (40,819 s) | 384 units (8457 s) |
| third CI of 24 December, commit 0058a42, both configurations at once, 8 cores | 23.05 s, median of three runs after it (28.68, 23.05 and 22.94 s) | 2184 units (50,352 s) | 391 units (9013 s) |
| last CI of 24 December, commit 4ab425a, two slots a core, shared fit runs, gate ends side by side, 8 cores | 21.54 s, median of three runs after it (21.54, 21.65 and 21.04 s) | 1959 units (42,188 s) | 274 units (5897 s) |
| CI of 25 December, commit c822988, with the gate_cross bench (six decks at nice 10), 8 cores | 27.77 s, median of three runs just before it (27.58, 29.91 and 27.77 s) | 2564 units (71,191 s) | 355 units (9850 s) |
| CI of 25 December, commit 7640e6a, band search on the oscillator, coil and /2, cp_charge on one cycle, two gate faults, five slots to two cores, 8 cores | 26.51 s, median of three runs after it (26.51, 26.66 and 25.08 s; 26.59 to 26.73 s before it) | 1890 units (50,094 s) | 291 units (7727 s) |
| CI of 26 December, commit a7c63b4, six gate_cross crossings, 8 cores | 22.23 s, after it (20.23 s before it) | 2115 units (47,010 s) | 322 units (7149 s) |
| CI of 26 December, commit fb177b3, the gate bench and reference spur samples at nice 5, 8 cores; did not land | 22.23 s before it (27.45 s after it) | 1928 units (42,867 s) | 297 units (6605 s) |
| CI of 26 December, commit 483dfa9, fifteen slots to four cores, loop chain at nice -5, cheaper standby fault, 8 cores | 23.20 s before it (18.67 s, median of three, after it) | 1553 units (36,019 s) | 201 units (4658 s) |
| aim before the layout | | at most 420 units | at most 70 units |
| aim with everything of the specification in | | at most 560 units | at most 90 units |

The second CI of 24 December ran the gate bench with the oscillator, coil and MMD in its deck. It takes about 22 minutes a corner at slow where it took about 9, and each of its three planted faults reruns it at three corners. All three faults stopped at signoff's 60-minute time-out. CPU and wall time are the user plus system and real time that `time` printed for `.ci/run`.

The third CI of 24 December split the gate bench in two (failure note on the gate bench too long for its planted faults) and runs loop_tran's open-loop run a second time after a retune (failure note on the step correction at fast after a retune). Every fault was caught, the gate faults in 37 to 38 minutes each, and the whole run still took 9013 s, past the 7200 s that the project's CI allows. For its first 40 minutes two loop_tran runs outside CI, at typ and slow with their fits side by side, shared the machine. Every bench ran longer than in the run on 6d44815: the model bench 50 to 57 minutes a corner (36 to 42 before), loop_tran at typ 56 (37) and loop_settle 38 to 42 (29 to 32), which started about when those two runs ended. The spec check took 6486 s and the faults 2318 s. Its critical path, read from the run folders:

| Part | Start after the spec check began | Minutes |
| --- | --- | --- |
| model bench, three corners | 0 | 50 to 57 |
| gate bench, three corners | 12 | 20 to 22 |
| loop_tran at slow | 44 | 48 |
| loop_tran at fast, the last bench to end (fits, open-loop run 486 s, second open-loop run 523 s, whole deck) | 51 | 57 |
| gate_wake, three corners | 69 | 17 to 18 |
| faults: the three gate faults, each rerunning the gate bench at slow and typ together, then at fast | 108 | 37 to 38 |

signoff starts the benches in the order of the rows that read them, the locked rows first, so the loop benches at slow and fast start only once the model bench, the reference spur samples, the gate bench and the typical lock rows hold the machine's slots.

The last CI of 24 December, on commit 4ab425a, took 5897 s of wall time and 42,188 s of CPU, within the project's 7200 s. The design is that of the run on 0058a42, and the rows compared (the README's table, step correction, model agreement and the gate, lock, jitter, spur, bandwidth, margin, band step and wake rows) give the same figures to the printed digit (failure note on CI past its time limit). The spec check took 4330 s and the faults 1349 s. Its changes and their effect, read from the run folders:

| Change | Effect in this run |
| --- | --- |
| `.ci/run` gives signoff two slots a core (`-j 16`) | loop_tran at slow and fast started 17 minutes in, against 44 and 51 |
| the fit and chain decks that the model, loop_tran and loop_settle benches run alike run once and are copied (54 copies over the three corners) | command-bench ngspice CPU 20,920 s; loop_tran at fast 2571 s, against 4513 s |
| the gate bench runs its two ends side by side | 21 to 22 minutes a corner in the spec check beside everything else; each gate fault 22 minutes over its three corners, against 38 |
| the drawn configuration at nice 5, the settling run at nice 10 | the drawn configuration ended SIGNOFF PASS after 63 minutes (spec check 3767 s) |

Critical path, in minutes from the start of the spec check:

| Part | Start | Minutes |
| --- | --- | --- |
| reference spur samples, ten at once at slow | 0.3 | 11 to 15 |
| model bench, three corners | 0.3 | 32 to 43 |
| gate bench, three corners | 2.8 | 21 to 22 |
| loop_tran at slow and fast (fits copied, open-loop runs 643 and 406 s, whole deck 1772 s at fast) | 17.2 | 46 and 55 |
| loop_settle, three corners | 14.7 to 17.1 | 53 to 57 |
| gate_wake, three corners | 24.3 | 19 to 20 |
| faults: the three gate faults, each three gate runs one after another, and the standby fault at typ (19.5 minutes) | 72 | 22 |

The spec check ended when loop_tran at fast did, 72 minutes in. The ten reference spur samples, which the row order puts before the gate and loop benches, held ten of the sixteen slots for their first 11 to 15 minutes.

The CI of 25 December, on commit c822988, is the first with the gate_cross bench: six decks of the gate bench's deck at three crossings, in one slot at nice 10, its rows first among the project's rows. It ended green, SIGNOFF OPEN on the main configuration with the three pending rows osc_startup_gain, gate_cross_runt and gate_cross_partial as its only misses and SIGNOFF PASS on the drawn one, after 9850 s of wall time and 71,191 s of CPU, past the project's 7200 s. The machine was slower than on 24 December: the speed reference took 27.58 to 29.91 s just before the run, against 21.54 s after the run on 4ab425a, so the same work took about 30 % longer, and in units the wall time rose from 274 to 355. The spec check took 124 minutes and the faults 2177 s, every fault caught. Read from the run folders, in minutes from the start of the spec check:

| Part | Start | End |
| --- | --- | --- |
| reference spur samples, ten at once at slow | 0 | 17 to 20 |
| model bench, three corners | 0 | 79 at slow |
| gate bench, three corners | 4 | 35 |
| loop_tran at typ, slow and fast | 16 and 29 | 102 to 112 |
| loop_settle, three corners | 23 to 29 | 121 to 123 |
| gate_cross, six decks at nice 10 | 33 | 104 |
| gate_wake, three corners | 43 to 51 | 78 to 86 |

Each gate_cross deck took about 630 s of CPU over 71 minutes of wall time: at nice 10 it got under a tenth of a core while the nice-0 runs held the machine, and its six decks then shared the cores with the three settling runs, also at nice 10, which ended last. The drawn configuration's charge runs took 112 minutes against their 120-minute time-out, which is now 180 minutes. A clean-clone run of commit 2d25adf before it was stopped after 26 minutes, when nine of the ten reference spur samples reached their former 20-minute time-out.

### Cuts after the CI of 25 December

The project's CI did not land the commits after c822988 within its 7200 s. The machine's CPU seconds also grow with its load: on 25 December one run of the gate deck's band search (eight trials of 1.4 ns, `ngspice` alone) took 81 s of CPU, eight copies at once 128 s each and sixteen at once 124 s each, and the speed reference took 25.3 s alone, 28.5 to 31.1 s with seven copies beside it and 31.1 to 33.7 s with fifteen. So the eight cores give about five idle cores' work when full, more runs at once do not cost more, and only less work shortens CI. These changes cut it, each checked by `signoff sim` of 25 December on the same design:

| Change | Effect |
| --- | --- |
| The gate, gate_cross and gate_wake benches run the band search's six MSB-first trials on the oscillator, coil and /2 alone (`benches/gate_search.sp`), about 50 of the gate deck's 420 transistors, and only the secant's two trials and the gating runs on the whole deck | 21.5 to 34 s of CPU for both ends' searches against about 20 s a trial on the whole deck, so about 110 s less a gate deck and 200 s less a gate_wake corner. The search gives the band of the whole-deck search at typ, slow, fast and the three gate_cross crossings, both ends (12 of 12), and the gate bench at typ, gate_wake at typ and gate_cross give the figures of the CI run on c822988 to the printed digit, gate_cross's decks in 456 to 475 s of CPU against 626 to 638 s. |
| cp_charge reads one reference cycle after one to settle, in place of three after two: 12.5 ns a run in place of 36.5 ns | on the extracted netlists at typ, slow and fast every zero-phase ratio at the five voltages and every 100 ps ratio came within 0.004 of the CI run's, and the 30 ps ratios within 0.007; the rows' worst figures are 0.7270, 0.8289 and 0.8420 against 0.7244, 0.8300 and 0.8430. The bench's runs are a third as long. |
| The planted fault gate-last-pmos-narrow is no longer run | six gate decks fewer in the faults; the two other gate faults still rerun the gate bench at every corner |
| loop_settle's settling run at nice 0, no longer 10 | at nice 10 it ended last in the CI run on c822988, 11 minutes after the last loop_tran run |
| `.ci/run` gives signoff five slots to two cores (`-j 20` on 8 cores) | the gate bench and loop_tran at typ start with the first runs, and the other loop runs sooner |
| gate_wake is a command bench, `benches/gate_wake.sh`, so that it can take the search's bands | its deck and figures are those of the deck bench |

The CI of 25 December on commit 7640e6a, with these cuts, ended green after 7727 s of wall time and 50,094 s of CPU, against 9850 s and 71,191 s for the run on c822988 on a machine of nearly the same speed (speed reference 26.51 s against 27.77 s): 291 units of wall time against 355. It is still past the project's 7200 s on this machine; at the 21.54 s reference of 24 December the same 291 units would be about 6270 s. The main configuration ended SIGNOFF OPEN with the same three pending rows as its only misses and all ten planted faults caught, the drawn one SIGNOFF PASS. Every figure of the README's table is that of the run on c822988, except the three charge rows of the drawn configuration, which cp_charge now reads on one cycle: 0.7270, 0.8289 and 0.8420 at their worst against 0.7244, 0.8300 and 0.8430. The spec check took 6016 s, the faults 1461 s, the drawn configuration's spec check 4680 s (6817 s before), and the build and tests about 8.5 minutes. Read from the run folders, in minutes from the start of the spec check:

| Part | Start | End |
| --- | --- | --- |
| gate bench, three corners, search and two decks each | 0 | 30 (decks 458 to 505 s of CPU, against 691 to 758 s) |
| loop_tran at typ | 0.5 | 92 |
| reference spur samples, ten at once at slow | 0.5 | 17 to 28 |
| model bench, three corners | 0.5 | 59 to 73 |
| loop_settle, three corners, settling run at nice 0 | 17 to 22 | 75 to 76 |
| loop_tran at slow and fast | 22 | 91 and 100 |
| gate_cross, six decks at nice 10 | 25 | 82 |
| gate_wake, three corners | 27 to 29 | 64 to 66 |
| faults: vco-header-always-on, the last to end (the standby bench with the oscillator running) | 100 | 124 |
| faults: the two gate faults, two corners of each at once and then the third | 100 | 119 |

loop_tran now sets the wall time: at typ it started with the first runs and still took 91 minutes, and from 83 minutes on the three whole-deck loop runs alone held the machine, so five or more cores stood idle for about 17 minutes before the faults could start. Its three decks at a corner (preset, recheck and the whole loop, 3022 s of CPU at fast) run one after another, and at fast they got about two thirds of a core on average over the bench's 78 minutes. The next cuts are in that chain, or in giving it the cores first; the faults' own tail is the standby fault, 24 minutes.

The last CI run of 22 December runs the sign-off of both configurations at once, because the main configuration's longest loop runs leave cores idle. Its wall time fell from 5220 s to 4767 s although it added the flow bench (12 minutes of wall time on two cores), the preset bench and the new jitter stages. The speed reference could only be measured while three loop_tran runs used the machine, and 24.34 s is likely high. Against the 18.23 s measured after the previous run on an idle machine the same seconds are 1495 and 261 units.

The CI of 21 December spent its CPU as follows, converted from the minutes in the corner review (Figures behind the review of every corner, "CI cost").

| Bench | CPU over three corners |
| --- | --- |
| loop_tran | 224 units |
| loop_settle | 132 units |
| model | 68 units |
| planted faults | about 60 units, of which 57 the model bench rerun at three corners |
| every other bench | about 126 units |

### CI of 26 December

The CI of 26 December on commit a7c63b4 added three gate_cross crossings of slow transistors at 1.14 V with typical passives, six more decks. `.ci/run` on a clean clone (8 cores, HOME unset, the machine otherwise idle, speed reference 20.23 s before it and 22.23 s after) ended green after 7149 s of wall time and 47,010 s of CPU (322 and 2115 units at the 22.23 s reference measured after it), 51 s under the project's 7200 s, with the pending rows osc_startup_gain, gate_cross_runt and gate_cross_partial as the main configuration's only misses, ten of ten faults caught and SIGNOFF PASS on the drawn configuration. Its spec check took 5602 s and its faults 1332 s. Beside some thirty runs at nice 0, loop_tran's fits, preset and recheck got a quarter to a half of a core each (preset at typ 1230 s of wall time for 493 s of CPU), so the whole-loop decks began 55 to 60 minutes in and ended at 86 to 92.5 minutes, and for the last six to ten minutes they held the machine alone.

Commit fb177b3 runs the gate bench's decks and the reference spur samples, which are off that path, at nice 5, with time-outs of 120 minutes. Its run (`.ci/run` on a clean clone, same machine, speed reference 22.23 s before it and 27.45 s after) ended green after 6605 s of wall time and 42,867 s of CPU (297 and 1928 units at the 22.23 s reference measured before it, 241 and 1562 at the 27.45 s measured after it), with every figure of the main configuration's table as in the run on a7c63b4, the same three misses, ten of ten faults caught and SIGNOFF PASS on the drawn configuration. Its spec check took 5185 s and its faults 1202 s. In minutes from the start of the spec check:

| Part | Start | End |
| --- | --- | --- |
| loop_tran, three corners: fits, preset (609 to 1047 s wall), recheck (758 to 1021 s), whole loop (1709 to 1908 s) | 0 | 75, 77 and 86 |
| reference spur samples, ten at once at slow, nice 5 | 0 | 21 to 33 |
| gate bench, three corners, nice 5, decks of 2421 to 2623 s wall and 353 to 390 s CPU | 0 | 44 to 46 |
| gate_wake, three corners | 0 | 55 to 58 |
| loop_settle, three corners | 0 | 60 |
| gate_cross, twelve decks at nice 10, each about 2400 s wall and 336 to 353 s CPU | 26 | 71 |

The spec check ended 7 minutes sooner than on a7c63b4, when loop_tran at fast did. The command benches' own runs took 29,199 s of CPU against 32,466 s: fewer runs at once cost less CPU each. The faults' end is set by the standby fault and the gate faults, as before.

### Cuts after the refusal of fb177b3

The project's CI did not land commit fb177b3 within its 7200 s (failure note on CI past its time limit, "Fourth failure"). Its run on the project's machine had left 595 s, less than the spread of the machine's own speed: the speed reference took 18.39 to 29.85 s on 26 December. Read from its folders, signoff's 20 slots, filled in the order of the rows, started loop_tran at slow and fast only 21 and 24 minutes in; loop_tran's open-loop runs got under half a core beside some thirty runs at nice 0; for the last 15 minutes of the spec check the three whole-loop decks held the machine nearly alone; and in the faults each fault got two slots, so the gate faults ran two corners and then the third, while the standby fault ran the standby bench for 20 minutes with the oscillator left running by its patch. These changes followed:

| Change | Effect in the run on 483dfa9 |
| --- | --- |
| `.ci/run` gives signoff fifteen slots to four cores (`-j 30` on 8) | loop_tran started 0, 2 and 5 minutes in at typ, slow and fast, against 0, 21 and 24; each fault ran with `-j 3`, its corners side by side |
| the shared fits and loop_tran's decks at nice -5 where the shell may raise a priority (root, as CI runs) | loop_tran's preset, recheck and whole deck ran at 0.83 to 0.95 of a core (fast: 524, 481 and 1667 s of wall time for 433, 408 and 1580 s of CPU); the three whole-loop decks ended 51 to 58 minutes in, against 75 to 86 |
| the chain fit deck writes the noise probes in every bench, so that it is one shared run a corner | one chain run of about 100 s of CPU fewer at each corner |
| the standby fault is the /2's park switch tied low, with the oscillator parked | 3 minutes, against 20 |
| `make -j` builds | the build and the tests before signoff took about 2 minutes, against 3.6 |
| 60-minute time-outs on the block benches, 120 on gate_wake and the flow, 60 on the logic bench and the drawn configuration's amplifier and PFD benches, doubled time-outs for that configuration's tools | no time-out; under the runs at nice -5 the flow took 38 minutes, the logic bench 8 and the drawn configuration's DRC 11 |

The run on 619f77b, before the flow, the logic bench and the drawn configuration got their longer time-outs, failed: the flow had not ended within its former 45 minutes. Its spec check otherwise took 5300 s on a slower machine (speed reference 29.85 s just before it; the gate decks took 1.13 times and the gate_wake decks 1.26 times their CPU on fb177b3), ended by gate_cross at 88 minutes, with loop_tran's whole decks ending at 69 to 81 minutes; the logic bench took 12 of its 15 minutes. It was stopped in its faults.

The run on 483dfa9 (`.ci/run` on a clean clone, 8 cores, HOME unset, the machine otherwise idle) ended green after 4658 s of wall time and 36,019 s of CPU, with the same three misses, ten of ten faults caught, SIGNOFF PASS on the drawn configuration and both table.md files equal to those of the run on fb177b3. The spec check took 3915 s and the faults 623 s. The machine was faster than for fb177b3: the gate bench's decks took 1895 s of CPU against 2213 s, gate_cross 3336 s against 4257 s and the three whole-loop decks 4248 s against 4973 s, so about a sixth of the fall in wall time is the machine's; at equal speed the run would take about 5500 s. The speed reference took 23.20 s just before the run and 18.39 to 18.85 s after it, so its units, 201 or 249 of wall time, depend on which is taken. In minutes from the start of the spec check:

| Part | Start | End |
| --- | --- | --- |
| loop_tran, three corners: fits, preset, recheck, whole loop | 0, 2 and 5 | 53, 51 and 58 |
| loop_settle, three corners | 0 to 2 | 60 to 62 |
| model bench, three corners | 0 | 46 to 58 |
| reference spur samples, ten at once at slow, nice 5 | 0 | 37 to 52 |
| gate bench, three corners, nice 5 | 0 | 56 to 57 |
| gate_wake, three corners | 14 | 54 to 55 |
| gate_cross, twelve decks at nice 10, the last to end | 10 | 65 |
| flow | 5 | 43 |
| faults: the two gate faults and the DTC fault, each with three slots | 65 | 75 |

The spec check is now bound by the machine's CPU rather than by loop_tran's chain: until its last three minutes at least 16 ngspice runs, 44 at the median, held the eight cores, and gate_cross, at the lowest priority, ran last. The most memory in use was 11.7 GB of 23. Less work is the only way to a shorter run; the cost of each part is in the section below.

## CPU of one bench corner

From `signoff sim` runs of this design on the project's machine, at typ unless named, with the fits run one deck at a time. The figures are user plus system seconds from `run_seconds.txt`.

| Bench | Deck | CPU |
| --- | --- | --- |
| loop_tran | block fits (DTC table 88.5 s, three pump runs into the free filter 107.8 s, pump charge 38.1 s, band-32 chain 51.0 s, bands 44.8 s, sampler 17.9 s, the rest 9.2 s) | 357.3 s |
| loop_tran | three chain runs at the lock band | 161.6 s |
| loop_tran | pump charge at the lock point | 25.1 s |
| loop_tran | open-loop preset of the whole deck, 21 ns | 129.8 s |
| loop_tran | whole deck, 42,919 time points | 701.0 s |
| loop_tran | all | 1375 s (59.4 units) |
| loop_tran, slow | whole deck, 40,731 time points | 826.4 s |
| loop_tran, slow | all | 1581 s (68.2 units) |
| loop_settle | fits that place the loop (band-32 chain, bands, DTC at codes 0 and 127) | 103.6 s |
| loop_settle | three chain runs at the lock band | 178.5 s |
| loop_settle | pump charge at the lock point and open-loop preset | 39.9 s |
| loop_settle | settling run, 126 reference cycles, 45,157 time points | 468.2 s |
| loop_settle | all | 790 s (34.1 units) |
| model, slow, under the planted DTC fault | block fits and the loop model | 421 s (18.2 units) |
| mmd | ratios and park part | 75.9 s |
| mmd | start from park | 25.8 s |
| mmd | highest-frequency part, now dropped | 54.5 s |
| filter | one AC sweep | under 1 s |

## Changes and their savings

| Change | Saving |
| --- | --- |
| The settling run stops once the largest phase error over the last 20 reference cycles is at most 10 ps on the waveform, checked every five cycles from cycle 30, in place of a detector in the logic that saw bridge-quantised edges and never stopped at typ or slow | At typ it stopped after 126 cycles, against 176 in the CI of 21 December. At 3.7 CPU s a cycle that is about 185 s (8 units) at typ, and about as much at slow. |
| The planted fault that moves a model row is a DTC weight slip that the fractional spur sees at slow, so the model bench is rerun at one corner instead of three | the model bench at typ and fast, about 36 units at the 421 s that it takes at slow |
| The filter slip is caught by a filter bench that measures the zero in one AC sweep | under 1 s a corner in place of the model bench |
| The mmd bench drops its highest-frequency part, which no row reads (`mmd_ratio` is judged at 4.03 GHz by the ratios part) | 54.5 s a corner at typ, about 7 units over the three corners |

Together these save about 60 units of the 620. Other parts of the same design added CPU: cp_charge probes 1, 30 and 100 ps of either sign at four points of the lock span (about 39 runs a corner), the gate bench runs at two frequencies with a standby case (about 5.5 CPU minutes a corner at typ), the model bench sweeps 145 channels and reruns the logic's function cases (about 2 CPU minutes a corner), and the band fits gained a second chain run at band 32.

The CI of 22 December (`.ci/run` on a clean clone, 8 cores, the CPU from GNU time's user and system seconds of the whole run) took 3456 s of wall time, of which the spec check took 2351 s and the five planted faults 969 s, and 16,318 s of CPU. That is 149 units of wall time and 705 units of CPU, against aims of 70 and 420, so both aims are still missed (pending row `ci_cost`). A second run of the same design, after a refactor of the model's spline and bisection, took 3467 s of wall time (spec check 2407 s, faults 894 s) and 17,624 s of CPU, 150 and 761 units, with the same figure for every row. The wall time fell from 213 units on the same machine, because the settling run stops on its own rule, the model fault reruns one corner and the parts of each bench run side by side.

The CI of 22 December with the drawn blocks (`.ci/run` on a clean clone of the commit that gave each layout script its own temp folder, CPU from GNU time as above) took 5220 s of wall time and 26,163 s of CPU. Of the wall time, the spec check of `signoff/datapathclock.toml` took 3311 s and its four planted faults 575 s, and the drawn configuration took 1138 s for its spec check (the charge bench's 39 runs a corner on the extracted pump), 23 s for DRC, LVS and extraction and 16 s for its two faults. The reference spur bench's ten mismatch samples at slow and the drawn configuration's spec check are new since the runs above. A run of the same design on an earlier commit, before the layout scripts shared their row-drawing module, had taken 5513 s of wall time and 25,812 s of CPU on the machine with the 23.16 s reference (238 and 1115 units). The CPU seconds were about the same on both machines while the reference ran 21 % faster on the second, so the same work counts for more units there.

The three chain runs at the lock band were also taken out of both loop benches and put back (failure note on presetting the loop benches from the band table). The band table's lock point was 1340 ppm off the whole deck at typ and its gain about three quarters of the deck's, so the retune would have left the loop about 450 ppm off the channel. The runs can go once the band table's gain matches the deck's. The DTC table at codes other than 0, 64 and 127, the sampler run and the start run of `loop_tran` are read by no figure of that bench, but the loop model loads a whole parameter set for its step, so they stay until the model can load the step's parameters alone. The open-loop preset stays a deck of its own, because its retune sets vctrl through the next run's initial condition, and no source may drive the filter node inside the IP.

## CI of 23 December

`.ci/run` on a clean clone of commit da9112f (8 cores, HOME unset, CPU from GNU time's user and system seconds) took 5715 s of wall time and 30,758 s of CPU, 313 and 1684 units at the 18.27 s that the speed reference took on the idle machine right after it (median of three runs of 22.42, 18.27 and 18.12 s). For its first 20 minutes two crossing runs of loop_tran shared the machine at the lowest priority, which adds to the wall time. Its CPU grew from the run of commit d8bca83 by the open-loop run of loop_tran, now 25 ns in place of 21 ns, and by the fifth planted fault of the main configuration (the preset's swapped switch gates); the planted faults took 995 s of wall time.

By the runs' own `run_seconds.txt`, the three benches that hold the loop on transistors and the model took 17,322 s of CPU: loop_tran 8987 s, loop_settle 5216 s and the model bench 3119 s over the three corners, 948 units. Their main decks alone, the whole deck of loop_tran (4419 s), its open-loop run (1059 s) and the settling run of loop_settle (3672 s), are 9150 s, 501 units, one ngspice thread each by rule. With the model bench that is 672 units, over the 560-unit aim before any other bench runs, and 30,758 s on 8 cores can't end in under 3845 s, 210 units, against the 90-unit wall aim. The aims are out of reach while the lock rows hold the whole transistor deck and the settling run at every corner. The cuts tried are recorded above (the settling run's stop rule, the model fault at one corner, the filter bench for the filter fault, the mmd bench's unread part, both configurations at once), and a 4 ps step for the whole deck, tried for CI time on 22 December, failed loop_tran at slow and was taken back to 2.7 ps.


The CI that ran on commit bd551f9 on another machine of the same kind failed after 5504 s. Its main configuration gave the figures of the run above, but in the drawn configuration the charge bench at typ, and one more corner, had not finished within the 30 minutes that a bench run is allowed by default. On this machine the same bench took 23.6 minutes at typ (39 transient runs of 36.5 ns on the extracted netlists, with both configurations sharing 8 cores). Its time-out is now 60 minutes. The runs were not split into two benches, because both halves would still run at once beside the main configuration and save no CPU.

The settling run may now last up to 200 reference cycles (1.6 us) in place of 175, so that at ff_hot it ends on its own rule (181 cycles). At typ, slow and fast it stops on its rule at 171, 161 and 136 cycles, as before, so the CI time does not change.
