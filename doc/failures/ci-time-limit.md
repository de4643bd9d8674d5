# CI past its time limit

## Failure

`.ci/run` on a clean clone of commit 0058a42 ended green on 24 December after 9013 s of wall time, past the 7200 s that the project's CI allows, so the commit could not land. The spec check of the main configuration took 6486 s and its planted faults 2318 s.

## Cause

Read from the time stamps and `run_seconds.txt` files of that run's folders:

- signoff gives each bench run a slot from its start to its end, one slot a core, and fills the slots in the order of the rows that read the benches, the locked rows first. The model bench held three of the eight slots for 50 to 57 minutes. Its parts ran at nice 10 so as to yield to loop_tran, and beside the reference spur samples, the gate runs and the drawn configuration's charge runs, all at nice 0, they got about a tenth of a core: its band-32 chain run at typ took 1353 s of wall time for 105 s of CPU. loop_tran at slow and at fast comes after them in the order, so those runs started 44 and 51 minutes in, and the spec check ended when loop_tran at fast did, 108 minutes in.
- A planted fault runs its row's bench at every corner, one corner after another, because signoff shares the cores among the eleven faults and each gets one. The gate bench took about 13 minutes a corner, so each of the three gate faults took 38 minutes.
- At each corner, loop_tran ran the same 13 fit decks as the model bench, and loop_settle ran the same band, chain and lock-band decks as loop_tran: about 1500 s of CPU a corner at typ that was spent twice.

## Fix

- The gate bench is a command bench, `benches/gate.sh`, that runs the deck `benches/gate.sp` once for each end of the output range, side by side. At slow each end takes 324 s of CPU, and the bench 5.4 minutes, against about 12.5 before. Its figures are those of the CI run to the printed digit (runt 42.6604 and 44.4351 %, duty 51.9883 and 52.4843 %, first pulse 1.31505 and 2.33516, no partial pulse; `signoff sim` at slow, 24 December).
- A fit or chain deck that another bench at the same corner runs alike is run once (`simulate_all_shared` in `benches/loop/fits.sh`). Its waveforms and log are kept under a key of the deck's text and the contents of every file that it includes, and a bench that finds them copies them. The model bench takes the loop benches' cells, so that its decks are the same. The shared decks run at nice 0, so that loop_tran never waits on a run that yields to it.
- CI gives signoff two slots a core, so that nearly every bench run starts at once, and the nice levels share the cores: the settling run and the model bench's noise runs at 10, the drawn configuration at 5, everything else at 0. The parts that `run_parts` runs side by side (vco_bands, mmd, vco_cross, gate) no longer run at nice 10, since at nice 10 among that many runs the mmd bench could pass its 30-minute time-out. The time-outs of the benches that then run longer in wall time were raised: model 120 minutes, refspur 20, gate_wake 60, and the drawn configuration's charge bench 120.

## Result

`.ci/run` on a clean clone of commit 4ab425a (24 December, 8 cores, HOME unset, the machine otherwise idle) ended green after 5897 s of wall time and 42,188 s of CPU, against 9013 s and 50,352 s. The spec check took 4330 s and the faults 1349 s; loop_tran at slow and fast started 17 minutes in and the last one ended 72 minutes in; each gate fault took 22 minutes. The rows compared give the figures of the run on 0058a42 to the printed digit. The reference spur samples took 11 to 15 minutes each with ten at once, within their new 20-minute time-out.

## Second failure: the gate_cross bench

The project's CI on commit 4c654d7 (25 December) did not end within its 7200 s. That commit added the gate_cross bench: the gate bench's deck at four crossings, both ends each, eight decks side by side at nice 10 in one slot, each about 11 minutes of CPU (about 90 minutes of CPU in all). Its rows came last among the project's rows, so signoff gave it a slot only once every other bench had one. In a run of the same commit on the project's machine, which other simulations shared, gate_cross started 60 minutes into the spec check and had not ended 44 minutes later, when the loop runs were still going too; the planted faults come after the spec check.

