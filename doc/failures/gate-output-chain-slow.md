# Gate output chain too slow at the slow corner

A fanout-3 inverter in the kit takes about 85 ps at ss, 1.14 V, 125 C, against a half period of 133 ps at 3.75 GHz. With the first constant-swing gate the output stayed near ground at the slow corner (out at most 0.42 V). The NOR gate that merged por into the chain had a series pmos pair of 12 um that never pulled its output low enough (0.46 to 1.21 V), and each stage after the converter moved the duty cycle by 5 to 15 %: 49 % at the converter, 55 %, 35 %, 70 % and then no output.

The NOR was removed. por now pulls the converter output low through one 2 um nmos, and the chain is four inverters at fanout 2 with pmos 2.5 times the nmos, which balances the edges at slow. The driver is 30/75 um. With the enable held high the output duty at slow is about 47 % and the output swings from rail to rail.

Two attempts were dropped. Cross-coupled keepers between a true and a complementary chain held the old state after the gate opened and swallowed the first pulses at slow. A complementary self-biased converter swung only 0.17 to 0.23 V at slow because the CML common mode near vdd leaves its pmos half almost off.

The chain remains the most sensitive part of the gate at slow. In trial runs a 3 % shift of the converter duty moved the output duty by 12 to 39 %, so the converter mirror is kept at unity.
