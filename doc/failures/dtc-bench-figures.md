# DTC bench printed its own measures as figures

The first run of the dtc bench through signoff at typ listed every `meas` result (rise0 to rise13, fall11, supply) as a figure, because ngspice prints each one as a line of the form `name = value`. Each `meas` now ends in `> /dev/null`, and only the `echo` lines print. An earlier direct ngspice run of the deck reported an integral nonlinearity of exactly one LSB, because `vector(12)` in ngspice holds the indices 0 to 11 rather than zeros, so unset code entries were wrong. The code list is now built with `compose`, and the delay vector is cleared by multiplying by zero before it is filled.
