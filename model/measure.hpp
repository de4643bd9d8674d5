#pragma once

#include "table.hpp"

#include <cstddef>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace dpc {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using Waveform = Columns<MeasureError>;

struct PairedEdge {
    std::size_t index;
    double t_ref;
    double error;
};

// one line of the modulator log, written right after each fb rising edge
struct RatioEntry {
    double time;
    long ratio;
    long code;
    double residue;
};

struct CountResult {
    long ref_cycles;
    long ref_expected;
    long commanded_sum;
    double drift_cycles;
    long ref_error;
    long fb_error;
    std::size_t fb_intervals;
};

struct StepResult {
    double step_ps;
    double after_ps;
    double predicted_after_ps;
    double correction_ps;
    double predicted_correction_ps;
    double correction_ratio;
    int sign;
    double model_error_pct;
    std::size_t edges;
};

Waveform read_waveform(const std::string& path);
const std::vector<double>& column(const Waveform& wave, const std::string& name);

std::vector<double> rising_crossings(const std::vector<double>& time,
                                     const std::vector<double>& value, double level);
double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t);
double mean_over(const std::vector<double>& time, const std::vector<double>& value,
                 double from, double to);

std::vector<PairedEdge> pair_edges(const std::vector<double>& ref, const std::vector<double>& fb,
                                   std::size_t skip, double record_start, double record_end);

std::vector<RatioEntry> read_ratio_log(const std::string& path);
CountResult count_cycles(const std::vector<double>& clock, const std::vector<double>& ref,
                         const std::vector<double>& fb, const std::vector<RatioEntry>& log,
                         double from, std::size_t cycles);

// per paired edge, the DTC delay less the residue of the code it carries, in seconds
std::vector<double> dtc_residue_error(const std::vector<double>& dtc_in, const std::vector<PairedEdge>& edges,
                                      const std::vector<RatioEntry>& log, double mmd_period);

std::vector<double> read_trajectory(const std::string& path);
StepResult judge_step(const std::vector<double>& measured_ps, const std::vector<double>& model_ps,
                      double nominal_step_ps, std::size_t cycles);

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
