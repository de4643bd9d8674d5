# MMD: fb edge moved by the swallow pull

In the first full run of the MMD testbench (typical corner, schematic) every count was right, but the fb period read 29.82 input cycles where 30 were expected and 31.11 where 31 were expected. The fb edge moved by about 45 ps whenever P changed, although fb is retimed on the input clock. The 500 uA swallow pull of the first cell and the tail of the CMOS clock converter shared one bias line, so each switching of the pull stepped the converter current and the clock edge. The clock buffer and clock converter now have their own rppd reference, and both bias lines carry 150 fF of cap_cmim. After the change the same run gave 29.000, 29.000, 29.995 and 30.000 cycles.
