# One co-simulation a run

The first settling deck built on the top level gave the behavioural MMD its own d_cosim model beside the logic's, at the typical corner. A second Icarus instance in the same ngspice run does not start ("This VVP simulation has already run and can not be reused") and the run goes on with its outputs stuck low. An Icarus model beside a Verilator model, and two Verilator models, both end ngspice with a segmentation fault right after the operating point. The logic therefore keeps the one d_cosim of each loop deck, and the behavioural MMD is a d_state counter whose state table the bench writes from the fitted fb high time. The loop benches fail on "can not be reused" and "failed to load" in the ngspice log.
