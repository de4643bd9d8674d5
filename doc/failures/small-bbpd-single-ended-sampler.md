# BBPD sampler with a fixed reference input

The first BBPD compared the buffered feedback edge against a mid-supply reference from an rppd divider on the other side of the sense amplifier. In the bbpd bench at typ, the decision threshold sat about 50 ps after the clock edge, so a feedback edge that arrived 40 ps late was still called early. Once the edge arrives, its side of the input pair sees the full supply against a reference of half of it and overpowers the other side long before the latch regenerates. The fix drives both inputs with complementary copies of the edge (an inverter and a matched pass gate), which makes the sampled quantity symmetric about the crossing point. The remaining offset of about 40 ps was trimmed out with two inverters in the data path.
