#include "fit.hpp"
#include "refspur.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

using namespace dpc::fit;

namespace {

constexpr double pi = 3.14159265358979323846;

int failures = 0;
int checks = 0;
std::string cases;
std::string scratch;

void check(bool ok, const std::string& what)
{
    ++checks;
    if (!ok) {
        ++failures;
        std::cerr << "FAIL: " << what << "\n";
    }
}

void near(double value, double expected, double tolerance, const std::string& what)
{
    bool ok = std::fabs(value - expected) <= tolerance;
    check(ok, what + ": " + std::to_string(value) + " against " + std::to_string(expected));
}

void throws(const std::function<void()>& action, const std::string& what)
{
    try {
        action();
    } catch (const FitError&) {
        ++checks;
        return;
    }
    check(false, what + " did not fail");
}

int command(const std::vector<std::string>& args, std::string* out = nullptr)
{
    std::ostringstream text, errors;
    int status = run(args, text, errors);
    if (out)
        *out = text.str();
    return status;
}

double figure_of(const std::string& text, const std::string& name)
{
    std::istringstream stream(text);
    std::string key, equals;
    double value;
    while (stream >> key >> equals >> value)
        if (key == name)
            return value;
    return NAN;
}

// columns of a waveform, sampled on one time axis
void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<double>& time, const std::vector<std::function<double(double)>>& signals)
{
    std::ofstream file(path);
    for (const std::string& name : names)
        file << " " << name;
    file << "\n";
    char number[32];
    for (double t : time) {
        std::snprintf(number, sizeof number, " %.12e", t);
        file << number;
        for (const auto& signal : signals) {
            std::snprintf(number, sizeof number, " %.12e", signal(t));
            file << number;
        }
        file << "\n";
    }
}

std::vector<double> axis(double from, double to, double step)
{
    std::vector<double> time;
    for (long i = 0; from + i * step <= to + 1e-18; ++i)
        time.push_back(from + i * step);
    return time;
}

// a logic level that rises at each time of `rises` and falls `width` later, with 20 ps edges
double pulses(double t, const std::vector<double>& rises, double width, double vdd)
{
    for (double rise : rises) {
        if (t < rise - 10e-12)
            break;
        double fall = rise + width;
        if (t < rise + 10e-12)
            return vdd * (t - rise + 10e-12) / 20e-12;
        if (t <= fall - 10e-12)
            return vdd;
        if (t < fall + 10e-12)
            return vdd * (fall + 10e-12 - t) / 20e-12;
    }
    return 0.0;
}

void test_tables()
{
    for (const char* name : {"garbled.dat", "no_header.dat", "short_row.dat", "empty.dat", "backwards.dat",
                             "missing.dat"})
        throws([&] { read_table(cases + "/" + name); }, std::string("reading ") + name);
    throws([&] { read_figures(cases + "/pump_dc_garbled.log"); }, "a garbled figure");
    throws([&] { read_params(cases + "/missing.params"); }, "a missing parameter file");
}

void test_frequency()
{
    // a tank that the trapezoidal rule advanced at 2 ps steps
    double f0 = 7.5e9, step = 2e-12, omega = 2 * pi * f0;
    std::vector<double> time, tank, steps;
    double phase = 0.1;
    for (int i = 0; i < 2000; ++i) {
        time.push_back(i * step);
        tank.push_back(std::sin(phase));
        phase += 2 * std::atan(0.5 * omega * step);
    }
    Frequency frequency = tank_frequency(time, tank, 0.2e-9, time.back());
    near(frequency.hz / f0 - 1, 0, 5e-6, "step-corrected tank frequency");
    near(1e6 * (1 - frequency.raw_hz / f0), 740, 20, "raw tank frequency runs slow by (wh)^2/12");
    throws([&] { tank_frequency(time, std::vector<double>(time.size(), 0.3), 0, time.back()); }, "a tank at rest");
}

double lc_frequency(int band, double vctrl, double band_tuning = 0.0)
{
    double capacitance = 0.40e-12 + band * 2.5e-15 + 0.08e-12 * (1 + band_tuning * band) * (1 - vctrl) * (1 - vctrl);
    return 1 / (2 * pi * std::sqrt(0.5e-9 * 1.8 * capacitance));
}

void test_bands()
{
    const double grid[] = {0.3, 0.45, 0.6, 0.75, 0.9};
    std::vector<BandPoint> points;
    for (int band = 0; band < 64; ++band)
        points.push_back({band, 0.6, lc_frequency(band, 0.6)});
    for (int band : {0, 21, 42, 63})
        for (double vctrl : grid)
            if (vctrl != 0.6)
                points.push_back({band, vctrl, lc_frequency(band, vctrl)});

    BandTable table = fit_bands(points, 0.6);
    near(table.hz[10][0] / lc_frequency(10, 0.3) - 1, 0, 1e-6, "band 10 at the window end");
    near(table.hz[50][4] / lc_frequency(50, 0.9) - 1, 0, 1e-6, "band 50 at the other end");
    near(band_frequency(table, 33, 0.525) / (0.5 * (lc_frequency(33, 0.45) + lc_frequency(33, 0.6))) - 1, 0, 1e-9,
         "band frequency between points");
    check(table.hz[0][2] > table.hz[63][2], "a higher band code runs slower");

    double measured = lc_frequency(32, 0.6) * (1 - 1e-3);
    BandTable shifted = table;
    shift_bands(shifted, 32, 0.6, measured);
    near(band_frequency(shifted, 32, 0.6) / measured - 1, 0, 1e-9, "load shift lands on the measured band");
    check(shifted.hz[0][0] < table.hz[0][0], "load shift slows every band");

    std::vector<BandPoint> gap = points;
    gap.erase(gap.begin() + 5);
    throws([&] { fit_bands(gap, 0.6); }, "a band missing at the preset");
    std::vector<BandPoint> no_end;
    for (const BandPoint& point : points)
        if (point.band != 63 || point.vctrl == 0.6)
            no_end.push_back(point);
    throws([&] { fit_bands(no_end, 0.6); }, "band 63 missing at the window ends");
    throws([&] { fit_bands(points, 0.55); }, "a preset that was not run");

    std::vector<BandPoint> uneven;
    for (const BandPoint& point : points)
        uneven.push_back({point.band, point.vctrl, lc_frequency(point.band, point.vctrl, 0.02)});
    throws([&] { fit_bands(uneven, 0.6); }, "reference bands that tune too differently");
}

