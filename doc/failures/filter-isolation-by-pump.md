# Pump tri-state cannot isolate the filter in standby

The filter could be isolated in standby by the pump alone, with its drain switches in tri-state and its sources parked, so that no switch sits in series with the pump output. The filter_leak bench was run that way, with the filter's own switch closed, at 125 C (schematic). The leakage into vctrl was 8.5 to 23.6 nA at slow and 7.3 to 46.2 nA at fast over 0.3 V to vdd - 0.3 V, against 4 nA. The pump puts 116 um of switch width (80 um of it PMOS) on its output node, against 24 um of PMOS on the vctrl side of the isolation switch.

The filter therefore keeps its isolation switch, which leaks at most 1.95 nA at slow, 2.38 nA at typ and 3.25 nA at fast at 125 C. Because the switch stays in series with the pump output, the cp_charge bench holds vctrl on the far side of it, so the zero-phase charge and the pump gain include the switch at 0.3 V, mid-window and vdd - 0.3 V at every corner.
