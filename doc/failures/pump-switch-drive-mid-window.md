# Pump charge at zero phase error at mid-window

The cp_charge bench drives the PFD from one source through kit buffers, with the pump, amplifier, bias and filter as connected in the loop and vctrl held. With the drain switches driven straight from their NOR and NAND gates, it gave these net charges per cycle at trim code 8 (schematic):

| Corner | 0.3 V | mid-window | vdd - 0.3 V | trim reach |
| --- | --- | --- | --- | --- |
| slow | -7.5 fC | +28.9 fC | +1.8 fC | 8.9 to 9.7 fC |
| fast | -4.8 fC | +7.2 fC | +2.0 fC | 7.8 to 12.4 fC |

Each NOR and NAND drove 58 um of switch gate, and in the 219 ps overlap at slow their outputs rose to only about 1.0 V before falling again. At mid-window the sink node sits near 0.44 V, so its switch conducts only through the NMOS half once the gate passes about 0.95 V, while the source node near 0.71 V gives the PMOS half of its switch more overdrive. The source therefore delivered charge for longer than the sink removed it. Holding the pump output directly instead of vctrl gave the same charge, so the isolation switch of the filter is not the cause. Disconnecting the unused DAC bits from the sink and source nodes did not help either (35.7 fC before, 37.0 fC after, slow, mid-window), and halving the self-cascode top devices doubled the charge.

The NOR and NAND gates are now small, so they load the PFD outputs lightly, and each of the four switch gate signals is buffered by two inverters (3 um by 6 um, then 10 um by 20 um). The charge at trim code 8 is now:

| Corner | 0.3 V | mid-window | vdd - 0.3 V | trim reach |
| --- | --- | --- | --- | --- |
| slow | +6.25 fC | -5.47 fC | +0.32 fC | 12.1 to 22.1 fC |
| fast | +2.12 fC | -3.80 fC | +3.07 fC | 8.9 to 17.3 fC |

Every charge is now within half the trim reach, the largest share being 0.65 at slow and 0.69 at fast (0.55 at typ).
