# DTC table at a short period

The first 128-code run drove the DTC input every 4 ns with a 2 ns high time, to halve its length. At the slow corner (schematic) the edge after the code went from 63 to 64 came out 43 ps early (641.7 ps against about 685 ps) and the edge after 95 to 96 about 12 ps early, for an end-point INL of 27.3 ps. The DTC register loads on the falling edge of its output, so at that period the switched loads had only about 1.3 ns to settle before the next rising edge, and a carry into bit 6 or bit 5 moves the most load. The loop gives them close to 3 ns, since fb stays high for about 4.5 ns of its 8 ns period.

The run now uses the loop's timing, an 8 ns period with a 4 ns high time and the code set 1 ns after each rising edge. At slow the table reads a 596.9 ps range, a 4.70 ps step and 4.21 ps of INL, in line with the dtc bench, and the carry edges sit on the line (686.3 ps at code 64).
