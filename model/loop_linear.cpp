#include "loop_linear.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace dpc {

namespace {

constexpr double pi = 3.14159265358979323846;

struct Segment {
    double start;
    double end;
    double current;
};

// piecewise linear, straight beyond the ends
double piecewise(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    std::size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    i = std::clamp<std::size_t>(i, 1, x.size() - 1) - 1;
    double slope = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
    return y[i] + slope * (at - x[i]);
}

double table_charge(const LinearLoop& loop, double error)
{
    return piecewise(loop.step_error, loop.step_charge, error);
}

// the band curve about the lock point
double curve_offset(const LinearLoop& loop, double dv)
{
    return piecewise(loop.curve_dv, loop.curve_df, dv);
}

// integral of the output frequency offset over dt: kvco times the vctrl integral on a straight
// line, else the curve by the trapezoid rule over sub-steps of at most 5 ps
double advance_frequency(const LinearLoop& loop, FilterState& state, double current, double dt)
{
    if (loop.curve_dv.empty()) {
        FilterAdvance advance = advance_filter(loop.filter, state, current, dt);
        state = advance.end;
        return loop.kvco * advance.vctrl_integral;
    }
    int steps = std::max(1, static_cast<int>(std::ceil(dt / 5e-12)));
    double h = dt / steps, integral = 0;
    for (int n = 0; n < steps; ++n) {
        FilterState end = advance_filter(loop.filter, state, current, h).end;
        integral += (curve_offset(loop, state.vctrl) + curve_offset(loop, end.vctrl)) / 2 * h;
        state = end;
    }
    return integral;
}

}

FilterAdvance advance_filter(const Filter& filter, const FilterState& start, double current, double dt)
{
    double total = filter.c1 + filter.c2;
    double tau = filter.r * filter.c1 * filter.c2 / total;
    double charge = filter.c2 * start.vctrl + filter.c1 * start.zero;
    double across = start.vctrl - start.zero;
    double across_final = current * filter.r * filter.c1 / total;

    // -expm1 keeps the short intervals between pump edges exact
    double decayed = -std::expm1(-dt / tau);
    double across_end = across_final + (across - across_final) * (1 - decayed);
    double charge_end = charge + current * dt;

    FilterAdvance result;
    result.end.vctrl = (charge_end + filter.c1 * across_end) / total;
    result.end.zero = (charge_end - filter.c2 * across_end) / total;
    double across_integral = across_final * dt + (across - across_final) * tau * decayed;
    result.vctrl_integral = (charge * dt + current * dt * dt / 2 + filter.c1 * across_integral) / total;
    return result;
}

std::vector<double> step_response(const LinearLoop& loop, double step, int cycles)
{
    double f_out = loop.ratio / loop.t_ref;
    FilterState state;
    std::vector<Segment> pulses;
    std::vector<double> errors{step};

    for (int k = 0; k < cycles; ++k) {
        double error = errors.back();
        double start = k * loop.t_ref + loop.delay;
        double current = error > 0 ? -loop.charge_gain : loop.charge_gain;
        if (!loop.step_error.empty() && error != 0)
            current = (table_charge(loop, error) - table_charge(loop, 0)) / std::fabs(error);
        pulses.push_back({start, start + std::fabs(error), current});
        if (loop.offset_charge != 0) {
            double width = std::max(loop.overlap, 1e-12);
            pulses.push_back({start, start + width, loop.offset_charge / width});
        }

        // breakpoints inside this reference period
        double from = k * loop.t_ref, to = (k + 1) * loop.t_ref;
        std::vector<double> times{from, to};
        for (const Segment& pulse : pulses)
            for (double t : {pulse.start, pulse.end})
                if (t > from && t < to)
                    times.push_back(t);
        std::sort(times.begin(), times.end());

        double integral = 0;
        for (std::size_t i = 0; i + 1 < times.size(); ++i) {
            double middle = (times[i] + times[i + 1]) / 2;
            double flowing = 0;
            for (const Segment& pulse : pulses)
                if (middle > pulse.start && middle < pulse.end)
                    flowing += pulse.current;
            integral += advance_frequency(loop, state, flowing, times[i + 1] - times[i]);
        }
        pulses.erase(std::remove_if(pulses.begin(), pulses.end(), [&](const Segment& p) { return p.end <= to; }),
                     pulses.end());

        // a faster oscillator brings the feedback edge earlier
        errors.push_back(error - integral / f_out);
    }
    return errors;
}

