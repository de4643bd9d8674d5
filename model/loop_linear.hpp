#pragma once

#include <complex>
#include <vector>

#include "loop_params.hpp"

namespace dpc {

// vctrl sits on C2, the zero node between R and C1
struct FilterState {
    double vctrl = 0;
    double zero = 0;
};

struct Filter {
    double r = 0;
    double c1 = 0;
    double c2 = 0;
};

struct FilterAdvance {
    FilterState end;
    double vctrl_integral;
};

// exact update for a constant current into vctrl over dt
FilterAdvance advance_filter(const Filter& filter, const FilterState& start, double current, double dt);

// linearised loop at a lock point; kvco is signed, in Hz/V at the /2 output. A step takes its
// pump charge from the cycle charge table where there is one, error in s against charge in C
// less the charge at zero error. The offset charge lands in every cycle over the overlap.
struct LinearLoop {
    double charge_gain = 0;
    std::vector<double> step_error;
    std::vector<double> step_charge;
    double offset_charge = 0;
    double overlap = 0;
    double kvco = 0;
    double ratio = 0;
    double t_ref = 0;
    double delay = 0;
    Filter filter;
};

// phase error at reference edges 0..cycles, the step present at edge 0
std::vector<double> step_response(const LinearLoop& loop, double step, int cycles);

struct LoopFigures {
    double unity_hz = 0;
    double phase_margin_deg = 0;
    double bandwidth_hz = 0;
    double peaking_db = 0;
};

// open-loop gain with the loop delay and half a reference period for PFD sampling
std::complex<double> open_loop(const LinearLoop& loop, double f);
double open_loop_phase_deg(const LinearLoop& loop, double f);
LoopFigures loop_figures(const LinearLoop& loop);

// lock point of a band for an output frequency, inside [0, vdd]
bool lock_vctrl(const LoopParams& params, int band, double target, double* vctrl);
int band_nearest_preset(const LoopParams& params, double target, double* vctrl);

// pump code of a band that centres, in log terms, the loop gain Icp R Kvco / N of every corner
// and lock point the band can have, against the nominal loop; low and high are the
// extremes of that spread with the chosen code
struct PumpEntry {
    int code;
    double low;
    double high;
};

PumpEntry pump_entry(const std::vector<LoopParams>& corners, int band);

LinearLoop linear_loop(const LoopParams& params, int band, int icp, double ratio, double vctrl);

// charge of a cycle at zero error with the sink trim at a code, from the table where there is one
double offset_charge(const LoopParams& params, int icp, int trim, double vctrl);

}
