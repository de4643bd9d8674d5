# Latch-up reach in the drawn source array

The self-cascode top devices of the source array are 30 um tall and hang between the pmos channel and the source bus. With n ties only along the vdd rail above the array and along the tap row below the source bus, the middle 8.5 um of every top device lay more than 20 um from a tie, and the kit's deck reported 53 LU.a markers (P+ active in an n-well more than 20 um from an n tie) on the first drawing.

## Fix

Six tap columns are drawn through each array, between columns 8 and 9, 16 and 17, and 25 and 26 counted from either end, so their positions are mirrored about the centre column. The source array gets n ties there and the sink array p ties at the same places, which keeps the column positions of the two arrays equal. Every top device now lies within 12 um of a tap column sideways, and DRC is clean.
