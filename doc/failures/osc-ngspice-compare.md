# Comparison operators in ngspice control scripts

The first edge count of the div2 testbench reported a working divider for a stalled one. In a control block ngspice reads `>` and `<` as output and input redirection, so `let late = time > 1n` copied the time vector and wrote a file, and every count came out near zero. The comparisons now use `gt`, `le` and `and`, and the pass condition also requires an output swing above 0.1 V. A clock at 30 GHz, which the divider cannot follow, now gives div2_ok = 0.