void test_band_gain()
{
    // a straight band, -100 MHz/V at the oscillator
    std::map<std::string, std::vector<double>> straight = {{"fout_vctrl_v", {0.3, 0.45, 0.6, 0.75, 0.9}}};
    for (int band : {31, 32, 33})
        for (double vctrl : {0.3, 0.45, 0.6, 0.75, 0.9}) {
            if (vctrl == 0.3)
                straight["fout_mhz"].push_back(band);
            straight["fout_mhz"].push_back(3750 - 5 * (band - 32) - 50 * (vctrl - 0.6));
        }
    auto run_pair = [&](double first, double second, double gain) {
        auto at = [&](double vctrl) { return std::make_pair(vctrl, 7.5e9 + gain * (vctrl - 0.6)); };
        return band_gain(straight, "straight", 32, {at(first), at(second)});
    };
    BandGain same = run_pair(0.5, 0.6, -100e6);
    near(same.ratio, 1.0, 1e-9, "table and oscillator with the same gain");
    near(same.table_hz_per_v, -100e6, 1, "table gain at the oscillator");
    near(run_pair(0.5, 0.6, -200e6).ratio, 0.5, 1e-9, "an oscillator twice as steep as the table");
    near(run_pair(0.6, 0.5, -200e6).ratio, 0.5, 1e-9, "the same points in the other order");
    near(run_pair(0.5, 0.6, 100e6).ratio, -1.0, 1e-9, "an oscillator that tunes the other way");

    // three points curved as a natural spline reads them, -57.407 MHz/V between 0.5 and 0.6 V
    // against -66.667 for straight lines between the points
    std::string command_out;
    std::string table = cases + "/band_table.params";
    check(command({"band-gain", table, "--band", "32", "--point", "0.6:7.5e9", "--point", "0.5:7.505e9"},
                  &command_out) == 0,
          "band gain command");
    near(figure_of(command_out, "band_gain_table_mhz_per_v"), -57.41, 0.005, "spline gain of a curved band");
    near(figure_of(command_out, "band_gain_chain_mhz_per_v"), -50.0, 0.005, "oscillator gain from two points");
    near(figure_of(command_out, "band_gain_ratio"), 1.1481, 1e-4, "curved band against the oscillator");

    // the slow corner's band 32 against its chain runs at 0.47 and 0.57 V
    for (auto [name, ratio] : {std::make_pair("forced", 0.6606), std::make_pair("settled", 1.0073)}) {
        check(command({"band-gain", cases + "/band_table_" + name + ".params", "--band", "32", "--point",
                       "0.57:7.44577946e9", "--point", "0.47:7.4560305e9"},
                      &command_out) == 0,
              std::string("band gain of the ") + name + " table");
        near(figure_of(command_out, "band_gain_ratio"), ratio, 1e-4, std::string("ratio of the ") + name + " table");
    }

    std::vector<std::string> points = {"--point", "0.5:7.505e9", "--point", "0.6:7.5e9"};
    auto with = [&](std::vector<std::string> args) {
        args.insert(args.end(), points.begin(), points.end());
        return command(args);
    };
    check(with({"band-gain", cases + "/band_table_garbled.params", "--band", "32"}) == 1, "a garbled band table");
    check(with({"band-gain", cases + "/band_table_short_row.params", "--band", "32"}) == 1, "a short band row");
    check(with({"band-gain", cases + "/typ.params", "--band", "32"}) == 1, "a parameter file without bands");
    check(with({"band-gain", table, "--band", "40"}) == 1, "a band not in the table");
    check(command({"band-gain", table, "--band", "32", "--point", "0.5:7.505e9"}) == 1, "a single point");
    check(command({"band-gain", table, "--band", "32", "--point", "0.5:7.505e9", "--point", "0.5:7.5e9"}) == 1,
          "two points at one voltage");
    check(command({"band-gain", table, "--band", "32", "--point", "0.5:7.5e9", "--point", "0.6:7.5e9"}) == 1,
          "an oscillator that does not tune");
    check(command({"band-gain", table, "--band", "32", "--point", "0.2:7.51e9", "--point", "0.6:7.5e9"}) == 1,
          "a point outside the table");
    check(command({"band-gain", table, "--band", "32", "--point", "0.5:nan", "--point", "0.6:7.5e9"}) == 2,
          "a point with no frequency");
    check(command({"band-gain", table, "--band", "32", "--point", "0.5:-7.5e9", "--point", "0.6:7.5e9"}) == 1,
          "a negative frequency");
    check(command({"band-gain", table, "--band", "32", "--point", "0.5;7.505e9", "--point", "0.6:7.5e9"}) == 2,
          "a garbled point");
}

void test_chain()
{
    double vdd = 1.2, park = 0.2e-9, restart = 3e-9, f = 7.5e9, tau = 0.3e-9;
    // the /2 output rises at (2n + 1/4) / f. After restart fb rises 40 ps after the edge of n = 12
    // for 3 ns, then 180 ps after the edges of n = 42 and 72 for 4.2 ns; the record ends before
    // the last pulse falls
    auto edge = [&](int n) { return (2 * n + 0.25) / f; };
    std::vector<double> time = axis(0, 22e-9, 1e-12);
    auto tank = [&](double t) {
        double envelope = t < park ? 0.0 : 1 - std::exp(-(t - park) / tau);
        return envelope * std::sin(2 * pi * f * t);
    };
    // /2 output rises on every other tank rising crossing
    auto clock = [&](double t) { return std::sin(pi * f * t - 0.25 * pi) >= 0 ? 0.3 : -0.3; };
    std::string path = scratch + "/chain.dat";
    write_table(path, {"time", "tank", "clock", "v(fb)"}, time,
                {tank, clock, [&](double t) {
                     return pulses(t, {edge(12) + 40e-12}, 3e-9, vdd) +
                            pulses(t, {edge(42) + 180e-12, edge(72) + 180e-12}, 4.2e-9, vdd);
                 }});
    Chain chain = fit_chain(read_table(path), vdd, restart);
    near(chain.frequency.raw_hz / f - 1, 0, 2e-5, "chain tank frequency");
    near(chain.fb_high_ns, 4.2, 0.002, "fb high time");
    near(chain.fb_delay_ps, 180, 0.5, "fb delay after the /2 edge");
    check(chain.fb_high_periods == 16, "fb high time in /2 periods");

    std::string silent = scratch + "/chain_silent.dat";
    write_table(silent, {"time", "tank", "clock", "v(fb)"}, time, {tank, clock, [](double) { return 0.0; }});
    throws([&] { fit_chain(read_table(silent), vdd, restart); }, "an MMD that never divides");
    std::string once = scratch + "/chain_once.dat";
    write_table(once, {"time", "tank", "clock", "v(fb)"}, time,
                {tank, clock, [&](double t) { return pulses(t, {edge(12) + 40e-12}, 3e-9, vdd); }});
    throws([&] { fit_chain(read_table(once), vdd, restart); }, "an MMD that divides once after restart");
    std::string stuck = scratch + "/chain_stuck.dat";
    write_table(stuck, {"time", "tank", "clock", "v(fb)"}, time,
                {tank, clock, [&](double t) { return pulses(t, {edge(12) + 40e-12}, 30e-9, vdd); }});
    throws([&] { fit_chain(read_table(stuck), vdd, restart); }, "fb stuck high after its first edge");
}

