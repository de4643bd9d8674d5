# Static phase offset with the nominal sink trim

The first settling run at the typical corner (loop_settle, schematic, sink trim at its nominal code 8) settled with the feedback edge 7 to 12 ps late over the last 20 reference cycles, against the 10 ps limit, although the pump's DC currents matched within 0.2 % at the lock point. The offset comes from the pump's dynamic charge: with both switches on for the PFD's 248 ps reset overlap, the source side delivers about 4.7 fC a cycle more than the sink side, and the loop answers with about 8 ps of phase error. A 1 % trim step moves that charge by about 1.9 fC a cycle. The loop benches now find the sink-trim code at the corner by nulling the pump's net charge at zero phase error on the same transistors (code 11 at typ), which is where the one-shot trim will end, and run the loop with that code.
