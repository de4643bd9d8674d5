#pragma once

#include <cstddef>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace dpc {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Waveform {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
};

struct PairedEdge {
    std::size_t index;
    double t_ref;
    double error;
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
std::vector<long> interval_counts(const std::vector<double>& clock, const std::vector<double>& fb,
                                  std::size_t start, std::size_t intervals);

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