void test_start()
{
    double park = 0.2e-9, f = 7.5e9;
    std::vector<double> time = axis(0, 6e-9, 1e-12);
    auto tank = [&](double tau) {
        return [=](double t) {
            double envelope = t < park ? 0.0 : 1 - std::exp(-(t - park) / tau);
            return 0.9 * envelope * std::sin(2 * pi * f * t);
        };
    };
    for (double tau : {0.3e-9, 0.6e-9}) {
        std::string path = scratch + "/start.dat";
        write_table(path, {"time", "tank"}, time, {tank(tau)});
        // the swing is read at the tank's peaks, so the answer falls on a half period
        near(1e9 * oscillator_start(read_table(path), park), 1e9 * tau * std::log(10), 0.07,
             "oscillator start-up to 90 %");
    }

    std::string silent = scratch + "/start_silent.dat";
    write_table(silent, {"time", "tank"}, time, {[](double t) { return 1e-3 * std::sin(2 * pi * 7.5e9 * t); }});
    throws([&] { oscillator_start(read_table(silent), park); }, "a tank that never starts");
    std::string running = scratch + "/start_running.dat";
    write_table(running, {"time", "tank"}, time, {[](double t) { return 0.9 * std::sin(2 * pi * 7.5e9 * t); }});
    throws([&] { oscillator_start(read_table(running), park); }, "a tank already running under park");
    std::string path = scratch + "/start.dat";
    throws([&] { oscillator_start(read_table(path), 5.5e-9); }, "park released in the last nanosecond");
}

// free-filter runs: each reference cycle moves the zero node and vctrl so that C1 dzero + C2 dvctrl
// is the known charge of its fb error, stepped 0.5 ns after the reference edge
std::string step_file(const std::string& name, const std::vector<double>& errors_ps,
                      const std::function<double(double)>& charge_fc, double c1, double c2, double vdd)
{
    double period = 8e-9, first = 1e-9;
    std::vector<double> refs, fbs, zero_steps, control_steps;
    for (std::size_t k = 0; k < errors_ps.size(); ++k) {
        double ref = first + k * period;
        refs.push_back(ref);
        fbs.push_back(ref + errors_ps[k] * 1e-12);
        // two thirds of the charge on C1, a third on C2
        double q = charge_fc(errors_ps[k]) * 1e-15;
        zero_steps.push_back(2.0 / 3.0 * q / c1);
        control_steps.push_back(q / 3.0 / c2);
    }
    auto level = [&](double t, const std::vector<double>& steps) {
        double v = 0.6;
        for (std::size_t k = 0; k < refs.size(); ++k)
            if (t >= refs[k] + 0.5e-9)
                v += steps[k];
        return v;
    };
    std::string path = scratch + "/" + name;
    write_table(path, {"time", "v(ref)", "v(fb_dtc)", "v(vctrl)", "v(xfilter.zero)"},
                axis(0, first + errors_ps.size() * period, 5e-12),
                {[&](double t) { return pulses(t, refs, 4e-9, vdd); }, [&](double t) { return pulses(t, fbs, 4e-9, vdd); },
                 [&](double t) { return level(t, control_steps); }, [&](double t) { return level(t, zero_steps); }});
    return path;
}

void test_pump_step()
{
    double vdd = 1.2, c1 = 57e-12, c2 = 3.5e-12, period = 8e-9;
    std::vector<double> errors = {0, 0, 0, 10, 0, 0, -10, 0, 0, 100, 0, 0, -100, 0, 0};
    // compressed at large errors, with 3 fC at zero error
    auto pump = [](double e) { return 3.0 - (std::fabs(e) > 50 ? 0.4 * e + (e > 0 ? -20.0 : 20.0) : 0.8 * e); };
    StepRun low = step_run(read_table(step_file("step_low.dat", errors, pump, c1, c2, vdd)), vdd, 0.3, period, c1, c2);
    near(low.charge_fc[9], pump(100), 0.05, "charge of a 100 ps cycle");
    near(low.error_ps[6], -10, 0.05, "error of an early cycle");

    auto weak = [](double e) { return 1.0 - 0.5 * e; };
    StepRun high = step_run(read_table(step_file("step_high.dat", errors, weak, c1, c2, vdd)), vdd, 0.9, period, c1, c2);
    for (const auto& order : {std::vector<StepRun>{low, high}, std::vector<StepRun>{high, low}}) {
        StepTable table = fit_step(order, 2.0);
        check(table.error_ps == std::vector<double>({-100, -10, 0, 10, 100}), "probe errors in rising order");
        check(table.vctrl == std::vector<double>({0.3, 0.9}), "rows in rising vctrl, either order of runs");
        near(table.charge_fc[0][4], pump(100), 0.05, "late 100 ps charge at 0.3 V");
        near(table.charge_fc[0][0], pump(-100), 0.05, "early 100 ps charge at 0.3 V");
        near(table.charge_fc[0][2], 3.0, 0.05, "zero-error charge at 0.3 V");
        near(table.charge_fc[1][3], weak(10), 0.05, "late 10 ps charge at 0.9 V");
    }

    // a pump wired the wrong way round
    auto reversed = [](double e) { return 0.8 * e; };
    StepRun wrong = step_run(read_table(step_file("step_reversed.dat", errors, reversed, c1, c2, vdd)), vdd, 0.6, period, c1, c2);
    throws([&] { fit_step({low, wrong}, 2.0); }, "a reversed pump's charge table");

    std::vector<double> one_sided = {0, 0, 0, 10, 0, 0, 100, 0, 0};
    StepRun late = step_run(read_table(step_file("step_late.dat", one_sided, pump, c1, c2, vdd)), vdd, 0.6, period, c1, c2);
    throws([&] { fit_step({late}, 2.0); }, "probes of one sign only");
    throws([&] { fit_step({low, late}, 2.0); }, "runs that probe different errors");

    std::string path = scratch + "/step_no_zero.dat";
    write_table(path, {"time", "v(ref)", "v(fb_dtc)", "v(vctrl)"}, axis(0, 20e-9, 5e-12),
                {[&](double t) { return pulses(t, {1e-9, 9e-9}, 4e-9, vdd); },
                 [&](double t) { return pulses(t, {1e-9, 9e-9}, 4e-9, vdd); }, [](double) { return 0.6; }});
    throws([&] { step_run(read_table(path), vdd, 0.6, period, c1, c2); }, "a run without the zero node");
}

