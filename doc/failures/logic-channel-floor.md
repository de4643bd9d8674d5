# Channel words under 29.28 accepted

The sequencer refused an integer part other than 29 or 30 and a word above 30.72, but took every word from 29.00 to 29.2799. Those channels lie below the output range, and a cold start ran them to ready with cal_fail low. The word {29, 18350} locked in band 44 and {29, 0} in band 48 in the loop model.

A word with integer part 29 and a fraction below 18351 now fails at once, as words above 30.72 do. The logic bench runs both words, and each ends in cal_fail 2.1 us after enable with the gate never opened.

Loop model through the Verilated logic, with the written stimulus loop. No process corner applies to the logic.
