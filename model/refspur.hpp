#pragma once

#include "fit.hpp"

#include <cstddef>
#include <utility>
#include <vector>

namespace dpc::fit {

// component of a waveform at 1 / period over whole periods from `from`; the drift between the first
// and the last period is taken out first, so that a slow ramp of vctrl does not leak into the bin
struct Tone {
    double amplitude;
    double drift_per_s;
};
Tone reference_tone(const std::vector<double>& time, const std::vector<double>& value, double period,
                    double from, std::size_t cycles);

// narrow-band FM sideband, for an oscillator gain at the output and a tone on vctrl
double sideband_dbc(double gain_hz_per_v, double amplitude_v, double f_ref_hz);

// secant gain of the oscillator between two runs (vctrl, Hz), divided down to the output
double output_gain(std::vector<std::pair<double, double>> points, double divide);

// net charge into the held vctrl of each reference cycle against the offset of the fb source's
// edge from the reference source's edge; a cycle counts only after `skip` cycles, and only when
// the cycle before it ran at the same offset
struct OffsetCharge {
    double offset_ps;
    double charge_fc;
};
std::vector<OffsetCharge> settled_charges(const Table& wave, double vdd, double period, std::size_t skip);

struct ZeroOffset {
    double offset_ps;
    double slope_fc_per_ps;
    double charge_at_zero_fc;
    long next_offset_ps;
    bool converged;
};
ZeroOffset zero_charge_offset(std::vector<OffsetCharge> points);

}