void test_dtc()
{
    double vdd = 1.2, period = 4e-9;
    std::vector<double> inputs, outputs;
    for (int k = 0; k < 131; ++k) {
        inputs.push_back(1e-9 + k * period);
        int code = k - 1;
        outputs.push_back(inputs.back() + 250e-12 + 3.2e-12 * std::max(code, 0));
    }
    std::vector<double> time = axis(0, 1e-9 + 131 * period, 2e-12);
    auto in = [&](double t) { return pulses(t, inputs, 2e-9, vdd); };
    auto out = [&](double t) { return pulses(t, outputs, 2e-9, vdd); };
    std::string path = scratch + "/dtc.dat";
    write_table(path, {"time", "v(fb)", "v(fb_dtc)"}, time, {in, out});
    std::vector<double> delays = fit_dtc(read_table(path), vdd, 1, 128);
    near(delays.front() * 1e12, 250, 0.05, "DTC delay at code 0");
    near((delays.back() - delays.front()) * 1e12, 127 * 3.2, 0.05, "DTC range");

    std::string swapped = scratch + "/dtc_swapped.dat";
    write_table(swapped, {"time", "v(fb_dtc)", "v(fb)"}, time, {in, out});
    throws([&] { fit_dtc(read_table(swapped), vdd, 1, 128); }, "DTC input and output swapped");
    throws([&] { fit_dtc(read_table(path), vdd, 10, 128); }, "more codes than edges");
}

// PFD and pump of a known current: up sinks from the reference edge, dn sources from the fb edge,
// both reset 150 ps after the later one; a constant current adds a fixed charge a cycle
std::string charge_file(const std::string& name, double unit_a, double offset_fc, double vdd)
{
    const double period = 8e-9, overlap = 150e-12;
    const double offsets[] = {0, 0, 0, 0, 3e-12, -3e-12};
    std::vector<double> refs, fbs, resets;
    for (int k = 0; k < 6; ++k) {
        refs.push_back(1e-9 + k * period);
        fbs.push_back(refs.back() + offsets[k]);
        resets.push_back(std::max(refs.back(), fbs.back()) + overlap);
    }
    // switched currents with 20 ps linear edges centred on the switching times
    auto on = [](double t, double start, double stop) {
        auto edge = [](double x) { return std::min(1.0, std::max(0.0, 0.5 + x / 20e-12)); };
        return edge(t - start) - edge(t - stop);
    };
    auto current = [=](double t) {
        double i = offset_fc * 1e-15 / period;
        for (int k = 0; k < 6; ++k)
            i += unit_a * (on(t, fbs[k], resets[k]) - on(t, refs[k], resets[k]));
        return i;
    };
    std::vector<double> ups, dns;
    for (int k = 0; k < 6; ++k) {
        ups.push_back(refs[k] + 10e-12);
        dns.push_back(fbs[k] + 10e-12);
    }
    std::string path = scratch + "/" + name;
    write_table(path, {"time", "v(ref)", "v(fb_dtc)", "v(up)", "v(dn)", "current"}, axis(0, 49e-9, 0.5e-12),
                {[&](double t) { return pulses(t, refs, 4e-9, vdd); }, [&](double t) { return pulses(t, fbs, 4e-9, vdd); },
                 [&](double t) { return pulses(t, ups, overlap, vdd); }, [&](double t) { return pulses(t, dns, overlap, vdd); },
                 current});
    return path;
}

void test_pump()
{
    double vdd = 1.2, unit = 580e-6;
    std::vector<ChargeRun> runs;
    runs.push_back(charge_run(read_table(charge_file("q_03_8.dat", unit, 12, vdd)), vdd, 0.3, 8, 8e-9));
    runs.push_back(charge_run(read_table(charge_file("q_06_8.dat", unit, 4, vdd)), vdd, 0.6, 8, 8e-9));
    runs.push_back(charge_run(read_table(charge_file("q_09_8.dat", unit, -10, vdd)), vdd, 0.9, 8, 8e-9));
    runs.push_back(charge_run(read_table(charge_file("q_06_4.dat", unit, 12, vdd)), vdd, 0.6, 4, 8e-9));
    runs.push_back(charge_run(read_table(charge_file("q_06_12.dat", unit, -4, vdd)), vdd, 0.6, 12, 8e-9));
    Pump pump = fit_pump(runs, 2, 2, 4, 5);
    near(pump.gain_fc_per_ps, 0.58, 0.006, "pump gain");
    near(pump.zero_charge_fc[0], 12, 0.05, "zero-phase charge at 0.3 V");
    near(pump.zero_charge_fc[2], -10, 0.05, "zero-phase charge at 0.9 V");
    near(pump.trim_step_fc, -2, 0.01, "trim step");
    near(pump.overlap_ps, 150, 1, "overlap pulse");
    check(pump.trim_code == 8, "base trim code");

    // a pump wired the wrong way round gives a negative gain
    std::vector<ChargeRun> reversed = runs;
    reversed[1] = charge_run(read_table(charge_file("q_06_8r.dat", -unit, 4, vdd)), vdd, 0.6, 8, 8e-9);
    near(fit_pump(reversed, 2, 2, 4, 5).gain_fc_per_ps, -0.58, 0.006, "reversed pump gain");

    std::vector<ChargeRun> one_code(runs.begin(), runs.begin() + 3);
    throws([&] { fit_pump(one_code, 2, 2, 4, 5); }, "a trim step from one code");

    near(trim_null(pump.vctrl, pump.zero_charge_fc, 8, pump.trim_step_fc, 0.6, 16), 10, 0.05, "trim at mid-window");
    throws([&] { trim_null({0.3, 0.6, 0.9}, {40, 4, -10}, 8, -2, 0.3, 16); }, "a trim fit that clamps");
    throws([&] { trim_null({0.3, 0.6, 0.9}, {12, 4, -10}, 8, -2, 1.0, 16); }, "a trim outside the pump points");

    // trim at one control voltage from three codes, listed in either order
    std::vector<ChargeRun> at_lock;
    at_lock.push_back(charge_run(read_table(charge_file("l_06_8.dat", unit, 4, vdd)), vdd, 0.6, 8, 8e-9));
    at_lock.push_back(charge_run(read_table(charge_file("l_06_4.dat", unit, 12, vdd)), vdd, 0.6, 4, 8e-9));
    at_lock.push_back(charge_run(read_table(charge_file("l_06_12.dat", unit, -4, vdd)), vdd, 0.6, 12, 8e-9));
    near(trim_at_run(fit_pump(at_lock, 2, 2, 4, 5), 16), 10, 0.05, "trim from runs at the lock point");
    std::vector<ChargeRun> turned(at_lock.rbegin(), at_lock.rend());
    near(trim_at_run(fit_pump(turned, 2, 2, 4, 5), 16), 10, 0.05, "trim from runs listed the other way");
    std::vector<ChargeRun> far;
    far.push_back(charge_run(read_table(charge_file("l_06_8f.dat", unit, 20, vdd)), vdd, 0.6, 8, 8e-9));
    far.push_back(charge_run(read_table(charge_file("l_06_4f.dat", unit, 28, vdd)), vdd, 0.6, 4, 8e-9));
    far.push_back(charge_run(read_table(charge_file("l_06_12f.dat", unit, 12, vdd)), vdd, 0.6, 12, 8e-9));
    throws([&] { trim_at_run(fit_pump(far, 2, 2, 4, 5), 16); }, "a trim from runs that clamps");

    // the lowest code's run carries the gain probes
    std::vector<ChargeRun> backwards = at_lock;
    backwards[1] = charge_run(read_table(charge_file("l_06_4r.dat", -unit, 12, vdd)), vdd, 0.6, 4, 8e-9);
    throws([&] { trim_at_run(fit_pump(backwards, 2, 2, 4, 5), 16); }, "a trim from a reversed pump");
    throws([&] { trim_at_run(fit_pump(runs, 2, 2, 4, 5), 16); }, "a trim from runs at three control voltages");

    std::string lock_list = scratch + "/lock_charge.txt";
    std::ofstream(lock_list) << "0.6 12 l_06_12.dat\n0.6 8 l_06_8.dat\n0.6 4 l_06_4.dat\n";
    {
        std::string out;
        check(command({"trim-run", lock_list, "--vdd", "1.2", "--period", "8e-9"}, &out) == 0 &&
                  figure_of(out, "trim_code") == 10,
              "trim-run command");
    }
    std::string lock_missing = scratch + "/lock_missing.txt";
    std::ofstream(lock_missing) << "0.6 12 l_06_12.dat\n0.6 8 no_such.dat\n0.6 4 l_06_4.dat\n";
    check(command({"trim-run", lock_missing, "--vdd", "1.2", "--period", "8e-9"}) == 1, "trim-run with a run missing");

    // bias settling, the slower of two runs in either order
    auto bias = [&](const std::string& name, double tau) {
        std::string path = scratch + "/" + name;
        write_table(path, {"time", "current"}, axis(0, 1.05e-6, 1e-9),
                    {[=](double t) { return t < 50e-9 ? 0.0 : -580e-6 * (1 - std::exp(-(t - 50e-9) / tau)); }});
        return path;
    };
    std::string fast = bias("bias_fast.dat", 40e-9), slow = bias("bias_slow.dat", 60e-9);
    Table slow_table = read_table(slow);
    near(settle_time(slow_table.column("time"), slow_table.column("current"), 50e-9, 0.01, 50e-9) * 1e9,
         60 * std::log(100), 1.5, "bias settling to 1 %");
    throws([&] { Table t = read_table(bias("bias_stuck.dat", 2e-6));
                 settle_time(t.column("time"), t.column("current"), 50e-9, 0.01, 50e-9); }, "bias still moving");

    std::string list = scratch + "/charge.txt";
    std::ofstream(list) << "0.3 8 q_03_8.dat\n0.6 8 q_06_8.dat\n0.9 8 q_09_8.dat\n0.6 4 q_06_4.dat\n0.6 12 q_06_12.dat\n";
    for (const auto& order : {std::vector<std::string>{fast, slow}, std::vector<std::string>{slow, fast}}) {
        std::string out;
        int status = command({"pump", list, "--vdd", "1.2", "--period", "8e-9", "--dc", cases + "/pump_dc.log",
                              "--bias", order[0], "--bias", order[1], "--release", "50e-9", "--code", "14"}, &out);
        check(status == 0, "pump command");
        near(figure_of(out, "bias_on_us"), 0.060 * std::log(100), 0.002, "slower bias run in either order");
        near(figure_of(out, "pump_up_mid_ua"), 580.53, 0.01, "sink current less the idle leakage");
        near(figure_of(out, "leak_standby_na"), -0.781, 0.001, "standby leakage");
    }
    check(command({"pump", list, "--vdd", "1.2", "--period", "8e-9", "--dc", cases + "/pump_dc_missing.log",
                   "--bias", fast, "--release", "50e-9", "--code", "14"}) == 1, "pump currents with a line missing");
}