std::complex<double> open_loop(const LinearLoop& loop, double f)
{
    const Filter& filter = loop.filter;
    std::complex<double> s(0, 2 * pi * f);
    double total = filter.c1 + filter.c2;
    double tau_pole = filter.r * filter.c1 * filter.c2 / total;
    std::complex<double> impedance = (1.0 + s * filter.r * filter.c1) / (s * total * (1.0 + s * tau_pole));
    std::complex<double> delay = std::exp(-s * (loop.delay + loop.t_ref / 2));
    return loop.charge_gain * std::fabs(loop.kvco) * impedance / (loop.ratio * s) * delay;
}

// unwrapped, so a margin below zero reads as such
double open_loop_phase_deg(const LinearLoop& loop, double f)
{
    const Filter& filter = loop.filter;
    double w = 2 * pi * f;
    double tau_pole = filter.r * filter.c1 * filter.c2 / (filter.c1 + filter.c2);
    double phase = -pi + std::atan(w * filter.r * filter.c1) - std::atan(w * tau_pole) -
                   w * (loop.delay + loop.t_ref / 2);
    return phase * 180 / pi;
}

LoopFigures loop_figures(const LinearLoop& loop)
{
    LoopFigures figures;
    double nyquist = 0.5 / loop.t_ref;

    // unity gain; |L| falls monotonically with frequency
    double low = 1.0, high = nyquist;
    if (std::abs(open_loop(loop, low)) < 1 || std::abs(open_loop(loop, high)) > 1)
        return figures;
    for (int i = 0; i < 200; ++i) {
        double middle = std::sqrt(low * high);
        (std::abs(open_loop(loop, middle)) > 1 ? low : high) = middle;
    }
    figures.unity_hz = std::sqrt(low * high);
    figures.phase_margin_deg = 180 + open_loop_phase_deg(loop, figures.unity_hz);

    // closed loop, reference to output, on a log grid up to half the reference
    auto closed = [&](double f) {
        std::complex<double> gain = open_loop(loop, f);
        return std::abs(gain / (1.0 + gain));
    };
    const double corner = 1 / std::sqrt(2.0);
    double peak = 0;
    double previous = figures.unity_hz / 100;
    for (double f = previous; f < nyquist; f *= 1.002) {
        double magnitude = closed(f);
        peak = std::max(peak, magnitude);
        if (magnitude < corner && figures.bandwidth_hz == 0) {
            double a = previous, b = f;
            for (int i = 0; i < 60; ++i) {
                double middle = (a + b) / 2;
                (closed(middle) >= corner ? a : b) = middle;
            }
            figures.bandwidth_hz = (a + b) / 2;
        }
        previous = f;
    }
    figures.peaking_db = 20 * std::log10(peak);
    return figures;
}

namespace {

// control voltage between a and b at which the band reaches the target, fa being the offset at a
double bisect_vctrl(const LoopParams& params, int band, double target, double a, double b, double fa)
{
    for (int j = 0; j < 60; ++j) {
        double middle = (a + b) / 2;
        double fm = params.frequency(band, middle) - target;
        if (fa * fm <= 0) {
            b = middle;
        } else {
            a = middle;
            fa = fm;
        }
    }
    return (a + b) / 2;
}

}

