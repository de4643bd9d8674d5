# Bank range at the crossings

With a bank unit of 8 fF and the fixed capacitor at 11.0 um, the vco_bands testbench covered 7.149 to 8.002 GHz at the typical corner, 7.170 to 8.106 GHz at the slow corner and 7.098 to 7.852 GHz at the fast corner. At the slow-and-cold crossing (ss, 1.14 V, -40 C, passives bcs) it covered only 7.511 to 8.352 GHz, so osc_low failed by 191 MHz. At the fast-and-hot crossing (ff, 1.14 V, 125 C, passives wcs) bands 0 and 63 gave 6.894 to 7.756 GHz, 76 MHz above the upper limit. Band 32 at 0.6 V ran 4.7 % above the typical corner at the slow-and-cold crossing and 3.4 % below it at the fast-and-hot crossing, because cap_cmim moves by 10 % between bcs and wcs and the varactor transition moves with temperature. The three locked corners pair low capacitance with high temperature and do not show this spread.

The bank unit was raised to 11 fF (every bank capacitor 1.37 times its area, every switch 1.25 times its width), and the fixed capacitor was cut to 10.4 um. Bands 0 and 63 then reach these frequencies at the window ends.

| Corner | Lowest (GHz) | Highest (GHz) |
| --- | --- | --- |
| typ | 6.912 | 8.025 |
| slow | 6.917 | 8.141 |
| fast | 6.882 | 7.866 |
| ss_cold | 7.272 | 8.370 |
| ff_hot | 6.660 | 7.786 |

The smallest margin is 48 MHz, below 7.32 GHz at the slow-and-cold crossing.