void test_filter()
{
    auto admittance = [&](const std::string& name, double r, double c1, double c2, double leak = 0) {
        std::string path = scratch + "/" + name;
        std::ofstream file(path);
        file << " frequency admittance admittance\n";
        for (int i = 0; i <= 60; ++i) {
            double f = 1e3 * std::pow(10, i / 10.0), w = 2 * pi * f, x = w * r * c1;
            char row[128];
            std::snprintf(row, sizeof row, " %.10e %.10e %.10e\n", f, leak + w * c1 * x / (1 + x * x),
                          w * (c2 + c1 / (1 + x * x)));
            file << row;
        }
        return path;
    };
    Filter filter = fit_filter(read_table(admittance("filter.dat", 9.1e3, 57e-12, 3e-12)), 1e4, 3e7);
    near(filter.r_ohm, 9.1e3, 1, "filter R");
    near(filter.c1_f * 1e12, 57, 0.01, "filter C1");
    near(filter.c2_f * 1e12, 3, 0.001, "filter C2");
    check(filter.residual < 1e-6, "filter residual");

    // a C1 a decade small beside 22 nS of leakage departs 3.4 % at 10 kHz unless the leakage is taken out
    Filter small = fit_filter(read_table(admittance("small.dat", 10.5e3, 6.3e-12, 3.8e-12, 22e-9)), 1e4, 3e7);
    near(small.c1_f * 1e12, 6.3, 0.01, "small C1 beside leakage");
    near(small.leak_s * 1e9, 22, 0.1, "filter leakage");
    check(small.residual < 0.005, "small C1 residual");
    throws([&] { fit_filter(read_table(admittance("cap.dat", 9.1e3, 0, 3e-12)), 1e4, 3e7); }, "a bare capacitor");
}

void test_sampler()
{
    double vdd = 1.2;
    auto sampler_file = [&](const std::string& name, double threshold, double hysteresis, bool reversed) {
        std::vector<double> offsets = {-20, -20};
        for (int x = -10; x <= 10; ++x)
            offsets.push_back(0.5 * x);
        for (int x = 10; x >= -10; --x)
            offsets.push_back(0.5 * x);
        std::vector<double> refs, fbs, highs;
        bool previous = true;
        for (std::size_t k = 0; k < offsets.size(); ++k) {
            refs.push_back(1e-9 + k * 8e-9);
            fbs.push_back(refs.back() + offsets[k] * 1e-12);
            double level = threshold + (previous ? 0.5 : -0.5) * hysteresis;
            bool early = offsets[k] < level;
            previous = early;
            if (early != reversed)
                highs.push_back(refs.back() + 4.2e-9);
        }
        std::string path = scratch + "/" + name;
        write_table(path, {"time", "v(ref)", "v(fb_dtc)", "v(bbpd_q)"}, axis(0, 1e-9 + offsets.size() * 8e-9, 5e-12),
                    {[&](double t) { return pulses(t, refs, 4e-9, vdd); }, [&](double t) { return pulses(t, fbs, 4e-9, vdd); },
                     [&](double t) { return pulses(t, highs, 7.9e-9, vdd); }});
        return path;
    };
    Sampler sampler = fit_sampler(read_table(sampler_file("sampler.dat", 1.3, 1.0, false)), vdd, 2, 2, 6e-9);
    near(sampler.offset_ps, 1.3, 0.26, "sampler threshold");
    near(sampler.hysteresis_ps, 1.0, 0.26, "sampler hysteresis");
    throws([&] { fit_sampler(read_table(sampler_file("sampler_far.dat", 7.0, 0, false)), vdd, 2, 2, 6e-9); },
           "a threshold outside the sweep");
    throws([&] { fit_sampler(read_table(sampler_file("sampler_reversed.dat", 1.3, 0, true)), vdd, 2, 2, 6e-9); },
           "a sampler of reversed sense");
}

