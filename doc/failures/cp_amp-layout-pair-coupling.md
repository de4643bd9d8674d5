# Error amplifier phase margin lost to coupling between the pair nodes

In the first drawing of the amplifier, every net ran on a Metal2 track across its channel to a Metal3 spine in a column at the right edge of the block, and the two sides of each pair had neighbouring tracks and spines. The extraction (pex of the drawn configuration) gave 29 fF between na1 and na2 and 30 fF between pa1 and pa2, out of 57 to 68 fF of wiring on each of these nodes. Because the two sides swing in opposite directions, the coupling loads each of them twice. The amp bench at typ on the extracted amplifier gave a phase margin of 53.1 deg against 69.6 deg on the schematic, and the least gain-bandwidth fell from 355 to 263 MHz.

The spines were moved over the rows, each near the middle of its own connections, so the tracks now end there instead of at the block edge. The two sides of each pair have spines at least 4 um apart and never share a track edge in a channel, where a bias, rail or common-mode net lies between them. The output PMOS next to the out port is now ppo, so npo sits beside the loads that it mirrors, and the NMOS input pair and the na resistor pair were moved under those loads. The coupling between the pair nodes fell to about 1 fF, each of them now carries 15 to 21 fF, and the total wiring fell from 602 to about 300 fF. The amp bench on the extracted amplifier now gives at least 63.8 deg at typ and 59.2 deg at fast.
