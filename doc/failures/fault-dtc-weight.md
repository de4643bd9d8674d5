# Planted DTC weight slips that the fractional spur did not see

The planted fault for a model row was to be a DTC weight slip seen by the fractional spur at slow, so that the fault check reruns the model bench at one corner. Two slips failed to serve.

With bit 5 drawn at 40 fingers, code 63 carries more load than code 64, so the fitted DTC table falls with the code and the loop model refuses the parameter file. The bench then fails on every row, which shows nothing about the spur. With bit 6 drawn at 72 fingers, the table rises by about 41 ps from code 63 to 64 (INL 22 ps), yet the spur at slow stayed at -48.6 dBc, because the 1/64 channel's codes only span one output period (about 53 codes at slow) and never reach code 64.

A step at code 32 is inside that span. On the slow parameter file, steps of 2.5, 5, 10 and 20 ps added to every code from 32 on gave -52.4, -46.2, -36.2 and -27.9 dBc (the loop model alone), because the LMS gain absorbs most of a small step.

## Fix

The planted fault draws bits 5 and 6 an eighth too wide (36 and 72 fingers), so the table still rises at every code and jumps by about five steps at code 32. The model bench at slow then reads -28.95 dBc, and `frac_spur` fails.