// reference spur

std::vector<double> sampled(const std::vector<double>& time, const std::function<double(double)>& signal)
{
    std::vector<double> values;
    for (double t : time)
        values.push_back(signal(t));
    return values;
}

// a tank advanced by the trapezoidal rule at 1 ps steps, whose corrected frequency is f
std::string tank_file(const std::string& name, double f)
{
    std::string path = scratch + "/" + name;
    std::ofstream file(path);
    file << " time tank\n";
    double phase = 0.0, step = 1e-12;
    char row[64];
    for (int i = 0; i <= 2500; ++i) {
        std::snprintf(row, sizeof row, " %.12e %.12e\n", i * step, 0.6 * std::sin(phase));
        file << row;
        phase += 2 * std::atan(0.5 * 2 * pi * f * step);
    }
    return path;
}

void test_reference_tone()
{
    double period = 8e-9, omega = 2 * pi / period, from = 72.2e-9;
    std::vector<double> time = axis(0, 137e-9, 5e-12);

    auto tone = [&](const std::function<double(double)>& signal, std::size_t cycles = 8) {
        return reference_tone(time, sampled(time, signal), period, from, cycles);
    };
    Tone found = tone([&](double t) { return 0.57 + 2e3 * t + 0.04 * std::sin(omega * t + 0.3) + 0.012 * std::sin(2 * omega * t); });
    near(found.amplitude, 0.04, 1e-6, "amplitude of a 40 mV tone beside its second harmonic");
    near(found.drift_per_s * period * 1e6, 16, 1e-3, "drift of 16 uV a period");
    near(tone([&](double t) { return 0.57 + 1.25e5 * t + 0.04 * std::cos(omega * t); }).amplitude, 0.04, 1e-6,
         "a tone on a drift of 1 mV a period");
    near(tone([&](double t) { return 0.57 - 0.04 * std::cos(omega * t); }).amplitude, 0.04, 1e-6, "a tone of the other sign");
    near(tone([&](double t) { return 0.57 + 0.04 * std::sin(2 * omega * t); }).amplitude, 0.0, 1e-6,
         "no reference tone in a second harmonic");

    // dips of the case files, whose fundamental is 2 h / pi sin(pi d / t) sinc(r / t)
    auto dips = [&](double height, double width) {
        double edge = 20e-12 / period;
        return 2 * height / pi * std::sin(pi * width / period) * std::sin(pi * edge) / (pi * edge);
    };
    for (auto [name, height, width] : {std::make_tuple("refspur_40mv.dat", 0.164191, 1e-9),
                                        std::make_tuple("refspur_mismatch.dat", 0.19, 2e-9)}) {
        Table wave = read_table(cases + "/" + name);
        near(reference_tone(wave.column("time"), wave.column("v(vctrl)"), period, from, 8).amplitude, dips(height, width),
             1e-6, std::string("fundamental of the dips in ") + name);
    }
    near(dips(0.164191, 1e-9), 0.04, 1e-6, "the 40 mV case file's dips");

    auto flat = [](double) { return 0.57; };
    throws([&] { tone(flat, 9); }, "a window past the end of the record");
    throws([&] { tone(flat, 1); }, "a window of one period");
    throws([&] { reference_tone(time, sampled(time, flat), 0, from, 8); }, "a period of zero");
    throws([&] { reference_tone(time, std::vector<double>(time.size() - 1, 0.57), period, from, 8); }, "a short column");
}

void test_sideband()
{
    double forty = 20 * std::log10(50e6 * 0.04 / 250e6);
    near(sideband_dbc(-50e6, 0.04, 125e6), forty, 1e-9, "sideband of 40 mV at -50 MHz/V");
    near(forty, -41.94, 0.005, "40 mV at -50 MHz/V is near -42 dBc");
    near(sideband_dbc(50e6, 0.04, 125e6), forty, 1e-9, "a gain of the other sign");
    near(sideband_dbc(-50e6, 0.08, 125e6) - forty, 6.0206, 1e-4, "twice the ripple");
    throws([] { sideband_dbc(-50e6, 0.0, 125e6); }, "a sideband of no ripple");
    throws([] { sideband_dbc(0.0, 0.04, 125e6); }, "a sideband of no gain");
    throws([] { sideband_dbc(-50e6, 0.04, 0.0); }, "a sideband of no reference");

    near(output_gain({{0.425, 7.505e9}, {0.525, 7.495e9}}, 2), -50e6, 1e-3, "output gain of two runs");
    near(output_gain({{0.525, 7.495e9}, {0.425, 7.505e9}}, 2), -50e6, 1e-3, "the same runs in the other order");
    near(output_gain({{0.425, 7.495e9}, {0.525, 7.505e9}}, 2), 50e6, 1e-3, "an oscillator that tunes up");
    throws([] { output_gain({{0.425, 7.505e9}}, 2); }, "a gain of one run");
    throws([] { output_gain({{0.425, 7.505e9}, {0.425, 7.495e9}}, 2); }, "two runs at one voltage");
    throws([] { output_gain({{0.425, 0.0}, {0.525, 7.495e9}}, 2); }, "a run with no frequency");
    throws([] { output_gain({{0.425, 7.505e9}, {0.525, 7.495e9}}, 0); }, "a divider of zero");
}

