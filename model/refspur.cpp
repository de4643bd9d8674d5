#include "refspur.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <string>

namespace dpc::fit {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string text(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

// samples of the record from `from` to `to`, the ends interpolated
void window_samples(const std::vector<double>& time, const std::vector<double>& value, double from, double to,
                    std::vector<double>& t, std::vector<double>& v)
{
    if (time.size() != value.size())
        throw FitError("the time and value columns differ in length");
    if (!(from < to) || from < time.front() || to > time.back())
        throw FitError("window " + text(from) + " to " + text(to) + " s is outside the record " + text(time.front()) +
                       " to " + text(time.back()) + " s");
    t.assign(1, from);
    v.assign(1, value_at(time, value, from));
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] > from && time[i] < to) {
            t.push_back(time[i]);
            v.push_back(value[i]);
        }
    t.push_back(to);
    v.push_back(value_at(time, value, to));
}

}

Tone reference_tone(const std::vector<double>& time, const std::vector<double>& value, double period,
                    double from, std::size_t cycles)
{
    if (!(period > 0.0))
        throw FitError("the period must be positive");
    if (cycles < 2)
        throw FitError("the window needs at least two periods");
    double width = period * static_cast<double>(cycles);
    std::vector<double> t, v;
    window_samples(time, value, from, from + width, t, v);

    // drift from the means of the first and the last period, which a periodic ripple leaves at zero
    auto period_mean = [&](double start) {
        double sum = 0.0;
        for (std::size_t i = 1; i < t.size(); ++i) {
            double a = std::max(t[i - 1], start), b = std::min(t[i], start + period);
            if (!(b > a))
                continue;
            double rate = (v[i] - v[i - 1]) / (t[i] - t[i - 1]);
            sum += (b - a) * (v[i - 1] + rate * (0.5 * (a + b) - t[i - 1]));
        }
        return sum / period;
    };
    double first = period_mean(from);
    double last = period_mean(from + width - period);
    double slope = (last - first) / (width - period);
    double centre = from + 0.5 * width;
    double mean = 0.5 * (first + last);

    // single DFT bin, exact for a piecewise-linear record
    double omega = 2.0 * pi / period;
    const std::complex<double> j(0.0, 1.0);
    auto primitive = [&](double at, double level, double rate) {
        std::complex<double> turn = std::exp(-j * omega * (at - from));
        return level * turn / (-j * omega) + rate * turn / (omega * omega);
    };
    std::complex<double> bin = 0.0;
    for (std::size_t i = 1; i < t.size(); ++i) {
        double h = t[i] - t[i - 1];
        if (!(h > 0.0))
            continue;
        double d0 = v[i - 1] - mean - slope * (t[i - 1] - centre);
        double d1 = v[i] - mean - slope * (t[i] - centre);
        double rate = (d1 - d0) / h;
        bin += primitive(t[i], d1, rate) - primitive(t[i - 1], d0, rate);
    }
    bin *= 2.0 / width;

    Tone tone;
    tone.amplitude = std::abs(bin);
    tone.drift_per_s = slope;
    return tone;
}

double sideband_dbc(double gain_hz_per_v, double amplitude_v, double f_ref_hz)
{
    if (!(f_ref_hz > 0.0))
        throw FitError("the reference frequency must be positive");
    if (!(std::fabs(gain_hz_per_v) > 0.0))
        throw FitError("the oscillator gain is zero");
    if (!(amplitude_v > 0.0))
        throw FitError("no ripple at the reference frequency");
    return 20.0 * std::log10(std::fabs(gain_hz_per_v) * amplitude_v / (2.0 * f_ref_hz));
}

double output_gain(std::vector<std::pair<double, double>> points, double divide)
{
    if (points.size() != 2)
        throw FitError("the oscillator gain needs exactly two runs");
    if (!(divide > 0.0))
        throw FitError("the output divider must be positive");
    std::sort(points.begin(), points.end());
    for (const auto& [vctrl, hz] : points)
        if (!(hz > 0.0))
            throw FitError("the oscillator run at " + text(vctrl) + " V has no frequency");
    double span = points[1].first - points[0].first;
    if (!(span > 0.0))
        throw FitError("both oscillator runs are at " + text(points[0].first) + " V");
    return (points[1].second - points[0].second) / span / divide;
}

