# Drain switches eat the headroom at the window ends

The first cp bench run at the typical corner (schematic) gave a DN current of 439 uA at an output of 0.9 V against 533 uA at 0.6 V, and an UP current 9 % low at 0.3 V. The operating point showed the source node at 1.06 V, so the 8 um PMOS of the output switch dropped 160 mV and left the current source about 0.14 V. At 0.9 V only the PMOS half of each transmission gate conducts well, and at 0.3 V only the NMOS half, so each half must carry the full current alone at its own end. The gates were widened to 18 um NMOS and 40 um PMOS (about 60 and 80 ohm at the ends), the switch drivers were resized for the larger gate load, and the current-source units were widened by 1.5 (NMOS) and 1.25 (PMOS) to lower their saturation voltage. Both currents then stay within 3 % of mid-window at the typical and slow corners.