void test_zero_offset()
{
    auto line = [](const std::vector<double>& offsets, double at_zero, double slope) {
        std::vector<OffsetCharge> points;
        for (double offset : offsets)
            points.push_back({offset, at_zero + slope * offset});
        return points;
    };

    ZeroOffset found = zero_charge_offset(line({0, -12, 12}, 1.7, -0.6));
    near(found.offset_ps, 1.7 / 0.6, 1e-9, "zero of a straight charge, fb late");
    near(found.slope_fc_per_ps, -0.6, 1e-9, "charge slope");
    near(found.charge_at_zero_fc, 1.7, 1e-9, "charge at zero offset");
    check(found.next_offset_ps == 3 && !found.converged, "the search goes on at 3 ps");
    check(zero_charge_offset(line({0, -12, 12, 3}, 1.7, -0.6)).converged, "the search ends once 3 ps has run");
    near(zero_charge_offset(line({12, 0, -12}, 1.7, -0.6)).offset_ps, 1.7 / 0.6, 1e-9, "the same points in the other order");
    found = zero_charge_offset(line({0, -12, 12}, -1.7, -0.6));
    near(found.offset_ps, -1.7 / 0.6, 1e-9, "zero of a straight charge, fb early");
    check(found.next_offset_ps == -3, "the search goes on at -3 ps");
    near(zero_charge_offset(line({0, -12, 12}, 10, -0.6)).offset_ps, 10 / 0.6, 1e-9, "a zero later than every probe");
    near(zero_charge_offset(line({0, -12, 12}, -10, -0.6)).offset_ps, -10 / 0.6, 1e-9, "a zero earlier than every probe");
    near(zero_charge_offset({{0, 1.6}, {0, 1.8}, {12, -5.5}}).offset_ps, 12 * 1.7 / 7.2, 1e-9, "repeated cycles averaged");

    // a zero between two probes is interpolated between them, not along the fitted line
    near(zero_charge_offset({{-12, 12}, {0, 2}, {12, -2}}).offset_ps, 6, 1e-9, "zero between the two bracketing probes");

    throws([&] { zero_charge_offset(line({0, -12, 12}, 1.7, 0.6)); }, "a charge that rises as fb comes later");
    throws([] { zero_charge_offset({{-12, 8}, {0, 9}, {12, -6}}); }, "a charge that does not fall throughout");
    throws([] { zero_charge_offset({{0, 1.6}, {0, 1.8}}); }, "a charge at one offset only");
    throws([] { zero_charge_offset({}); }, "no charge");
    throws([] { zero_charge_offset({{0, NAN}, {12, -5.5}}); }, "a charge that is not a number");
}

// held runs: reference source edges from 1 ns every 8 ns, fb source at the offsets, and a current
// pulse of the cycle's charge 200 to 700 ps after each reference edge
std::string charge_file(const std::string& name, const std::vector<double>& offsets_ps,
                        const std::vector<double>& charges_fc, double vdd)
{
    std::vector<double> refs, fbs;
    for (std::size_t k = 0; k < offsets_ps.size(); ++k) {
        refs.push_back(1e-9 + 8e-9 * k);
        fbs.push_back(refs.back() + offsets_ps[k] * 1e-12);
    }
    auto current = [&](double t) {
        for (std::size_t k = 0; k < refs.size(); ++k) {
            double level = charges_fc[k] * 1e-15 / 500e-12, s = t - refs[k];
            if (s >= 195e-12 && s <= 705e-12)
                return level * std::clamp(std::min((s - 195e-12) / 10e-12, (705e-12 - s) / 10e-12), 0.0, 1.0);
        }
        return 0.0;
    };
    std::string path = scratch + "/" + name;
    write_table(path, {"time", "v(refsrc)", "v(fbsrc)", "current"}, axis(0, 1e-9 + 8e-9 * refs.size(), 1e-12),
                {[&](double t) { return pulses(t, refs, 4e-9, vdd); }, [&](double t) { return pulses(t, fbs, 4e-9, vdd); },
                 current});
    return path;
}

void test_settled_charges()
{
    double vdd = 1.14;
    std::vector<double> offsets = {0, 0, 0, -12, -12, 12, 12};
    std::vector<double> charges = {30};
    for (std::size_t k = 1; k < offsets.size(); ++k)
        charges.push_back(1.7 - 0.6 * offsets[k] + (offsets[k] != offsets[k - 1] ? 5.0 : 0.0));
    std::string path = charge_file("held.dat", offsets, charges, vdd);
    std::vector<OffsetCharge> points = settled_charges(read_table(path), vdd, 8e-9, 2);
    check(points.size() == 3, "three settled cycles of seven, got " + std::to_string(points.size()));
    if (points.size() == 3) {
        near(points[0].offset_ps, 0, 1e-3, "first settled offset");
        near(points[1].offset_ps, -12, 1e-3, "second settled offset");
        near(points[2].offset_ps, 12, 1e-3, "third settled offset");
        near(points[0].charge_fc, 1.7, 1e-3, "charge of the cycle at zero offset");
        near(points[2].charge_fc, -5.5, 1e-3, "charge of the late cycle");
    }
    check(settled_charges(read_table(path), vdd, 8e-9, 0).size() == 4, "the cycles before the skip count when asked");

    std::string list = scratch + "/held.txt";
    std::ofstream(list) << "held.dat\n";
    std::string out;
    check(command({"spur-offset", list, "--vdd", "1.14", "--period", "8e-9"}, &out) == 0, "spur-offset command");
    near(figure_of(out, "zero_offset_ps"), 1.7 / 0.6, 1e-3, "zero-charge offset from the held run");
    near(figure_of(out, "next_offset_ps"), 3, 0, "next run of the search");
    near(figure_of(out, "offset_converged"), 0, 0, "the search is not over");

    std::string garbled = scratch + "/garbled.txt";
    std::ofstream(garbled) << cases << "/garbled.dat\n";
    check(command({"spur-offset", garbled, "--vdd", "1.14", "--period", "8e-9"}) == 1, "spur-offset on a garbled run");
    check(command({"spur-offset", list, "--vdd", "1.14", "--period", "8e-9", "--skip", "-1"}) == 2, "a negative skip");
    throws([&] { settled_charges(read_table(cases + "/refspur_40mv.dat"), vdd, 8e-9, 2); }, "a run without the sources");
}

