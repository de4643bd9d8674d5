# DTC supply runs at typ hold another code

The model bench makes its noise runs at slow alone. A run of the same noise steps by hand on the typical corner's fits and netlists (22 December, model estimate) gave `jitter_ps` = 0.908 ps, of which 780 fs came from the DTC supply term, against 68 fs at slow.

## Cause

The DTC supply sensitivity is read from two edge runs with the DTC's supply 10 mV above and below. At typ the delay from `fb` to `fb_dtc` on the second edge is 590 ps in the upper run and 602 ps at the nominal supply, but 358 ps in the lower run. The lower run does not hold code 127 on that edge, so the difference of the two runs is a code change and not a supply sensitivity (`dtc_supply_ps_per_mv` reads 11.5 at typ and -1.24 at slow).

## Status

Not fixed. The jitter row is held at slow, where the three runs agree. Before the estimate is made at any other corner, the supply runs must show the same code as the nominal run, for example by checking the delay of each against the nominal one. Without that term the typical corner's estimate would be about 0.47 ps.