std::vector<OffsetCharge> settled_charges(const Table& wave, double vdd, double period, std::size_t skip)
{
    const std::vector<double>& time = wave.column("time");
    const std::vector<double>& current = wave.column("current");
    std::vector<double> refs = crossings(time, wave.column("v(refsrc)"), 0.5 * vdd, true);
    std::vector<double> fbs = crossings(time, wave.column("v(fbsrc)"), 0.5 * vdd, true);
    double lead = 0.1 * period;

    std::vector<OffsetCharge> points;
    double last_offset = NAN;
    std::size_t index = 0;
    for (double ref : refs) {
        double from = ref - lead, to = ref - lead + period;
        if (from < time.front())
            throw FitError(wave.path + ": the first reference edge comes too soon after the start");
        if (to > time.back())
            break;
        auto nearest = std::min_element(fbs.begin(), fbs.end(),
                                        [ref](double a, double b) { return std::fabs(a - ref) < std::fabs(b - ref); });
        if (nearest == fbs.end() || std::fabs(*nearest - ref) > 0.5 * period)
            throw FitError(wave.path + ": the reference edge at " + text(ref) + " s has no fb edge");
        double offset = (*nearest - ref) * 1e12;
        if (index >= skip && std::fabs(offset - last_offset) < 0.05)
            points.push_back({offset, integral(time, current, from, to) * 1e15});
        last_offset = offset;
        ++index;
    }
    if (points.empty())
        throw FitError(wave.path + ": no reference cycle ran at the offset of the cycle before it");
    return points;
}

ZeroOffset zero_charge_offset(std::vector<OffsetCharge> points)
{
    if (points.empty())
        throw FitError("no charge to search");
    for (const OffsetCharge& point : points)
        if (!std::isfinite(point.offset_ps) || !std::isfinite(point.charge_fc))
            throw FitError("a charge or offset is not a number");

    // repeated cycles at one offset are averaged
    std::sort(points.begin(), points.end(),
              [](const OffsetCharge& a, const OffsetCharge& b) { return a.offset_ps < b.offset_ps; });
    std::vector<OffsetCharge> levels;
    std::vector<int> counts;
    for (const OffsetCharge& point : points) {
        if (!levels.empty() && point.offset_ps - levels.back().offset_ps < 0.05) {
            int n = ++counts.back();
            levels.back().charge_fc += (point.charge_fc - levels.back().charge_fc) / n;
        } else {
            levels.push_back(point);
            counts.push_back(1);
        }
    }
    if (levels.size() < 2)
        throw FitError("the charge was measured at one offset only");

    double mean_x = 0.0, mean_q = 0.0;
    for (const OffsetCharge& level : levels) {
        mean_x += level.offset_ps / static_cast<double>(levels.size());
        mean_q += level.charge_fc / static_cast<double>(levels.size());
    }
    double sxx = 0.0, sxq = 0.0;
    for (const OffsetCharge& level : levels) {
        sxx += (level.offset_ps - mean_x) * (level.offset_ps - mean_x);
        sxq += (level.offset_ps - mean_x) * (level.charge_fc - mean_q);
    }
    ZeroOffset result;
    result.slope_fc_per_ps = sxq / sxx;
    if (!(result.slope_fc_per_ps < 0.0))
        throw FitError("the charge does not fall as fb comes later (slope " + text(result.slope_fc_per_ps) +
                       " fC/ps), so up and dn act the wrong way round");
    result.charge_at_zero_fc = mean_q - result.slope_fc_per_ps * mean_x;
    for (std::size_t i = 1; i < levels.size(); ++i)
        if (!(levels[i].charge_fc < levels[i - 1].charge_fc))
            throw FitError("the charge does not fall from " + text(levels[i - 1].offset_ps) + " to " +
                           text(levels[i].offset_ps) + " ps");

    // the zero between the two measured offsets that bracket it, else along the fitted slope from
    // the nearer end
    auto below = std::find_if(levels.begin(), levels.end(), [](const OffsetCharge& level) { return level.charge_fc <= 0.0; });
    if (below == levels.begin())
        result.offset_ps = below->offset_ps - below->charge_fc / result.slope_fc_per_ps;
    else if (below == levels.end())
        result.offset_ps = levels.back().offset_ps - levels.back().charge_fc / result.slope_fc_per_ps;
    else {
        const OffsetCharge& high = *(below - 1);
        result.offset_ps = high.offset_ps + high.charge_fc / (high.charge_fc - below->charge_fc) *
                                                (below->offset_ps - high.offset_ps);
    }

    result.next_offset_ps = std::lround(result.offset_ps);
    result.converged = std::any_of(levels.begin(), levels.end(), [&result](const OffsetCharge& level) {
        return std::fabs(level.offset_ps - static_cast<double>(result.next_offset_ps)) < 0.05;
    });
    return result;
}

}
