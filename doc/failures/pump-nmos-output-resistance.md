# Pump sink units lose current near the low end of the window

A device sweep at the typical corner (schematic) mirrored 20 uA into a single NMOS and stepped its drain from 0.25 to 0.85 V, the range a sink unit sees across the control window. The current rose by 13 % at L = 2 um and still by 9 % at L = 8 um, while a PMOS of 16 um by 2 um moved by only 4 %. The pocket implants of the kit's NMOS keep the output conductance high even in long devices, so a longer channel does not help. There is no headroom for a separate cascode at 0.25 V. Every unit was therefore built as a self-cascode (split-length) pair, a 3 um by 1 um device under a 24 um by 0.5 um device on the same gate, and the bias diodes use the same pair. The spread fell to under 4 % over the same sweep, and the cp bench at the slow corner keeps both currents within 3 % of mid-window.
