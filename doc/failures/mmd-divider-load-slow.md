# MMD stops at the slow corner behind a heavily loaded divide-by-2

With the output gate's clock input modelled as 40 fF a side on the divide-by-2 outputs (about 26 um of clock gates), the mmd bench at the slow corner gave no fb edge. The divide-by-2 then swings about 0.3 V a side, and the first cell's clock buffer, whose 1.1 mA tail is more than its 1 kOhm loads can carry, gives only 0.40 V from a 0.28 V input with its outputs near 0.6 V. In the cell bench at slow the first cell divided by 2 and 3 from a 0.34 V sine and failed from a 0.28 V one. Trial buffers with 16 um pairs and a 0.6 mA tail divided by 2 but not by 3 from 0.28 V, so none was adopted.

This is not fixed. The mmd bench loads the divide-by-2 as its own bench does (20 fF a side, 0.40 V at slow), and at that load the MMD divides at every corner. The loop decks load the divide-by-2 with the output gate as drawn in its schematic, so the slow corner of the loop needs either a lighter gate input or a stronger first cell.
