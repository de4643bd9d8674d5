# Gate bench too long for its planted faults

## Failure

In the CI run of 24 December on commit 6d44815 the three planted faults of the output gate (converter stopped, last pmos narrow, pass-latch keepers wide) all ended in signoff's time-out: 'signoff had not finished after 60 minutes'. A time-out is not a catch, so the faults check failed. The whole CI took 8457 s of wall time, against 6288 s for the run before, and the project's CI stopped it at its limit of 7200 s.

## Cause

The gate bench had become one deck for every gate row: the band search at both ends of the range, the enable and reset sweeps, a 206 ns supply ramp at each end and the park and wake run. With the oscillator, coil and whole MMD in the deck it took about 23 minutes a corner at slow. A planted fault reruns its row's bench at all three corners, two of them one after the other, so each gate fault needed some 50 minutes on an idle machine and more beside the other faults.

Times of one run at slow, from stamps written before each transient of a copy of the CI's deck (24 December, 8-core machine with one other run beside it):

| Part | Seconds |
| --- | --- |
| band search and secant, 16 runs of 2.8 ns | 197 |
| enable and reset sweep, 72 ns, 7.32 GHz | 259 |
| supply ramp, 206 ns, 7.32 GHz | 176 |
| enable and reset sweep, 72 ns, 7.68 GHz | 300 |
| supply ramp, 206 ns, 7.68 GHz | 198 |
| park and wake, 90 ns, 7.68 GHz | 321 |

In 10 ns runs of the sweep deck at slow, the whole MMD took about 60 % of the time, the gate about a third, and the oscillator, coil and /2 the rest. A 4 ps step in place of 2.6 ps saved only a fifth, because each point then needs more iterations.

## Fix

The supply ramp and the park and wake run moved to a bench of their own, `gate_wake`, on the same deck. The gate bench keeps the band search and the two sweeps, which give every row that the three gate faults break (gate_first_pulse, gate_duty, gate_partial). The wake bench gives the park edges and two project rows, gate_wake_runt (the runt row's 40 % on the ramp and standby cases) and gate_wake_partial. Both decks now set the band and the control voltage as parameters, in place of six band sources written from a loop five times.

On the same commit's circuits (`signoff sim`, 24 December, typ, slow and fast, seven runs on eight cores) the sweeps give the former deck's figures within 0.011 points of phase, with the same bands. The ramp runs, which now follow the search where they followed a sweep, differ by up to 0.24 points (7.68 GHz: 47.19 % against 47.08 % at typ, 48.01 % against 47.77 % at fast), and the standby run gives 41.94 % at slow as before. The benches take about 12.5 and 10 minutes a corner. Each of the three gate faults, planted in a copy and run through the gate bench alone at one corner, fails its row there: the converter fault gate_first_pulse at slow (100), the pmos fault gate_duty at typ (55.9 %) and the keeper fault gate_partial at slow (16 pulses).