void test_spur_command()
{
    // the slow corner's gain at the output, -49.676 MHz/V, from oscillator runs 0.1 V apart
    double low_hz = 7.505e9, high_hz = low_hz - 2 * 49.676e6 * 0.1;
    std::string low = tank_file("tank_low.dat", low_hz), high = tank_file("tank_high.dat", high_hz);
    auto spur = [&](const std::string& path, std::vector<std::string> more = {}) {
        std::vector<std::string> args = {"spur", path, "--column", "v(vctrl)", "--period", "8e-9", "--from", "72.2e-9",
                                         "--cycles", "8", "--oscillator", "0.425:" + low, "--oscillator", "0.525:" + high,
                                         "--tank-from", "1.2e-9"};
        args.insert(args.end(), more.begin(), more.end());
        std::string out;
        int status = command(args, &out);
        return std::make_pair(status, out);
    };

    auto [status, out] = spur(cases + "/refspur_40mv.dat");
    check(status == 0, "spur command on the 40 mV case");
    near(figure_of(out, "kvco_mhz_per_v"), -49.676, 0.01, "gain at the output from the two tanks");
    near(figure_of(out, "ripple_mv"), 40.0, 0.001, "ripple of the 40 mV case");
    near(figure_of(out, "spur_dbc"), 20 * std::log10(49.676e6 * 0.04 / 250e6), 0.01, "the 40 mV case at the slow gain");
    near(figure_of(out, "spur_dbc"), -42, 0.1, "40 mV is about -42 dBc at slow");

    std::tie(status, out) = spur(cases + "/refspur_mismatch.dat");
    check(status == 0, "spur command on the mismatch case");
    near(figure_of(out, "spur_dbc"), -35.39, 0.01, "the mismatch case");
    check(figure_of(out, "spur_dbc") > -42, "the mismatch case misses -42 dBc");

    // a ripple that grows or decays by half across the window, in both orders
    std::vector<double> time = axis(0, 137e-9, 5e-12);
    double omega = 2 * pi / 8e-9;
    auto moving = [&](const std::string& name, double start, double change) {
        std::string path = scratch + "/" + name;
        write_table(path, {"time", "v(vctrl)"}, time, {[=](double t) {
                        double u = std::clamp((t - 72.2e-9) / 64e-9, 0.0, 1.0);
                        return 0.57 + 0.04 * (start + change * u) * std::sin(omega * t);
                    }});
        return path;
    };
    std::string growing = moving("growing.dat", 1.0, 0.5), decaying = moving("decaying.dat", 1.5, -0.5);
    check(spur(growing).first == 1, "a growing ripple has not settled");
    check(spur(decaying).first == 1, "a decaying ripple has not settled");
    auto [grown, grown_out] = spur(growing, {"--settle-pct", "50"});
    auto [decayed, decayed_out] = spur(decaying, {"--settle-pct", "50"});
    check(grown == 0 && decayed == 0, "a moving ripple within a wide settling limit");
    near(figure_of(grown_out, "ripple_settle_pct"), figure_of(decayed_out, "ripple_settle_pct"), 0.1,
         "growing and decaying ripple move alike");
    near(figure_of(grown_out, "ripple_settle_pct"), 100.0 * (1.375 - 1.125) / 1.375, 0.2, "halves of a growing ripple");

    check(spur(cases + "/garbled.dat").first == 1, "spur command on a garbled run");
    check(command({"spur", cases + "/refspur_40mv.dat", "--column", "v(cpout)", "--period", "8e-9", "--from", "72.2e-9",
                   "--cycles", "8", "--oscillator", "0.425:" + low, "--oscillator", "0.525:" + high, "--tank-from",
                   "1.2e-9"}) == 1, "a missing column");
    check(spur(cases + "/refspur_40mv.dat", {"--oscillator", "0.6:" + high}).first == 1, "three oscillator runs");
    check(command({"spur", cases + "/refspur_40mv.dat", "--column", "v(vctrl)", "--period", "8e-9", "--from", "72.2e-9",
                   "--cycles", "7", "--oscillator", "0.425:" + low, "--oscillator", "0.525:" + high, "--tank-from",
                   "1.2e-9"}) == 2, "an odd window");
    check(command({"spur", cases + "/refspur_40mv.dat", "--column", "v(vctrl)", "--period", "8e-9", "--from", "72.2e-9",
                   "--cycles", "8", "--oscillator", "0.425;" + low, "--oscillator", "0.525:" + high, "--tank-from",
                   "1.2e-9"}) == 2, "a garbled oscillator run");
}

void test_commands()
{
    std::string out;
    check(command({"trim", cases + "/typ.params", "--vctrl", "0.6"}, &out) == 0 && figure_of(out, "trim_code") == 10,
          "trim command at mid-window");
    check(command({"trim", cases + "/clamp.params", "--vctrl", "0.3"}) == 1, "trim command that clamps");
    check(command({"trim", cases + "/short_list.params", "--vctrl", "0.6"}) == 1, "trim with a short list");
    check(command({"window", "--vdd", "1.14", "--points", "3"}, &out) == 0 && out == "0.3 0.57 0.84\n",
          "control window at 1.14 V");
    check(command({"preset", "--target-hz", "7.5e9", "--point", "0.9:7.45e9", "--point", "0.3:7.6e9", "--point",
                   "0.6:7.55e9"}, &out) == 0, "preset command");
    near(figure_of(out, "preset_vctrl_v"), 0.75, 1e-6, "preset between the points that bracket the target");
    near(figure_of(out, "kvco_hz_per_v"), -0.1e9 / 0.3, 1e3, "oscillator gain at the preset");
    check(command({"preset", "--target-hz", "7.7e9", "--point", "0.3:7.6e9", "--point", "0.9:7.45e9"}) == 1,
          "a preset the oscillator cannot reach");

    std::string dtc_params = scratch + "/dtc.params";
    {
        std::ofstream file(dtc_params);
        file << "f_ref_mhz 125\ndtc_delay_ps";
        for (int code = 0; code < 128; ++code)
            file << " " << 250 + 3.2 * code;
        file << "\n";
    }
    check(command({"dtc-gain", dtc_params, "--ratio", "30.125"}, &out) == 0 && figure_of(out, "dtc_gain") == 1328,
          "modulator gain for a 3.2 ps step");
    check(command({"dtc-gain", cases + "/typ.params", "--ratio", "30.125"}) == 1, "a gain without a DTC table");
    check(command({"dtc-gain", "--range-ps", "406.4", "--ratio", "30.125", "--f-ref-mhz", "125"}, &out) == 0 &&
              figure_of(out, "dtc_gain") == 1328,
          "modulator gain from the range of a 3.2 ps step");
    check(command({"dtc-gain", "--range-ps", "812.8", "--ratio", "30.125", "--f-ref-mhz", "125"}, &out) == 0 &&
              figure_of(out, "dtc_gain") == 664,
          "twice the range halves the gain");
    check(command({"dtc-gain", "--range-ps", "-406.4", "--ratio", "30.125", "--f-ref-mhz", "125"}) == 1,
          "a range that falls with the code");
    check(command({"dtc-gain", "--range-ps", "4o6", "--ratio", "30.125", "--f-ref-mhz", "125"}) == 2,
          "a garbled range");
    check(command({"dtc-gain", "--range-ps", "406.4", "--ratio", "30.125"}) == 2, "a range without the reference");
    check(command({"dtc-gain", dtc_params, "--range-ps", "406.4", "--ratio", "30.125"}) == 2,
          "a table and a range together");

    check(command({"bands"}) == 2, "a command without its input");
    check(command({"nothing"}) == 2, "an unknown command");
    check(command({"filter", cases + "/missing.dat"}) == 1, "a missing input");
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_fit CASES\n";
        return 2;
    }
    cases = argv[1];
    char folder[] = "/tmp/test_fit.XXXXXX";
    if (!mkdtemp(folder)) {
        std::cerr << "test_fit: no scratch folder\n";
        return 2;
    }
    scratch = folder;

    test_tables();
    test_frequency();
    test_bands();
    test_band_gain();
    test_chain();
    test_start();
    test_dtc();
    test_pump();
    test_pump_step();
    test_filter();
    test_sampler();
    test_reference_tone();
    test_sideband();
    test_zero_offset();
    test_settled_charges();
    test_spur_command();
    test_commands();

    std::string clean = "rm -rf '" + scratch + "'";
    if (std::system(clean.c_str()) != 0)
        std::cerr << "test_fit: scratch folder " << scratch << " left behind\n";
    std::cout << checks - failures << " of " << checks << " fit checks passed\n";
    return failures ? 1 : 0;
}
