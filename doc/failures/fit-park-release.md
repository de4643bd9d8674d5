# Chain fit taken during the release of park

The loop benches preset vctrl from chain runs (oscillator, /2, MMD and gate at the lock band) that started with park high and released it at 0.2 ns, while the whole transistor deck starts from its operating point with park low. After park is released the tank common mode rises by about 0.47 V, and the varactor gates, which are coupled through cap_cmim and fed through 10 kOhm, follow it with a time constant of about 8 ns. Over the chain run the tank frequency therefore fell from 7.5402 GHz (2 to 4 ns) to 7.5129 GHz (24 to 26 ns) and was still falling. The fit averaged it from restart to the end of the run, so at the typical corner (schematic, last CI run, band 25, 0.6 V) it read 7.5190 GHz, and the deck at the same step ran 968 ppm slower than the preset expected (659 ppm at the fast corner). The fit's fb delay and fb high time were also taken from the first division after restart, while the MMD's bias was still settling from park, and read 164 ps and 13 periods against 94 ps and 16 periods in later divisions.

The chain runs now start as the whole deck does, from the operating point with park low and the same tank kick at 0.1 ns. The same chain at 0.451 V then holds 7.52329 GHz within 0.1 MHz from 2 ns to the end, against 7.52396 GHz measured in the deck at that voltage, a difference of 89 ppm. Removing the 15 fF on the unused /2 phase, which the top level does not carry, moves it by 3 ppm. The fb delay and high time are taken from the last whole fb pulse of the run, and a run with only one fb pulse after restart fails the fit. The start-up time from park that the model needs for wake comes from a short run of its own (oscillator, coil and /2 with capacitive loads, park released at 0.2 ns), 1.60 ns at the typical corner.
