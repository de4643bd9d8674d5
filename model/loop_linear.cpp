#include "loop_linear.hpp"

#include <algorithm>
#include <cmath>

namespace dpc {

namespace {

constexpr double pi = 3.14159265358979323846;

struct Segment {
    double start;
    double end;
    double current;
};

// piecewise linear, straight beyond the ends
double table_charge(const LinearLoop& loop, double error)
{
    const std::vector<double>& x = loop.step_error;
    std::size_t i = std::upper_bound(x.begin(), x.end(), error) - x.begin();
    i = std::clamp<std::size_t>(i, 1, x.size() - 1) - 1;
    double slope = (loop.step_charge[i + 1] - loop.step_charge[i]) / (x[i + 1] - x[i]);
    return loop.step_charge[i] + slope * (error - x[i]);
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
            FilterAdvance advance = advance_filter(loop.filter, state, flowing, times[i + 1] - times[i]);
            integral += advance.vctrl_integral;
            state = advance.end;
        }
        pulses.erase(std::remove_if(pulses.begin(), pulses.end(), [&](const Segment& p) { return p.end <= to; }),
                     pulses.end());

        // a faster oscillator brings the feedback edge earlier
        errors.push_back(error - loop.kvco * integral / f_out);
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
        double v = (a + b) / 2;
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

PumpEntry pump_entry(const std::vector<LoopParams>& corners, int band)
{
    // 550 uA, 9.1 kOhm, -50 MHz/V, N = 30, which leaves the lowest bandwidth (slow) and the
    // highest (fast) each about 6 % inside the window of 1.5 to 3 MHz
    const double nominal_gain = 550e-6 * 9.1e3 * 50e6 / 30;

    // the band search leaves the lock point within 0.12 V of the preset
    const double span = 0.12;
    const int points = 7;

    std::vector<double> shares;
    for (const LoopParams& params : corners) {
        for (int i = 0; i < points; ++i) {
            double v = params.preset() - span + 2 * span * i / (points - 1);
            double ratio = params.frequency(band, v) / params.f_ref;
            double kvco = std::max(-params.gain(band, v), 1e6);
            shares.push_back(params.small_signal_gain(params.pump_code, v) * params.r * kvco / ratio / nominal_gain /
                             pump_dac(params.pump_code));
        }
    }
    if (shares.empty())
        throw ParamError("no corner to build the pump table from");
    auto [low, high] = std::minmax_element(shares.begin(), shares.end());

    PumpEntry best{0, 0, 0};
    double best_worst = 1e9;
    for (int code = 0; code < 32; ++code) {
        double worst = std::max(std::fabs(std::log(*low * pump_dac(code))), std::fabs(std::log(*high * pump_dac(code))));
        if (worst < best_worst) {
            best_worst = worst;
            best = {code, *low * pump_dac(code), *high * pump_dac(code)};
        }
    }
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
    loop.ratio = ratio;
    loop.t_ref = params.t_ref();
    loop.delay = params.loop_delay;
    loop.filter = {params.r, params.c1, params.c2};
    return loop;
}

}
