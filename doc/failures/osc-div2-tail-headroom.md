# Divide-by-2 latches without regeneration

The first divide-by-2 stacked a tail current source, the clock pair and the data and latch pairs on the 1.2 V supply. In the div2 testbench at the typical corner the outputs settled to equal voltages within a few clock cycles and never toggled, even at a 2 GHz clock and with an initial state forced on every output. The operating point showed the tail node at 0.08 V to 0.22 V, so the tail device sat in triode and each latch ran near 1 mA instead of 1.5 mA. With 280 Ohm loads the latch pair then had a loop gain of about 1.3, which the output load brought below one. The tail devices were removed, and the clock pairs now connect to vss and mirror an rppd-referenced diode through the 10 kOhm clock bias resistors. With the stack two devices high, 370 Ohm loads and 12 um latch pairs, the divider toggles at 7.68 GHz and 8.06 GHz with 0.58 V of differential swing at 3.3 mA.
