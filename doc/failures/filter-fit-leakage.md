# Filter fit stopped on a small C1 at slow

The model bench fits the loop filter from an ac sweep of its admittance as R and C1 beside C2, and stops when the sweep departs more than 2 % from that form between 10 kHz and 30 MHz. In the CI run of 21 December the planted fault that draws C1 a decade too small (5.7 pF) stopped the fit at slow with a departure of 3.4 %, so phase_margin gave no value there and sign-off did not count the catch, although the phase margin fell to 14.2 to 14.6 deg at typ and 12.5 to 13.0 deg at fast.

## Cause

The departure sat at the lowest frequencies (3.4 % at 10 kHz, 2.2 % at 16 kHz). At 125 C the filter's devices leak about 22 nS, which the fitted form has no place for. Beside 57 pF that leakage is under 0.6 % of the admittance at 10 kHz, but beside 5.7 pF it reaches 3.4 %.

## Fix

The fit takes a leakage conductance beside the branch, from the real part at the lowest frequency less the branch's own loss there (two passes), and prints it as `filter_leak_ns`. On the CI run's sweeps the departure at slow falls to 0.29 % for the patched filter and from 0.52 % to 0.30 % for the design, and the fitted C1 moves by under 0.05 % (62.99 to 62.96 pF at slow). `test_fit` holds a case with a C1 of 6.3 pF beside 22 nS, which the old fit would have stopped on.

With the change, the model bench on the patched filter at slow (`signoff sim`, run of 21 December) gives a phase margin of 14.8 to 17.3 deg and a bandwidth of 2.28 to 3.02 MHz, and the model bench on the design at typ, slow and fast gives the same bandwidth and phase margin as the CI run to the digits printed.
