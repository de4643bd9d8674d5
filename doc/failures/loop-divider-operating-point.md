# Divider operating point in the loop decks

The first oscillator fit of the settling bench, with the oscillator, divide-by-2 and MMD in one deck at the typical corner, spent 100 to 200 s in gmin and source stepping and then stopped with "timestep too small" at the first time point. With the /2 output started high, the MMD's first cell is transparent and its latches close a loop with no stable DC solution, and the TSPC cells' dynamic nodes have no DC path at all. The decks now start the /2 output low through `.ic` and set a 10 GOhm shunt on every node (`rshunt=1e10`), and the operating point takes about 2 s. The shunt draws 60 pA from vctrl, which moves it by well under a microvolt over a loop run.
