# vctrl preset without a circuit

The sequencer asserts `preset` from power-up through bias, the band search and the alignment that follows, and the loop model holds vctrl at mid-window while it is high. The analog top level had no input for it, so in silicon the search would have run each trial at whatever voltage the filter was left at, anywhere from ground to vdd, and chosen a band for the wrong control voltage.

The preset cell (`circuits/preset.sp`) now drives the pump side of the isolation switch from a 10 kOhm over 10 kOhm rppd divider through a transmission gate. It is enabled only while `preset` is high and `park` is low, so a parked or disabled IP draws nothing from it. Driving the pump output rather than vctrl keeps its off-state leakage away from the isolated filter in standby. The divider draws 60 uA while enabled.

The preset bench runs the cell into the pump in tri-state, the error amplifier and the filter, with vctrl left at ground in one copy and at vdd in the other, and reads vctrl 8 us after `preset` rises, when the search starts. The project row `preset_error` holds it within 10 mV of mid-window, which is about half a count of the search's final pair at 100 MHz/V.

| Corner | From ground (mV) | From vdd (mV) |
| --- | --- | --- |
| typ | -2.77 | -2.72 |
| slow | -3.39 | -2.45 |
| fast | -1.50 | -1.41 |

These come from `signoff sim` of the preset bench on the schematic (22 December). The first divider of 20 kOhm halves left vctrl 3.1 mV short after 8 us at typ and still moving, so the halves were cut to 10 kOhm. A copy of the cell with the enable gate's park input wired to `preset`, so that it never turns on, gave -335 and +130 mV at typ, and the row failed as it must.
