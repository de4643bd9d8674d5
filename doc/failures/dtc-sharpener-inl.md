# DTC integral nonlinearity from a single sharpener

With a single sharpening inverter (1 um NMOS, 2 um PMOS) between the ramp and out, a schematic code sweep at typ gave 7.4 ps of integral nonlinearity, two LSB, bowed upward with its peak near code 64. The crossing of the ramp itself at 0.6 V bowed the other way by 2.8 ps, so the error came from the sharpener. Its delay grows roughly with the square root of the ramp time, because a slower ramp leaves it longer near its threshold while it charges its own load. The sharpener is now three inverters, the first (2 um NMOS, 4 um PMOS) driving only a small second stage, and the integral nonlinearity is 3.1 ps at typ and 2.0 ps at the fast corner (dtc bench, schematic).
