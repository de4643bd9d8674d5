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
// A step takes the oscillator's frequency from its band curve where there is one: a 100 ps step
// moves vctrl by some 50 mV, over which the gain of a band changes by up to a tenth.
struct LinearLoop {
    double charge_gain = 0;
    std::vector<double> step_error;
    std::vector<double> step_charge;
    double offset_charge = 0;
    double overlap = 0;
    double kvco = 0;
    std::vector<double> curve_dv;  // vctrl less the lock point, V, rising
    std::vector<double> curve_df;  // output frequency less the lock frequency, Hz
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

// channel words (integer * 65536 + fraction) of the sweep, 29.28 to 30.72 in hundredths
constexpr long channel_scale = 65536;
constexpr long lowest_channel_word = 29 * channel_scale + 18351;
constexpr long highest_channel_word = 30 * channel_scale + 47185;
std::vector<long> channel_words();
double channel_ratio(long word);

// output frequencies that the search can hand a band: from the midpoint of its mid-window
// frequency with the next band's to the midpoint with the band before, each widened by one
// count of the final pair, which lasts the given number of reference periods
struct ServingRange {
    double low;
    double high;
};

ServingRange serving_range(const LoopParams& params, int band, int periods);

// bands whose serving range meets the channel range
std::vector<int> bands_in_use(const LoopParams& params, int periods);

// the channel nearest each midpoint between two bands' mid-window frequencies inside the
// channel range; the search can give it either band
struct BoundaryChannel {
    long word;
    int band;
    int next_band;
};

std::vector<BoundaryChannel> boundary_channels(const LoopParams& params);

// half the larger step to a neighbouring band plus one count of the final pair, over the least
// gain between the control voltages that reach that offset either side of mid-window
struct BandReach {
    int band = -1;
    double offset_hz = 0;
    double least_gain = 0;
    double volts = 0;
};

BandReach band_reach(const LoopParams& params, int band, int periods);
BandReach worst_band_reach(const LoopParams& params, const std::vector<int>& bands, int periods);

// one lock point of the sweep and the worst of them
struct SweepCase {
    long word = 0;
    int band = 0;
    int icp = 0;
    double vctrl = 0;
    bool forced = false;
    LoopFigures figures;
};

struct SweepWorst {
    SweepCase least_bandwidth;
    SweepCase greatest_bandwidth;
    SweepCase least_margin;
    SweepCase farthest;
};

SweepWorst sweep_worst(const std::vector<SweepCase>& cases, double mid);

// lock points of a band over the channels it serves, every corner's, or over its whole serving
// range where no corner gives it a channel
struct LockSample {
    const LoopParams* params;
    double ratio;
    double vctrl;
};

std::vector<LockSample> band_lock_points(const std::vector<LoopParams>& corners, int band, int periods);

// pump code of a band that keeps 55 deg at every lock point of every corner and centres, in
// log terms, their bandwidth between 1.5 and 3 MHz
struct PumpEntry {
    int code = 0;
    double least_bandwidth = 0;
    double greatest_bandwidth = 0;
    double least_margin = 0;
};

PumpEntry pump_entry(const std::vector<LoopParams>& corners, int band, int periods);

LinearLoop linear_loop(const LoopParams& params, int band, int icp, double ratio, double vctrl);

// charge of a cycle at zero error with the sink trim at a code, from the table where there is one
double offset_charge(const LoopParams& params, int icp, int trim, double vctrl);

}
