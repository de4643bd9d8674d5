# Error amplifier phase margin with the highest pump code

The amp bench loaded the idle node with the pump at code 14. With code 31 (about 1084 uA at fast) the phase margin of the unity-gain connection fell to 43.6 deg at fast and 48.1 deg at typ, and the gain-bandwidth at slow fell to 131 MHz (schematic). The second pole of the mirrors in the output path sits too close to the unity crossing at fast, where the gain-bandwidth reaches 560 MHz.

The idle-node capacitor was cut from 2.5 to 2.1 pF and placed behind a 4 um by 3 um rppd resistor, whose zero cancels most of the phase lost to the mirror pole. With code 31 the phase margin is now at least 70.4 deg at typ, 76.3 deg at slow and 61.7 deg at fast, the gain-bandwidth at least 261, 138 and 424 MHz, and the open-loop gain at least 21.1 dB, the lowest at slow and vdd - 0.3 V.
