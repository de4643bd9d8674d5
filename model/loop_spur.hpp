#pragma once

#include <vector>

#include "loop_model.hpp"

namespace dpc {

// amplitude of the tone at a known frequency, after removing an offset and a straight drift
double tone_amplitude(const std::vector<double>& samples, double cycles_per_sample);

// output timing error at each recorded ref edge against an ideal clock at N times the reference
std::vector<double> output_time_error(const std::vector<EdgeRecord>& edges, double ratio, double t_ref);

// a sinusoidal timing error of amplitude a on a carrier f gives sidebands at pi f a each
double spur_dbc(double amplitude, double carrier);

}
