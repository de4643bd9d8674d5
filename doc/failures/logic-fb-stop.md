# Stopped fb hung the sequencer

The watchdog, the trim, LMS and the search counter are all clocked by fb, and the sequencer waited on their status. When fb stopped, the watchdog could not see its own clock stop, the sequencer waited in its state with cal_fail low, and wake and relock released the gate on a timer whether or not fb had come back. In the loop model a stop in the search or in normal running left the logic in that state, and a stop late in the relock released the gate onto a loop without feedback.

A Gray-coded count of fb edges now crosses into the reference domain. Wherever the MMD is not held in restart, more than 64 reference periods without an fb edge send the sequencer to the failure state with cal_fail set. From release, running or close it first passes through a halt state for eight periods, in which the gate is closed from the reference side and cal_fail is already set, so the gate closes before the oscillator is parked. Wake and relock also count fb over the last 64 periods of their lock wait and fail unless the count is 63 to 65.

The logic bench holds the logic's fb input low in each state from the search to normal running, in wake and its two lock steps, and in a relock after a reference loss. cal_fail rises 66 to 68 reference periods after fb was due, with the gate closed and never opened after the stop. A stop 30 periods before the end of the relock wait fails on the count 30 periods later, before the gate would open.

Loop model through the Verilated logic, with the written stimulus loop and the committed fitted parameter files. No process corner applies to the logic.
