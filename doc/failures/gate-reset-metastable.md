# Runt pulse from an asynchronous clear of the second stage

In the reset sweep of the gate testbench at the typical corner one reset edge produced a high phase of 28 % of a period. At that time rst cleared both stages of the synchroniser except the last latch.
The clear reached master2 just before its clock edge, and the latch after it held a value near its switching point for a whole half period. Its regeneration time constant was about 100 ps because the loop gain of the 0.4 V latches was barely above one. The gating latch, transparent at that time, copied the middle value, and the gated stage passed a partial pulse.
rst now clears master1 only, so a clear always crosses at least one and a half clock periods of latches before it reaches the gating latch. The synchroniser latches were also given 0.52 V of swing, which raises the loop gain and shortens the time constant.
