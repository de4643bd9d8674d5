# Watchdog flagged a healthy reference on wake

The watchdog is held cleared while the oscillator is parked and while the MMD is in restart, and it counted afresh from the first fb edge. Its toggle synchroniser restarts from zero, so when the toggle had changed just before fb started, or was already low, the first edge it could see came four reference periods plus the synchroniser delay later, past the six-cycle limit.

The logic bench wakes the loop after eight standby lengths one reference period apart at each of four park phases. Before the fix, 4 of the 32 wakes raised ref_lost on a running reference (phase 1 at length 7, phase 2 at lengths 2 and 6, phase 3 at length 5), and each was followed by a needless relock.

Until the first toggle edge after a hold, the watchdog now allows four more cycles (ten in all), then six as before. The same bench then gave no false flag in 32 wakes, and a reference stopped at each of the four toggle phases was still flagged 5.06 to 8.14 reference periods after its last edge.

Both runs used the loop model with the typical figures and a monotonic oscillator curve. No process corner applies to the logic.