bool lock_vctrl(const LoopParams& params, int band, double target, double* vctrl)
{
    // sample the band across the supply and keep the crossing nearest the preset
    const int steps = 240;
    double best = -1, best_distance = 1e9;
    for (int i = 0; i < steps; ++i) {
        double a = params.vdd * i / steps, b = params.vdd * (i + 1) / steps;
        double fa = params.frequency(band, a) - target, fb = params.frequency(band, b) - target;
        if (fa * fb > 0)
            continue;
        double v = bisect_vctrl(params, band, target, a, b, fa);
        if (std::fabs(v - params.preset()) < best_distance) {
            best_distance = std::fabs(v - params.preset());
            best = v;
        }
    }
    if (best < 0)
        return false;
    *vctrl = best;
    return true;
}

int band_nearest_preset(const LoopParams& params, double target, double* vctrl)
{
    int chosen = -1;
    double chosen_distance = 1e9;
    for (int band = params.lowest_band(); band <= params.highest_band(); ++band) {
        double v;
        if (!lock_vctrl(params, band, target, &v))
            continue;
        if (std::fabs(v - params.preset()) < chosen_distance) {
            chosen_distance = std::fabs(v - params.preset());
            chosen = band;
            *vctrl = v;
        }
    }
    if (chosen < 0)
        throw ParamError(params.path + ": no band reaches " + std::to_string(target / 1e6) + " MHz");
    return chosen;
}

std::vector<long> channel_words()
{
    std::vector<long> words;
    for (int k = 0; k <= 144; ++k) {
        long word = std::lround((29.28 + 0.01 * k) * channel_scale);
        words.push_back(std::clamp(word, lowest_channel_word, highest_channel_word));
    }
    return words;
}

double channel_ratio(long word)
{
    return static_cast<double>(word) / channel_scale;
}

ServingRange serving_range(const LoopParams& params, int band, int periods)
{
    if (periods <= 0)
        throw ParamError("the final count needs a positive number of periods");
    double mid = params.frequency(band, params.preset());
    double count = mid / periods;
    ServingRange range{0, 0};
    range.low = band < params.highest_band() ? (mid + params.frequency(band + 1, params.preset())) / 2 - count
                                             : mid - (params.frequency(band - 1, params.preset()) - mid) / 2 - count;
    range.high = band > params.lowest_band() ? (mid + params.frequency(band - 1, params.preset())) / 2 + count
                                             : mid + (mid - params.frequency(band + 1, params.preset())) / 2 + count;
    return range;
}

std::vector<int> bands_in_use(const LoopParams& params, int periods)
{
    double low = channel_ratio(lowest_channel_word) * params.f_ref;
    double high = channel_ratio(highest_channel_word) * params.f_ref;
    std::vector<int> bands;
    for (int band = params.lowest_band(); band <= params.highest_band(); ++band) {
        ServingRange range = serving_range(params, band, periods);
        if (range.high >= low && range.low <= high)
            bands.push_back(band);
    }
    return bands;
}

std::vector<BoundaryChannel> boundary_channels(const LoopParams& params)
{
    std::vector<BoundaryChannel> channels;
    for (int band = params.lowest_band(); band < params.highest_band(); ++band) {
        double middle = (params.frequency(band, params.preset()) + params.frequency(band + 1, params.preset())) / 2;
        long word = std::lround(middle / params.f_ref * channel_scale);
        if (word >= lowest_channel_word && word <= highest_channel_word)
            channels.push_back({word, band, band + 1});
    }
    return channels;
}

namespace {

// control voltage at which a band reaches a frequency, searched outward from mid-window
// towards a rail; the rail itself when the band never gets there
double reach_vctrl(const LoopParams& params, int band, double target, double rail)
{
    const int steps = 240;
    double mid = params.preset();
    double a = mid, fa = params.frequency(band, mid) - target;
    for (int i = 1; i <= steps; ++i) {
        double b = mid + (rail - mid) * i / steps;
        double fb = params.frequency(band, b) - target;
        if (fa * fb <= 0)
            return bisect_vctrl(params, band, target, a, b, fa);
        a = b;
        fa = fb;
    }
    return rail;
}

// log of a ratio that should exceed one, minus infinity where it has no sense
double share(double value, double limit)
{
    return value > 0 && limit > 0 ? std::log(value / limit) : -std::numeric_limits<double>::infinity();
}

}

