# Step correction after the modulator was pipelined

To meet setup at the slow corner the modulator first formed the residue and carry of the next edge an edge ahead and took its residue from that register (failure note on modulator setup at the slow corner). The residue sequence after reset then started one step late (0, 0, f, 2f and so on instead of f, 2f, 3f), consistently with the carries, so the loop only saw a constant phase offset. In the CI run of 22 December on commit d8bca83, however, step_correction fell at every corner and missed at typ (0.775, with 0.974 at slow and 0.855 at fast, against 0.941, 1.140 and a value inside the row on commit cbd309e). The transistor deck corrected 29.4 ps of its 99.2 ps step in ten reference cycles against the model's 37.9 ps.

Three copies of that commit were run through loop_tran at typ (`signoff sim`, 23 December), each with one change of the commit taken back.

| Change taken back | step_correction at typ | model_agreement at typ (%) |
| --- | --- | --- |
| pump idle capacitors | 0.780 | 9.93 |
| binary bank, varactor bias, parameter files and pump table | 0.785 | 9.99 |
| pipelined modulator | 0.925 | 5.43 |

The shifted residue sequence moves the fractional pattern of the DTC's cancellation error against the step, and the correction after ten cycles is read at one edge, so a few picoseconds of that pattern move the ratio. The modulator now keeps its residue and carry exactly as before and forms only a copy of the next residue an edge ahead for the gain product. The residue, carry and ratio sequences are those of the original modulator, and only the code of the first edge after reset and of the edge after a word change is formed from the word before. The flow and the logic bench were run on it again. loop_tran was started at typ on it but had not finished when this note was written.