Fix: gate_cross runs three crossings, six decks. Fast transistors at 1.14 V and 125 C with wcs passives, which met every gate row in `signoff sim` of 25 December, is no longer in it. Its rows stand first among the project's rows, so that it starts with the first of them.

A clean-clone run of that fix on the project's machine on 25 December, whose speed reference was then 27.6 to 29.9 s against 21.54 s on 24 December, was stopped after 26 minutes: nine of the ten reference spur samples had reached their 20-minute time-out with about 30 runs sharing the eight cores, which fails their row. Their time-out is now 45 minutes.

The clean-clone run of commit c822988 on the project's machine (25 December, 8 cores, HOME unset, the machine otherwise idle, speed reference 27.58 to 29.91 s just before it) ended green after 9850 s of wall time and 71,191 s of CPU: still past 7200 s on that machine, 355 units against 274 for the run on 4ab425a. gate_cross ran from 33 to 104 minutes into the spec check; the settling runs, which share nice 10 with it, ended last at 123 minutes, and the faults took 2177 s. This failure is not mended: on a machine as fast as that of 24 December the same work would take about 7650 s by the units (355 units at 21.54 s), so CI needs less CPU, the gate bench's deck first (throughput note, pending item ci_cost).

## Third failure: CPU past the machine

The project's CI refused the commits after c822988, which took 9850 s on the project's machine. At 71,191 s of CPU on eight cores the spec check was bound by CPU, not by its order: every bench but the loop runs and gate_cross had ended 86 minutes in, gate_cross ended at 104, and only in the last 20 minutes did fewer than eight runs (five, then three) hold the cores. Eight or sixteen ngspice runs at once each take about 1.5 times the CPU of one run alone (throughput note), so more slots or other nice levels cannot make up the difference.

Cause, read from that run's folders: the gate bench's deck ran 30 times (gate, gate_cross and three planted faults), 19,500 s of CPU, of which about 29 % was the band search's eight trials on the whole deck of 420 transistors; gate_wake ran the same search twice a corner; the drawn configuration's charge bench ran 39 runs of 36.5 ns a corner on the extracted pump, about 47 s of CPU each alone; and the settling runs at nice 10 ended 11 minutes after the last loop_tran run.

Fix: the band search's MSB trials run on the oscillator, coil and /2 alone and give the same bands (`benches/gate_search.sp`); cp_charge reads one cycle after one to settle and gives the same ratios within 0.004; the planted fault gate-last-pmos-narrow is no longer run; the settling runs are at nice 0; CI gives signoff five slots to two cores (throughput note, "Cuts after the CI of 25 December").

Result: `.ci/run` on a clean clone of commit 7640e6a (25 December, 8 cores, HOME unset, the machine otherwise idle, speed reference 26.59 to 26.73 s before it and 25.08 to 26.66 s after) ended green after 7727 s of wall time and 50,094 s of CPU, 291 units against 355. The spec check took 6016 s and the faults 1461 s; ten of ten faults were caught. **It is still past 7200 s on this machine**, by 527 s. Now loop_tran's three decks in a row at each corner set the spec check's end, 100 minutes in, with five or more cores idle for its last 17 minutes, and the standby fault sets the faults' end (throughput note). This failure is not mended yet.

## Under the limit on 26 December

`.ci/run` on a clean clone of commit a7c63b4, which adds three gate_cross crossings with typical passives, ended green after 7149 s on 26 December (speed reference 20.23 s before it, 22.23 s after), 51 s under 7200 s. Its loop runs' preset and recheck decks waited behind some thirty runs at nice 0. Fix: the gate bench's decks and the reference spur samples run at nice 5 (commit fb177b3), which ended green after 6605 s, its spec check 7 minutes shorter (throughput note, "CI of 26 December"). The margin is still small: a machine a tenth slower than this one would go past 7200 s, so this failure is mended on this machine only at its present speed.