BandReach band_reach(const LoopParams& params, int band, int periods)
{
    if (periods <= 0)
        throw ParamError("the final count needs a positive number of periods");
    double mid = params.frequency(band, params.preset());
    double step = 0;
    if (band > params.lowest_band())
        step = std::max(step, std::fabs(params.frequency(band - 1, params.preset()) - mid));
    if (band < params.highest_band())
        step = std::max(step, std::fabs(params.frequency(band + 1, params.preset()) - mid));

    BandReach reach;
    reach.band = band;
    reach.offset_hz = step / 2 + mid / periods;

    // the oscillator falls in vctrl, so the higher target lies towards 0 V
    double from = reach_vctrl(params, band, mid + reach.offset_hz, 0);
    double to = reach_vctrl(params, band, mid - reach.offset_hz, params.vdd);
    const int samples = 64;
    reach.least_gain = std::numeric_limits<double>::infinity();
    for (int i = 0; i <= samples; ++i) {
        double gain = -params.gain(band, from + (to - from) * i / samples);
        reach.least_gain = std::min(reach.least_gain, gain);
    }
    if (!(reach.least_gain > 0))
        throw ParamError(params.path + ": band " + std::to_string(band) + " does not fall in vctrl over " +
                         std::to_string(from) + " to " + std::to_string(to) + " V");
    reach.volts = reach.offset_hz / reach.least_gain;
    return reach;
}

BandReach worst_band_reach(const LoopParams& params, const std::vector<int>& bands, int periods)
{
    if (bands.empty())
        throw ParamError(params.path + ": no band to hold to the step rule");
    BandReach worst;
    for (int band : bands) {
        BandReach reach = band_reach(params, band, periods);
        if (worst.band < 0 || reach.volts > worst.volts)
            worst = reach;
    }
    return worst;
}

SweepWorst sweep_worst(const std::vector<SweepCase>& cases, double mid)
{
    if (cases.empty())
        throw ParamError("no channel in the sweep");
    for (const SweepCase& one : cases)
        if (!(one.figures.bandwidth_hz > 0) || !std::isfinite(one.figures.bandwidth_hz) ||
            !std::isfinite(one.figures.phase_margin_deg) || !std::isfinite(one.vctrl))
            throw ParamError("channel " + std::to_string(channel_ratio(one.word)) + " has no figures");

    SweepWorst worst{cases.front(), cases.front(), cases.front(), cases.front()};
    for (const SweepCase& one : cases) {
        if (one.figures.bandwidth_hz < worst.least_bandwidth.figures.bandwidth_hz)
            worst.least_bandwidth = one;
        if (one.figures.bandwidth_hz > worst.greatest_bandwidth.figures.bandwidth_hz)
            worst.greatest_bandwidth = one;
        if (one.figures.phase_margin_deg < worst.least_margin.figures.phase_margin_deg)
            worst.least_margin = one;
        if (std::fabs(one.vctrl - mid) > std::fabs(worst.farthest.vctrl - mid))
            worst.farthest = one;
    }
    return worst;
}

