# MMD bench cases took their threshold from the first run

The mmd bench's later cases (highest dividing frequency, start from park) counted fb edges against half the supply as read in the bench's first run. At the ss_cold crossing that first run's operating point does not converge, so the threshold was never set and the start-from-park case read 1 although its own run divided right.

## Fix

Each later run sets the threshold from its own supply node before it counts. In a rerun at ss_cold the start-from-park case gives `start_ratio_error` 0, and at typ the bench gives the same figures as before (`signoff sim`, 21 December). The first run's failure at ss_cold is still open and is listed in the pending list.