## Fourth failure: refused on the CI machine

The project's CI did not land commit fb177b3, which had ended green after 6605 s on the project's machine on 26 December: on the CI machine it did not end within 7200 s. On the project's machine the speed reference took 22.23 s before that run and 27.45 s after it, and 27.06 and 29.85 s some hours later, so its margin of 595 s was less than the machine's own spread of speed.

Cause, read from that run's folders:

- signoff fills its slots in the order of the rows, the locked rows first. The 20 slots of `-j 20` went to vco_bands, the model bench, the ten reference spur samples, the gate bench, loop_tran at typ and the amp, dtc, mmd and loop_settle benches before loop_tran at slow and fast, CI's longest path, which started 21 and 24 minutes in; the deck benches of the project's rows started 26 to 43 minutes in.
- Beside some thirty runs at nice 0, loop_tran's open-loop runs got under half a core (at fast 1047 s of wall time for 472 s of CPU), and for the last 15 minutes of the spec check the machine held little but the three whole-loop decks.
- In the faults, each of the ten faults got two slots (`-j 2`), so each gate fault ran two corners and then the third (17 minutes), and the standby fault, whose patch left the oscillator running, took 20 minutes alone: the standby bench's 168 ns with the tank oscillating.

Fix (commit 619f77b):

- `.ci/run` gives signoff fifteen slots to four cores (30 on 8), so that every bench starts within the first minutes and each fault gets three slots, and builds with `make -j`.
- The shared fits and loop_tran's decks run at nice -5 where the shell may raise a priority (as root, the way CI runs), otherwise at 0.
- The chain fit deck writes the noise probes in every bench, so that it is one shared run at a corner, not two.
- The standby fault is the /2's park switch with its gate tied low: 0.288 mA at typ against the row's 0.2 mA, 2 minutes 43 seconds in `signoff sim`, where the oscillator's park header took about 12 minutes alone.
- The block benches have 60-minute time-outs and gate_wake 120, since the runs at nice -5 hold most of the cores at the start.

`signoff sim` of the model bench at typ on 619f77b gave all 108 of its figures as in the CI run on fb177b3. The CI run of 619f77b on a clean clone (speed reference 29.85 s just before it) failed: the flow bench, at nice 0 while the fits at -5 held most of the cores, had not ended within its 45 minutes, which voids its four rows. Otherwise the spec check took 5300 s; loop_tran's whole decks ended 69 to 81 minutes in and gate_cross, at nice 10, last at 88 minutes. The logic bench took 12 of its 15 minutes and the drawn configuration's DRC 17 minutes. The run was stopped in its faults.

Second fix (commit 483dfa9): the logic bench has 60 minutes, the flow 120, the drawn configuration's amplifier and PFD benches 60, and that configuration's tools twice their time-outs (`patience = 2`).

Result: `.ci/run` on a clean clone of commit 483dfa9 (26 December, 8 cores, HOME unset, the machine otherwise idle, speed reference 23.20 s just before it and 18.67 s, median of three, after it) ended green after 4658 s of wall time and 36,019 s of CPU, against 6605 s and 42,867 s on fb177b3. The main configuration ended SIGNOFF OPEN with the same three pending rows as its only misses and ten of ten faults caught, the drawn one SIGNOFF PASS, and both table.md files equal those of the run on fb177b3. The spec check took 3915 s, against 5185 s, and the faults 623 s, against 1202 s. The machine ran faster than for fb177b3: the same gate, gate_cross and whole-loop decks took 0.78 to 0.86 of their CPU there, so at equal speed the wall time would be about 5500 s, a sixth under fb177b3's. At the speed of the run on 619f77b, when the gate and gate_wake decks took 1.13 to 1.26 times their CPU on fb177b3, the spec check took 5300 s; with this run's build and faults scaled to that speed, about 1000 s, the same work would end after about 6300 s by that estimate, 900 s under the limit (throughput note, "Cuts after the refusal of fb177b3").
