#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop_linear.hpp"

namespace dpc {

struct NoiseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// one-sided power spectral density, frequencies rising
struct Spectrum {
    std::vector<double> hz;
    std::vector<double> psd;
};

// log-log between the points, held flat beyond the ends
double spectrum_at(const Spectrum& spectrum, double f);

// an ngspice noise spectrum (frequency, V/rtHz) as a power density, scaled by 1/ohms^2 for a current
Spectrum read_noise_spectrum(const std::string& path, double ohms = 1.0);

// integral of a density over [low, high] on a log grid
double integrate(const std::function<double(double)>& density, double low, double high, int points = 4000);

std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& value, double level);

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t);

// first crossing of level after t, either way
double crossing_after(const std::vector<double>& time, const std::vector<double>& value, double level, double t);

// a stage of an edge in a transient: the node's first crossing of level after anchor, and the last
// crossing of its input, either way, between anchor and that moment
struct StageCrossing {
    double input;
    double node;
};

StageCrossing stage_crossing(const std::vector<double>& time, const std::vector<double>& input,
                             const std::vector<double>& node, double level, double anchor);

// one kick of the ISF run: phase in the cycle (0 to 1 from a rising zero crossing of the tank),
// the shift of the later crossings per unit charge (s/C), and the tank nodes at that moment
struct IsfPoint {
    double phase;
    double shift_per_charge;
    double vp;
    double vn;
};

struct KickPlan {
    double first;
    double spacing;
    int count;
    double charge;
    double centre;  // from the start of a kick to its middle
};

std::vector<IsfPoint> isf_points(const std::vector<double>& kick_time, const std::vector<double>& kick_tank,
                                 const std::vector<double>& still_time, const std::vector<double>& still_tank,
                                 const std::vector<double>& still_p, const std::vector<double>& still_n,
                                 const KickPlan& plan);

// share of the cycle each point stands for, from the midpoints to its neighbours round the cycle
std::vector<double> phase_weights(const std::vector<IsfPoint>& points);

// timing-error density of the free-running oscillator from the ISF and each point's differential
// short-circuit noise current: the white level at the oscillation frequency, and the flicker part,
// the excess over each low-frequency run's own highest point, upconverted by the mean of the ISF
Spectrum oscillator_timing(const std::vector<IsfPoint>& points, const std::vector<double>& white,
                           const std::vector<Spectrum>& flicker);

// timing-error density of the free-running oscillator from common-mode current into both tank
// nodes: the cycle's mean sensitivity (s/C a node) times the flicker excess of each point's
// current into one node, as in oscillator_timing. The white part is left out.
Spectrum common_timing(const std::vector<IsfPoint>& points, double sensitivity, const std::vector<Spectrum>& flicker);

// pump current density over a reference period: white part times the on share, the flicker
// excess over the highest point times its square
Spectrum switched_current(const Spectrum& on, double share);

// rms timing error of an edge whose node slews at current over window seconds, from the noise
// current of the node held at mid-rail, 10 kHz up
double edge_jitter(const Spectrum& current_noise, double current, double window);

// output timing density (s^2/Hz) of one stage whose noise current slews its node at current over
// window seconds, before its edges are sampled
Spectrum charge_timing(const Spectrum& current_noise, double current, double window);

// the same of a CML pair from its differential output noise voltage held balanced, over the
// differential slew rate at its crossing (V/s)
Spectrum pair_timing(const Spectrum& voltage_noise, double slew_rate);

// density of a stage's edge timing sampled at rate edges a second, from 1 kHz to rate / 2: the stage's
// own density below rate / 2, where it is coherent from edge to edge, and everything above folded
// evenly over that band
Spectrum sampled_timing(const Spectrum& timing, double rate);

// rms of a stage's timing density from 10 kHz to its last point
double timing_rms(const Spectrum& timing);

// sum of densities on the first one's frequencies
Spectrum add_spectra(const Spectrum& a, const Spectrum& b);

// the edge crossings of a chain of stages, from the last stage back: each node's last crossing at
// or before the next node's, the last node's at or before end
std::vector<double> chain_crossings(const std::vector<double>& time, const std::vector<std::vector<double>>& nodes,
                                    const std::vector<double>& levels, double end);

// slope of a wave at time t, from its two neighbouring points
double slope_at(const std::vector<double>& time, const std::vector<double>& value, double t);

// capacitance of a node from the imaginary part of its admittance, and the time its current takes
// to slew it through a swing
double node_capacitance(double frequency, double imaginary_admittance);
double slew_window(double capacitance, double swing, double current);

// mean period of the rising zero crossings after from, by least squares over their count
double mean_period(const std::vector<double>& time, const std::vector<double>& tank, double from);

// oscillator frequency change per volt as a share of its frequency, from the periods at the
// supply step / 2 above and below its value
double fractional_pushing(double period_high, double period_low, double step);

// power of a record sampled at rate in [low, high], Hann window, linear drift removed
double band_power(const std::vector<double>& record, double rate, double low, double high);

// inputs of the estimate, as the model bench writes them
struct NoiseInputs {
    Spectrum oscillator;      // s^2/Hz, free running
    Spectrum oscillator_common;
    Spectrum pump;            // A^2/Hz into the filter
    Spectrum filter;          // V^2/Hz at vctrl
    // edge timing densities (s^2/Hz) by source: sampled at the reference rate and passed through
    // the loop, or sampled at the output rate and added at the output
    std::map<std::string, Spectrum> reference_edges;
    std::map<std::string, Spectrum> output_edges;
    double supply_sensitivity = 0;  // s/V
    double supply_window = 0;       // s
    double pushing = 0;             // 1/V, oscillator frequency change as a share of it
};

// sources whose edge densities a noise file must hold
const std::vector<std::string> reference_edge_sources = {"dtc", "pfd", "retimer", "mmd_clock", "divider"};
const std::vector<std::string> output_edge_sources = {"divider", "gate"};

NoiseInputs read_noise_inputs(const std::string& path);

struct JitterSource {
    std::string name;
    double rms;  // s
};

// stated assumptions of the estimate
constexpr double supply_noise = 10e-9;  // V/rtHz, white on the DTC and oscillator supplies
constexpr double reference_floor_dbc = -150;
constexpr double reference_1khz_dbc = -130;
constexpr double jitter_low_hz = 10e3;

double reference_phase_dbc(double f);

// output timing density (s^2/Hz) of each source through the loop at its lock point
struct NoiseDensity {
    std::string name;
    std::function<double(double)> density;
};

std::vector<NoiseDensity> output_densities(const LinearLoop& loop, const NoiseInputs& inputs, double dtc_step);

// single-sideband phase noise at the output in dBc/Hz, one column a source and their sum
void write_phase_noise(const std::string& path, const std::vector<NoiseDensity>& densities, double f_out,
                       double low, double high);

// every source through the loop at its lock point, 10 kHz to half the reference; the fractional
// record is the output timing error at each reference edge of the model's run
std::vector<JitterSource> jitter_sources(const LinearLoop& loop, const NoiseInputs& inputs, double dtc_step,
                                         const std::vector<double>& fractional_record);

double filter_impedance_magnitude(const Filter& filter, double f);

}
