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
