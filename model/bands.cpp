#include "bands.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <limits>
#include <sstream>

namespace dpc {

namespace {

constexpr double vctrl_tolerance = 1e-3;

double parse_number(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw BandError(where + ": '" + text + "' is not a number");
    }
    if (used != text.size() || !std::isfinite(value))
        throw BandError(where + ": '" + text + "' is not a number");
    return value;
}

int parse_band(const std::string& text, const std::string& where)
{
    double value = parse_number(text, where);
    if (value < 0 || value != std::floor(value) || value > 4096)
        throw BandError(where + ": '" + text + "' is not a band code");
    return static_cast<int>(value);
}

}

BandTable read_band_table(std::istream& in, const std::string& name, bool whole_bank)
{
    BandTable table;
    bool have_window = false;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = name + ":" + std::to_string(number);
        std::istringstream fields(line);
        std::vector<std::string> words;
        std::string word;
        while (fields >> word)
            words.push_back(word);
        if (words.empty() || words[0][0] == '#')
            continue;

        if (words[0] == "window") {
            if (have_window)
                throw BandError(where + ": second window line");
            if (words.size() != 3)
                throw BandError(where + ": window needs a low and a high control voltage");
            table.window_low = parse_number(words[1], where);
            table.window_high = parse_number(words[2], where);
            if (table.window_high <= table.window_low)
                throw BandError(where + ": window high end not above its low end");
            have_window = true;
            continue;
        }

        if (words.size() != 3)
            throw BandError(where + ": expected band, vctrl and frequency");
        int band = parse_band(words[0], where);
        BandPoint point{parse_number(words[1], where), parse_number(words[2], where)};
        if (point.freq_ghz <= 0)
            throw BandError(where + ": frequency not positive");
        auto& points = table.bands[band];
        for (const BandPoint& other : points)
            if (std::fabs(other.vctrl - point.vctrl) < vctrl_tolerance)
                throw BandError(where + ": band " + words[0] + " repeats vctrl " + words[1]);
        points.push_back(point);
    }

    if (!have_window)
        throw BandError(name + ": no window line");
    if (table.bands.empty())
        throw BandError(name + ": no band");
    if (whole_bank && table.bands.size() < 2)
        throw BandError(name + ": fewer than two bands");
    int expected = 0;
    for (const auto& [band, points] : table.bands) {
        if (whole_bank && band != expected)
            throw BandError(name + ": band " + std::to_string(expected) + " missing");
        frequency_at(points, table.window_low);
        frequency_at(points, table.window_high);
        ++expected;
    }
    return table;
}

BandTable read_band_table(const std::string& path, bool whole_bank)
{
    std::ifstream in(path);
    if (!in)
        throw BandError("cannot read " + path);
    return read_band_table(in, path, whole_bank);
}

double frequency_at(const std::vector<BandPoint>& points, double vctrl)
{
    for (const BandPoint& point : points)
        if (std::fabs(point.vctrl - vctrl) < vctrl_tolerance)
            return point.freq_ghz;
    std::ostringstream text;
    text << "no frequency at vctrl " << vctrl;
    throw BandError(text.str());
}

std::vector<BandRange> band_ranges(const BandTable& table)
{
    std::vector<BandRange> ranges;
    for (const auto& [band, points] : table.bands) {
        double at_low = frequency_at(points, table.window_low);
        double at_high = frequency_at(points, table.window_high);
        ranges.push_back({std::min(at_low, at_high), std::max(at_low, at_high)});
    }
    return ranges;
}

namespace {

BandRange ends_of(const std::vector<BandRange>& ranges)
{
    BandRange ends{std::numeric_limits<double>::infinity(), -std::numeric_limits<double>::infinity()};
    for (const BandRange& range : ranges) {
        ends.low_ghz = std::min(ends.low_ghz, range.low_ghz);
        ends.high_ghz = std::max(ends.high_ghz, range.high_ghz);
    }
    return ends;
}

}

BandRange band_ends(const BandTable& table)
{
    return ends_of(band_ranges(table));
}

BandFigures band_figures(const BandTable& table)
{
    std::vector<BandRange> ranges = band_ranges(table);
    BandFigures figures{};
    BandRange ends = ends_of(ranges);
    figures.f_low_ghz = ends.low_ghz;
    figures.f_high_ghz = ends.high_ghz;

    // share of the wider span of the pair, the smaller of the two shares
    figures.overlap_pct = std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k + 1 < ranges.size(); ++k) {
        const BandRange& a = ranges[k];
        const BandRange& b = ranges[k + 1];
        double span = std::max(a.high_ghz - a.low_ghz, b.high_ghz - b.low_ghz);
        if (span <= 0)
            throw BandError("bands " + std::to_string(k) + " and " + std::to_string(k + 1) +
                            " do not tune");
        double overlap = std::min(a.high_ghz, b.high_ghz) - std::max(a.low_ghz, b.low_ghz);
        double pct = 100 * overlap / span;
        if (pct < figures.overlap_pct) {
            figures.overlap_pct = pct;
            figures.overlap_band = static_cast<int>(k);
        }
    }

    const auto& first = table.bands.begin()->second;
    const auto& last = table.bands.rbegin()->second;
    figures.band_step_mhz = 1000 *
        (frequency_at(first, table.window_low) - frequency_at(last, table.window_low)) /
        static_cast<double>(ranges.size() - 1);
    return figures;
}

int run_bands(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    bool ends_only = !args.empty() && args[0] == "--ends";
    if (args.size() != (ends_only ? 2u : 1u)) {
        err << "usage: dpc_bands [--ends] FILE\n";
        return 2;
    }
    try {
        // lowest and highest frequency of the bands given, for a run of the outer bands alone
        if (ends_only) {
            BandRange ends = band_ends(read_band_table(args[1], false));
            std::ostringstream text;
            text << std::fixed << std::setprecision(4)
                 << "f_low_ghz = " << ends.low_ghz << "\n"
                 << "f_high_ghz = " << ends.high_ghz << "\n";
            out << text.str();
            return 0;
        }

        BandFigures figures = band_figures(read_band_table(args[0]));
        std::ostringstream text;
        text << std::fixed << std::setprecision(4)
             << "f_low_ghz = " << figures.f_low_ghz << "\n"
             << "f_high_ghz = " << figures.f_high_ghz << "\n"
             << std::setprecision(2)
             << "overlap_pct = " << figures.overlap_pct << "\n"
             << "overlap_band = " << figures.overlap_band << "\n"
             << "band_step_mhz = " << figures.band_step_mhz << "\n";
        out << text.str();
    } catch (const std::exception& error) {
        err << "dpc_bands: " << error.what() << "\n";
        return 2;
    }
    return 0;
}

}
