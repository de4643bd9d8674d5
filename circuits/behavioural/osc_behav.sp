* behavioural oscillator and divide-by-2 for the settling run
* the bench writes the model osc_fit, a table of the /2 output frequency against vctrl fitted to
* the transistor oscillator and divider at the corner; d_osc integrates phase from that table

.subckt osc_behav vctrl clock
aosc vctrl clock osc_fit
.ends osc_behav
