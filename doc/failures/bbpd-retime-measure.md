# bbpd testbench aborted at the fast-hot crossing

At ff_hot (ff, 1.14 V, 125 C, passives wcs) the bbpd testbench stopped after its decision cases and printed no offset. The sampler threshold there is -1.7 ps, so the cases with the data 1 ps early all decided late and q stopped toggling after the second case. The q_valid measure looked for a crossing after 25 ns, found none, and the figures after it were lost.

The retime timing now uses only the two 5 ps cases, which decide correctly at every corner, and q_valid_ns is printed only when q is low before the first of them. At ff_hot the testbench then gives an offset of -1.67 ps and a decision 4.22 ns after the reference edge, and typ is unchanged (-0.13 ps, 4.25 ns).