std::vector<LockSample> band_lock_points(const std::vector<LoopParams>& corners, int band, int periods)
{
    const int targets = 7;
    std::vector<LockSample> samples;
    auto sample = [&](const LoopParams& params, double low, double high) {
        for (int i = 0; i < targets; ++i) {
            double target = low + (high - low) * i / (targets - 1);
            double vctrl;
            if (lock_vctrl(params, band, target, &vctrl))
                samples.push_back({&params, target / params.f_ref, vctrl});
        }
    };

    for (const LoopParams& params : corners) {
        ServingRange range = serving_range(params, band, periods);
        double low = std::max(range.low, channel_ratio(lowest_channel_word) * params.f_ref);
        double high = std::min(range.high, channel_ratio(highest_channel_word) * params.f_ref);
        if (low <= high)
            sample(params, low, high);
    }
    if (samples.empty())
        for (const LoopParams& params : corners) {
            ServingRange range = serving_range(params, band, periods);
            sample(params, range.low, range.high);
        }
    return samples;
}

PumpEntry pump_entry(const std::vector<LoopParams>& corners, int band, int periods)
{
    if (corners.empty())
        throw ParamError("no corner to build the pump table from");
    std::vector<LockSample> samples = band_lock_points(corners, band, periods);
    if (samples.empty())
        throw ParamError("band " + std::to_string(band) + " locks at no corner");

    // codes that keep 55 deg at every lock point come first, then the bandwidth's slack to its
    // nearer limit; with no such code the margin's own slack counts alike
    auto rank = [](const PumpEntry& entry) {
        double slack = std::min(share(entry.least_bandwidth, 1.5e6), share(3e6, entry.greatest_bandwidth));
        bool holds = entry.least_margin >= 55;
        return std::pair(holds, holds ? slack : std::min(slack, share(entry.least_margin, 55)));
    };

    PumpEntry best;
    std::pair<bool, double> best_rank{false, -std::numeric_limits<double>::infinity()};
    for (int code = 0; code < 32; ++code) {
        PumpEntry entry;
        entry.code = code;
        entry.least_bandwidth = entry.least_margin = std::numeric_limits<double>::infinity();
        for (const LockSample& sample : samples) {
            LoopFigures figures = loop_figures(linear_loop(*sample.params, band, code, sample.ratio, sample.vctrl));
            if (figures.unity_hz == 0)
                figures.bandwidth_hz = figures.phase_margin_deg = 0;
            entry.least_bandwidth = std::min(entry.least_bandwidth, figures.bandwidth_hz);
            entry.greatest_bandwidth = std::max(entry.greatest_bandwidth, figures.bandwidth_hz);
            entry.least_margin = std::min(entry.least_margin, figures.phase_margin_deg);
        }
        if (rank(entry) > best_rank) {
            best_rank = rank(entry);
            best = entry;
        }
    }
    if (!std::isfinite(best_rank.second))
        throw ParamError("band " + std::to_string(band) + ": no pump code gives the loop a unity-gain crossing");
    return best;
}

double offset_charge(const LoopParams& params, int icp, int trim, double vctrl)
{
    if (!params.has_step_charge())
        return params.zero_phase_charge(icp, trim, vctrl);
    return params.cycle_charge(icp, vctrl, 0) + (trim - params.trim_code) * params.trim_step * params.pump_scale(icp);
}

LinearLoop linear_loop(const LoopParams& params, int band, int icp, double ratio, double vctrl)
{
    LinearLoop loop;
    loop.charge_gain = params.small_signal_gain(icp, vctrl);
    for (double error : params.step_error) {
        loop.step_error.push_back(error);
        loop.step_charge.push_back(params.cycle_charge(icp, vctrl, error));
    }
    loop.overlap = params.pfd_overlap;
    loop.kvco = params.gain(band, vctrl);
    double lock_hz = params.frequency(band, vctrl);
    for (int step = -40; step <= 40; ++step) {
        double dv = step * 0.005;
        loop.curve_dv.push_back(dv);
        loop.curve_df.push_back(params.frequency(band, vctrl + dv) - lock_hz);
    }
    loop.ratio = ratio;
    loop.t_ref = params.t_ref();
    loop.delay = params.loop_delay;
    loop.filter = {params.r, params.c1, params.c2};
    return loop;
}

}
