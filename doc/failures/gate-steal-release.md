# Late release of the steal device at the slow corner

In the first version of the steering gate the gating latch swung 0.47 V, was clocked from the buffered clock, and drove a 40 um steal device. In the gate testbench at the slow corner every close and every reset gave a phase of about 35 % (30.7 % shortest for the enable, 31.8 % for reset, 33.1 % for the supply ramp), while opening gave 44.7 %.

The gating latch output crossed the clock high level only late in the low phase, and it still settled after the next rising edge. The steal device then took part of the tail during a high phase and cut that pulse short. In a trial with the gating latch already on the divider clock but still at 0.47 V, the first gated pulse after opening reached 0.22 V of differential swing instead of 0.37 V.

The gating latch now takes its clock from the divider outputs, runs at eight units with 910 ohm loads for 0.65 V of swing, and drives a 24 um steal device, so the steal device turns off within the first part of the swing. The shortest phase at slow rose to 41.7 % (enable falling), 43.0 % (reset) and 42.1 % (supply ramp).
