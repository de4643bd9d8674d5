#pragma once

#include <iosfwd>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dpc {

struct BandError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct BandPoint {
    double vctrl;
    double freq_ghz;
};

struct BandTable {
    double window_low = 0;
    double window_high = 0;
    std::map<int, std::vector<BandPoint>> bands;
};

struct BandRange {
    double low_ghz;
    double high_ghz;
};

struct BandFigures {
    double f_low_ghz;
    double f_high_ghz;
    double overlap_pct;
    int overlap_band;
    double band_step_mhz;
};

// whole_bank: every band from 0 up, at least two; otherwise any bands, at least one
BandTable read_band_table(std::istream& in, const std::string& name, bool whole_bank = true);
BandTable read_band_table(const std::string& path, bool whole_bank = true);
double frequency_at(const std::vector<BandPoint>& points, double vctrl);
std::vector<BandRange> band_ranges(const BandTable& table);
BandFigures band_figures(const BandTable& table);
BandRange band_ends(const BandTable& table);

int run_bands(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
