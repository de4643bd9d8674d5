# MMD first cell stays balanced in simulation

The tail-less divider is symmetric, and a transient that starts from the operating point keeps both outputs of every latch equal for as long as it runs. A restart pull on one master output did not help, because restart ends before the coupled clock has settled on its DC level, about 2 ns after the start. In the cell bench at the slow corner the outputs then swung 2 to 4 mV and the cell never divided, while the same cell divided at once when the swallow pull first acted.

A 0.5/2 um device now pulls a few uA from one master output whenever the cell is not parked. It offsets the master by about 30 mV, far below the 0.6 V differential swing, and the divider starts within the first clock cycles at every corner. It is cut in park with the rest of the bias.
