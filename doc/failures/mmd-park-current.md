# MMD draws 0.4 mA in park

In the first park run (slow corner) the MMD drew 427 uA with its bias cut. Two paths were found in an operating point with park high. The amplifier pair of the replica loop conducted 67 uA backwards into the parked bias line, because the reference divider was cut at its foot and its tap rose to vdd. The third TSPC cell drew 270 uA, because park also asserted the divider reset and the set devices fought the precharge devices, whose clock (the second cell output, cleared to 0) was low.

The reference divider is now cut at its top, so its tap falls to 0 in park. Park no longer asserts the divider reset. It gates fb low in the retimer by itself, and the sequencer restarts the divider after wake in any case. The same run now draws 2.7 uA in park, and fb shows no edge.
