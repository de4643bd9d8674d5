# Sink trim and LMS at different lock points

On a channel 1/1024 off integer, the sink trim ran on the target word and LMS on the word 1/64 further away. The lock point moved from 0.667 V to 0.629 V with the word, and the pump's zero-phase charge at trim code 8 moved with it from -0.5 fC to +2.4 fC. The code that the trim had chosen at the first point left 7 to 8 ps of static phase offset at the second. The model has no noise to dither the sampler, so nearly every decision read late, the correlation with the residue was lost, and LMS stayed at a gain of 1282 against the ideal 1266 (1.3 % high).

The sequencer now switches to the offset word before the trim, so trim and LMS run at the same lock point. LMS then ended at 1264 (0.2 % low).

Loop model with the typical figures and the plan's oscillator curve (`tests/cases/logic/stimulus_loop.params`). No process corner applies to the logic.
