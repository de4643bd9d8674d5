#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;

int passed = 0;
int failed = 0;

struct Result {
    int status;
    std::string out;
    std::string err;
};

void check(const std::string& name, bool ok, const std::string& detail)
{
    std::cout << (ok ? "pass " : "FAIL ") << name;
    if (!ok)
        std::cout << ": " << detail;
    std::cout << "\n";
    ++(ok ? passed : failed);
}

Result measure(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    int status = dpc::run(args, out, err);
    return {status, out.str(), err.str()};
}

double figure(const Result& result, const std::string& name)
{
    std::istringstream lines(result.out);
    std::string line;
    std::string prefix = name + " = ";
    while (std::getline(lines, line))
        if (line.rfind(prefix, 0) == 0)
            return std::strtod(line.c_str() + prefix.size(), nullptr);
    return std::nan("");
}

std::string describe(const Result& result)
{
    std::string text = "status " + std::to_string(result.status) + ", stdout [" + result.out + "]";
    if (!result.err.empty())
        text += ", stderr [" + result.err.substr(0, result.err.find('\n')) + "]";
    return text;
}

void check_figure(const std::string& name, const Result& result, const std::string& figure_name,
                  double expected, double tolerance)
{
    double value = figure(result, figure_name);
    bool ok = result.status == 0 && std::fabs(value - expected) <= tolerance;
    char want[80];
    std::snprintf(want, sizeof want, "%s expected %.9g", figure_name.c_str(), expected);
    check(name + " (" + figure_name + ")", ok, std::string(want) + ", " + describe(result));
}

void check_failure(const std::string& name, const Result& result, const std::string& reason)
{
    bool ok = result.status == 2 && result.out.find('=') == std::string::npos &&
              result.err.find(reason) != std::string::npos;
    check(name, ok, "expected status 2, no figure and '" + reason + "' on stderr, got " + describe(result));
}

// synthetic waveforms

std::vector<double> grid(double stop, double step)
{
    std::vector<double> time;
    long rows = std::lround(stop / step) + 1;
    for (long i = 0; i < rows; ++i)
        time.push_back(static_cast<double>(i) * step);
    return time;
}

// ramps are centred on the given edge times, so a half-amplitude crossing lands exactly there
std::vector<double> pulses(const std::vector<double>& time, const std::vector<double>& rising,
                           double high, double rise, double amplitude)
{
    auto ramp = [rise](double x) { return std::clamp(x / rise + 0.5, 0.0, 1.0); };
    std::vector<double> value(time.size(), 0.0);
    for (std::size_t i = 0; i < time.size(); ++i)
        for (double edge : rising)
            value[i] += amplitude * (ramp(time[i] - edge) - ramp(time[i] - edge - high));
    return value;
}

void write_wave(const std::string& path, const std::vector<std::string>& names,
                const std::vector<std::vector<double>>& columns)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        std::cerr << "cannot write " << path << "\n";
        std::exit(1);
    }
    for (const std::string& name : names)
        std::fprintf(file, " %-15s", name.c_str());
    std::fprintf(file, "\n");
    for (std::size_t i = 0; i < columns.front().size(); ++i) {
        for (const std::vector<double>& column : columns)
            std::fprintf(file, " %.9e ", column[i]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

// phase

const double ref_period = 8e-9;
const double first_edge = 1e-9;
const int ref_edges = 12;
const double late = 37e-12;

std::string phase_file(const std::string& path, double scale, int odd_edge, double odd_error,
                       double fb_amplitude, double stop)
{
    std::vector<double> ref;
    std::vector<double> fb;
    for (int k = 0; k < ref_edges; ++k) {
        ref.push_back(scale * (first_edge + k * ref_period));
        fb.push_back(ref.back() + scale * (k == odd_edge ? odd_error : late));
    }
    std::vector<double> time = grid(scale * stop, scale * 2e-12);
    write_wave(path, {"time", "v(xloop.ref)", "v(xloop.fb)"},
               {time, pulses(time, ref, scale * ref_period / 2, scale * 40e-12, 1.2),
                pulses(time, fb, scale * ref_period / 2, scale * 40e-12, fb_amplitude)});
    return path;
}

std::vector<std::string> phase_args(const std::string& path, std::vector<std::string> extra)
{
    std::vector<std::string> args = {"phase", path, "--ref", "v(xloop.ref)", "--fb", "v(xloop.fb)", "--level", "0.6"};
    args.insert(args.end(), extra.begin(), extra.end());
    return args;
}

void test_phase(const std::string& directory)
{
    const double tolerance = 0.5;
    const double stop = first_edge + ref_edges * ref_period;
    double mean_late = (11 * 37.0 + 80) / 12;
    double mean_early = (11 * 37.0 - 80) / 12;

    std::string late_file = phase_file(directory + "/phase_late.txt", 1, 6, 80e-12, 1.2, stop);
    Result result = measure(phase_args(late_file, {}));
    check_figure("phase worst edge late", result, "phase_error_ps", 80, tolerance);
    check_figure("phase worst edge late", result, "phase_mean_ps", mean_late, tolerance);
    check_figure("phase worst edge late", result, "phase_edges", ref_edges, 0);
    check_figure("phase worst edge late", result, "phase_first_ps", 37, tolerance);

    result = measure(phase_args(phase_file(directory + "/phase_early.txt", 1, 6, -80e-12, 1.2, stop), {}));
    check_figure("phase worst edge early", result, "phase_error_ps", 80, tolerance);
    check_figure("phase worst edge early", result, "phase_mean_ps", mean_early, tolerance);

    result = measure(phase_args(phase_file(directory + "/phase_first.txt", 1, 0, 80e-12, 1.2, stop), {}));
    check_figure("phase worst on first edge", result, "phase_error_ps", 80, tolerance);

    result = measure(phase_args(phase_file(directory + "/phase_final.txt", 1, ref_edges - 1, -80e-12, 1.2, stop), {}));
    check_figure("phase worst on final edge", result, "phase_error_ps", 80, tolerance);

    result = measure({"phase", late_file, "--ref", "v(xloop.fb)", "--fb", "v(xloop.ref)", "--level", "0.6"});
    check_figure("phase ref and fb swapped", result, "phase_error_ps", 80, tolerance);
    check_figure("phase ref and fb swapped", result, "phase_mean_ps", -mean_late, tolerance);

    result = measure(phase_args(late_file, {"--skip", "7"}));
    check_figure("phase skip past worst", result, "phase_error_ps", 37, tolerance);
    check_figure("phase skip past worst", result, "phase_mean_ps", 37, tolerance);

    result = measure(phase_args(late_file, {"--from", "50n"}));
    check_figure("phase from edge 7", result, "phase_first_ps", 37, tolerance);
    check_figure("phase from edge 7", result, "phase_edges", 5, 0);
    result = measure(phase_args(late_file, {"--from", "48n"}));
    check_figure("phase from edge 6", result, "phase_first_ps", 80, tolerance);
    check_failure("phase from beyond the record", measure(phase_args(late_file, {"--from", "200n"})), "no paired edge after");

    result = measure(phase_args(late_file, {"--last", "5"}));
    check_figure("phase last 5 edges", result, "phase_error_ps", 37, tolerance);
    result = measure(phase_args(late_file, {"--last", "6"}));
    check_figure("phase last 6 edges", result, "phase_error_ps", 80, tolerance);
    check_figure("phase last 6 edges", result, "phase_mean_ps", (5 * 37.0 + 80) / 6, tolerance);

    result = measure(phase_args(phase_file(directory + "/phase_slow.txt", 2, 6, 80e-12, 1.2, stop), {}));
    check_figure("phase time scale x2", result, "phase_error_ps", 160, tolerance);
    check_figure("phase time scale x2", result, "phase_mean_ps", 2 * mean_late, tolerance);

    // twice the amplitude on fb reaches 0.6 V a quarter of the 40 ps ramp early
    result = measure(phase_args(phase_file(directory + "/phase_tall.txt", 1, 6, 80e-12, 2.4, stop), {}));
    check_figure("phase fb amplitude x2", result, "phase_error_ps", 70, tolerance);
    check_figure("phase fb amplitude x2", result, "phase_mean_ps", mean_late - 10, tolerance);

    // record ends after the final ref edge but before its fb edge
    std::string cut_file = phase_file(directory + "/phase_cut.txt", 1, 6, 80e-12, 1.2,
                                      first_edge + (ref_edges - 1) * ref_period + 30e-12);
    result = measure(phase_args(cut_file, {}));
    check_figure("phase ref edge beyond record", result, "phase_error_ps", 80, tolerance);
    check_figure("phase ref edge beyond record", result, "phase_mean_ps", (10 * 37.0 + 80) / 11, tolerance);

    std::string trajectory = directory + "/trajectory.csv";
    result = measure(phase_args(late_file, {"--trajectory", trajectory}));
    std::ifstream csv(trajectory);
    std::vector<std::string> rows;
    for (std::string line; std::getline(csv, line);)
        rows.push_back(line);
    bool ok = result.status == 0 && rows.size() == ref_edges + 1 && rows[0] == "k,t_ref_s,error_ps" &&
              rows[7].rfind("6,", 0) == 0 && std::fabs(std::stod(rows[7].substr(rows[7].rfind(',') + 1)) - 80) < tolerance;
    check("phase trajectory", ok, std::to_string(rows.size()) + " rows, " + describe(result));

    result = measure({"phase", late_file, "--ref", "v(xloop.ref)", "--fb", "v(xloop.fb)", "--supply", "1.2"});
    check_figure("phase level from the supply", result, "phase_error_ps", 80, tolerance);
    check_failure("phase level and supply both", measure(phase_args(late_file, {"--supply", "1.2"})), "exactly one of");

    // settled only where every edge of the window lies within the bound, late or early
    check_figure("phase settled within 40 ps", measure(phase_args(late_file, {"--last", "5", "--within", "40"})), "settled", 1, 0);
    check_figure("phase not settled, late edge", measure(phase_args(late_file, {"--last", "6", "--within", "40"})), "settled", 0, 0);
    std::string early_file = directory + "/phase_early.txt";
    check_figure("phase not settled, early edge", measure(phase_args(early_file, {"--last", "6", "--within", "40"})), "settled", 0, 0);
    check_figure("phase settled, bound above the worst", measure(phase_args(early_file, {"--last", "6", "--within", "81"})),
                 "settled", 1, 0);
    check_figure("phase not settled, bound under the mean", measure(phase_args(late_file, {"--last", "5", "--within", "20"})),
                 "settled", 0, 0);
    check_failure("phase within without last", measure(phase_args(late_file, {"--within", "40"})), "needs --last");
    check_failure("phase within garbled", measure(phase_args(late_file, {"--last", "5", "--within", "4o"})), "not a number");
    check_failure("phase within zero", measure(phase_args(late_file, {"--last", "5", "--within", "0"})), "must be positive");

    check_failure("phase last beyond paired edges", measure(phase_args(late_file, {"--last", "13"})), "paired edges");
    check_failure("phase skip every edge", measure(phase_args(late_file, {"--skip", "12"})), "to skip");
}

// count

// a loop whose divider follows the first-order accumulator; the reference runs at exactly
// 8 ns, the output clock at speed times the locked rate
struct Loop {
    std::vector<double> clock;
    std::vector<double> ref;
    std::vector<double> fb;
    std::vector<std::string> log;
};

Loop make_loop(long integer, long fraction, double speed, double delay, int slip_at, int slip, int edges,
               double log_delay = 1e-12)
{
    const double ratio = integer + fraction / 65536.0;
    const double period = ref_period / ratio / speed;
    Loop loop;
    for (int n = 0; n < (edges + 2) * 32; ++n)
        loop.clock.push_back(0.5e-9 + n * period);

    long residue = 12345;
    long count = 2;
    for (int j = 0; j < edges; ++j) {
        loop.fb.push_back(loop.clock[static_cast<std::size_t>(count)] + delay);
        long sum = residue + fraction;
        long carry = sum >> 16;
        residue = sum & 0xffff;
        long divide = integer + carry;
        char line[64];
        std::snprintf(line, sizeof line, "%ld %ld 17 %ld", std::lround((loop.fb.back() + log_delay) * 1e12), divide, residue);
        loop.log.push_back(line);
        count += divide + (j == slip_at ? slip : 0);
    }
    for (int k = 0; k < edges; ++k)
        loop.ref.push_back(loop.fb.front() + 150e-12 + k * ref_period);
    return loop;
}

std::string write_loop(const std::string& stem, const Loop& loop, const std::vector<double>& ref_shift)
{
    std::vector<double> ref = loop.ref;
    for (std::size_t k = 0; k < ref.size() && k < ref_shift.size(); ++k)
        ref[k] += ref_shift[k];
    std::vector<double> time = grid(loop.ref.back() + 4e-9, 2e-12);
    const double period = loop.clock[1] - loop.clock[0];
    write_wave(stem + ".txt", {"time", "v(clk_out)", "v(ref)", "v(fb)"},
               {time, pulses(time, loop.clock, period / 2, 20e-12, 1.2), pulses(time, ref, ref_period / 2, 40e-12, 1.2),
                pulses(time, loop.fb, 3e-9, 40e-12, 1.2)});
    std::ofstream log(stem + ".log");
    for (const std::string& line : loop.log)
        log << line << "\n";
    return stem;
}

std::vector<std::string> count_args(const std::string& stem, const std::string& from, const std::string& log = "")
{
    return {"count", stem + ".txt", "--clock", "v(clk_out)", "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6",
            "--log", log.empty() ? stem + ".log" : log, "--from", from};
}

void test_count(const std::string& directory)
{
    const int edges = 14;

    // a locked loop at N = 29.28 with 200 ps of fixed delay reads 0 from every start edge
    std::string locked = write_loop(directory + "/count_locked", make_loop(29, 18350, 1.0, 200e-12, -1, 0, edges), {});
    for (int k = 1; k < 4; ++k) {
        std::string from = std::to_string(k * 8 - 6) + "n";
        Result result = measure(count_args(locked, from));
        check_figure("count locked at 29.28 from ref edge " + std::to_string(k), result, "count_error", 0, 0);
        check_figure("count locked at 29.28 from ref edge " + std::to_string(k), result, "count_drift_cycles", 0, 0.01);
    }
    Result result = measure(count_args(locked, "2n"));
    check_figure("count locked at 29.28", result, "count_ref_expected", figure(result, "count_ref_cycles"), 0);
    check_figure("count locked at 29.28", result, "count_fb_intervals", edges - 2, 0);

    // the phase step correcting 46 ps over the window still counts right
    std::vector<double> correcting;
    for (int k = 0; k < edges; ++k)
        correcting.push_back(4.6e-12 * k);
    std::string stepped = write_loop(directory + "/count_step", make_loop(30, 8192, 1.0, 250e-12, -1, 0, edges), correcting);
    result = measure(count_args(stepped, "2n"));
    check_figure("count loop correcting a step", result, "count_error", 0, 0);
    check_figure("count loop correcting a step", result, "count_drift_cycles", 46e-12 * 30.125 / 8e-9, 0.01);

    // an oscillator 0.5 % off keeps fb and clock consistent but not the reference
    std::string fast = write_loop(directory + "/count_fast", make_loop(30, 8192, 1.005, 250e-12, -1, 0, edges), {});
    result = measure(count_args(fast, "2n"));
    check_figure("count oscillator 0.5 % fast", result, "count_drift_cycles", 301.25 * 0.005, 0.02);
    check_figure("count oscillator 0.5 % fast", result, "count_fb_error", 0, 0);
    check("count oscillator 0.5 % fast fails", figure(result, "count_error") >= 1, describe(result));
    std::string slow = write_loop(directory + "/count_slow", make_loop(30, 8192, 0.995, 250e-12, -1, 0, edges), {});
    result = measure(count_args(slow, "2n"));
    check_figure("count oscillator 0.5 % slow", result, "count_drift_cycles", -301.25 * 0.005, 0.02);
    check("count oscillator 0.5 % slow fails", figure(result, "count_error") >= 1, describe(result));

    // a divider that swallows one extra cycle, early and late in the window
    std::string early = write_loop(directory + "/count_skip_early", make_loop(30, 8192, 1.0, 250e-12, 1, 1, edges), {});
    result = measure(count_args(early, "2n"));
    check_figure("count divider skips a cycle early", result, "count_fb_error", 1, 0);
    check_figure("count divider skips a cycle early", result, "count_error", 1, 0);
    std::string late = write_loop(directory + "/count_skip_late", make_loop(30, 8192, 1.0, 250e-12, 9, -2, edges), {});
    result = measure(count_args(late, "2n"));
    check_figure("count divider short by two late", result, "count_fb_error", 2, 0);
    check_figure("count divider short by two late", result, "count_error", 2, 0);

    // the worse of the two checks, in both orders
    check_figure("count worse is the reference check", measure(count_args(fast, "2n")), "count_error",
                 figure(measure(count_args(fast, "2n")), "count_ref_error"), 0);
    check("count worse is the fb check", figure(measure(count_args(early, "2n")), "count_ref_error") == 0,
          describe(measure(count_args(early, "2n"))));

    // the logic's input delay between an fb edge and its log entry
    std::string lagging = write_loop(directory + "/count_lag", make_loop(30, 8192, 1.0, 250e-12, -1, 0, edges, 1.5e-9), {});
    check_figure("count log 1.5 ns after fb", measure(count_args(lagging, "2n")), "count_error", 0, 0);
    std::string late_log = write_loop(directory + "/count_late_log", make_loop(30, 8192, 1.0, 250e-12, -1, 0, edges, 3e-9), {});
    check_failure("count log 3 ns after fb", measure(count_args(late_log, "2n")), "has no log entry");

    // missing or broken logs
    check_failure("count log missing", measure(count_args(locked, "2n", directory + "/absent.log")), "cannot open");
    std::string gapped = directory + "/count_gap.log";
    {
        Loop loop = make_loop(29, 18350, 1.0, 200e-12, -1, 0, edges);
        std::ofstream log(gapped);
        for (std::size_t i = 0; i < loop.log.size(); ++i)
            if (i != 5)
                log << loop.log[i] << "\n";
    }
    check_failure("count log without an edge", measure(count_args(locked, "2n", gapped)), "has no log entry");
    check_failure("count window past the record", measure(count_args(locked, "90n")), "ref rising edges after");
}

// power

void test_power(const std::string& directory)
{
    std::vector<double> time = grid(1e-6, 10e-9);
    std::vector<double> constant(time.size(), -10e-3);
    std::vector<double> ramp;
    for (double t : time)
        ramp.push_back(-20e-3 * t / 1e-6);
    std::string path = directory + "/power.txt";
    write_wave(path, {"time", "i(vvdd)", "i(vramp)"}, {time, constant, ramp});

    auto args = [&path](const std::string& current, const std::string& from, const std::string& to) {
        return std::vector<std::string>{"power", path, "--current", current, "--vdd", "1.2",
                                        "--from", from, "--to", to};
    };

    check_figure("power constant 10 mA", measure(args("i(vvdd)", "0.1e-6", "0.9e-6")), "power_mw", 12, 1e-9);
    check_figure("power ramp whole record", measure(args("i(vramp)", "0", "1e-6")), "power_mw", 12, 1e-9);
    check_figure("power ramp between samples", measure(args("i(vramp)", "203n", "497n")), "power_mw", 8.4, 1e-9);

    auto with_logic = [&args](const std::string& current, const std::string& logic_mw) {
        std::vector<std::string> full = args(current, "0.1e-6", "0.9e-6");
        full.insert(full.end(), {"--logic-mw", logic_mw});
        return full;
    };
    check_figure("power with logic", measure(with_logic("i(vvdd)", "3")), "power_mw", 15, 1e-9);
    check_figure("power with logic, analog part", measure(with_logic("i(vvdd)", "3")), "power_analog_mw", 12, 1e-9);
    check_figure("power with more logic", measure(with_logic("i(vramp)", "12")), "power_mw", 24, 1e-9);
    check_failure("power with negative logic", measure(with_logic("i(vvdd)", "-3")), "must not be negative");
    check_failure("power with garbled logic", measure(with_logic("i(vvdd)", "3mW")), "--logic-mw");
    check_failure("power window past record", measure(args("i(vvdd)", "0", "2e-6")), "outside the record");
    check_failure("power window reversed", measure(args("i(vvdd)", "0.5e-6", "0.2e-6")), "is empty");
}

// step

// measured at typ on the first closed loop, reference edges 0 to 12 after a 100 ps step
const std::vector<double> typ_trajectory = {98.8, 97.3, 100.0, 94.5, 94.9, 87.5, 79.5, 77.8, 68.7, 63.8, 55.3, 53.7, 45.2};
const std::vector<double> model_trajectory = {100, 99.0, 96.6, 93.0, 88.4, 83.0, 77.1, 71.0, 64.9, 59.1, 53.7, 48.8, 44.5};

std::string step_file(const std::string& path, const std::vector<double>& errors_ps)
{
    std::vector<double> ref;
    std::vector<double> fb;
    for (std::size_t k = 0; k < errors_ps.size() + 2; ++k) {
        ref.push_back(first_edge + k * ref_period);
        double error = k < 2 ? 0.0 : errors_ps[k - 2] * 1e-12;
        fb.push_back(ref.back() + error);
    }
    std::vector<double> time = grid(ref.back() + 2e-9, 2e-12);
    write_wave(path, {"time", "v(ref)", "v(fb_dtc)"},
               {time, pulses(time, ref, ref_period / 2, 40e-12, 1.2), pulses(time, fb, ref_period / 2, 40e-12, 1.2)});
    return path;
}

// the step of step_file with a DTC in front of fb_dtc that misses the residue of each code by
// a repeating pattern; the DTC input, its log and the pattern are written beside it
const std::vector<double> dtc_pattern_ps = {0.0, 2.5, -1.2, 1.6, 1.2, 0.6, 3.1, -1.0};

std::string dtc_step_file(const std::string& stem, const std::vector<double>& errors_ps)
{
    const double mmd_period = 1 / 3.765625e9;
    const double delay = 230e-12;
    auto residue = [](std::size_t k) { return static_cast<long>((8192 * k) % 65536); };
    std::vector<double> ref;
    std::vector<double> fb;
    std::vector<double> fb_in;
    std::ofstream log(stem + ".log");
    for (std::size_t k = 0; k < errors_ps.size() + 2; ++k) {
        ref.push_back(first_edge + k * ref_period);
        double error = k < 2 ? 0.0 : errors_ps[k - 2] * 1e-12;
        double missed = dtc_pattern_ps[static_cast<std::size_t>(residue(k) / 8192)] * 1e-12;
        fb.push_back(ref.back() + error + missed);
        fb_in.push_back(fb.back() - delay - residue(k) / 65536.0 * mmd_period - missed);
        log << std::lround((fb_in.back() + 11e-12) * 1e12) << " 30 0 " << residue(k + 1) << "\n";
    }
    std::vector<double> time = grid(ref.back() + 2e-9, 2e-12);
    write_wave(stem + ".txt", {"time", "v(ref)", "v(fb)", "v(fb_dtc)"},
               {time, pulses(time, ref, ref_period / 2, 40e-12, 1.2), pulses(time, fb_in, ref_period / 2, 40e-12, 1.2),
                pulses(time, fb, ref_period / 2, 40e-12, 1.2)});
    return stem;
}

std::string model_file(const std::string& path, const std::vector<double>& errors_ps)
{
    std::ofstream file(path);
    file << "# linear loop after a phase step\nk,t_s,error_ps\n";
    for (std::size_t k = 0; k < errors_ps.size(); ++k)
        file << k << "," << k * 8e-9 << "," << errors_ps[k] << "\n";
    return path;
}

std::vector<double> scaled(std::vector<double> values, double factor)
{
    for (double& value : values)
        value *= factor;
    return values;
}

std::vector<std::string> step_args(const std::string& wave, const std::string& model, const std::string& step = "100")
{
    return {"step", wave, "--ref", "v(ref)", "--fb", "v(fb_dtc)", "--level", "0.6", "--from", "16n",
            "--model", model, "--step-ps", step};
}

void test_step(const std::string& directory)
{
    std::string model = model_file(directory + "/model.csv", model_trajectory);

    Result result = measure(step_args(step_file(directory + "/step_correct.txt", typ_trajectory), model));
    check_figure("step correct loop", result, "correction_sign", 1, 0);
    check_figure("step correct loop", result, "phase_after_ps", 55.3, 0.3);
    check_figure("step correct loop", result, "model_correction_ps", 46.3, 0.01);
    check_figure("step correct loop", result, "model_error_pct", 6.8, 0.3);
    check_figure("step correct loop", result, "correction_ratio", (98.8 - 55.3) / 46.3, 0.01);

    std::vector<double> dead(typ_trajectory.size(), 100.0);
    dead[3] = 98.0;
    dead[10] = 101.5;
    result = measure(step_args(step_file(directory + "/step_dead.txt", dead), model));
    check_figure("step dead pump", result, "correction_sign", -1, 0);
    check_figure("step dead pump", result, "correction_ps", -1.5, 0.3);

    std::vector<double> reversed;
    for (double value : model_trajectory)
        reversed.push_back(200 - value);
    result = measure(step_args(step_file(directory + "/step_reversed.txt", reversed), model));
    check_figure("step reversed pump", result, "correction_sign", -1, 0);
    check_figure("step reversed pump", result, "phase_after_ps", 146.3, 0.3);

    // a loop at a third of the predicted correction is too weak, at two thirds it passes
    std::vector<double> weak;
    std::vector<double> fair;
    for (double value : model_trajectory) {
        weak.push_back(100 - (100 - value) / 3);
        fair.push_back(100 - (100 - value) * 2 / 3);
    }
    check_figure("step third of the correction", measure(step_args(step_file(directory + "/step_weak.txt", weak), model)),
                 "correction_sign", -1, 0);
    check_figure("step two thirds of the correction", measure(step_args(step_file(directory + "/step_fair.txt", fair), model)),
                 "correction_sign", 1, 0);

    // the correction against the model's, whichever is larger
    std::vector<double> strong;
    for (double value : model_trajectory)
        strong.push_back(100 - (100 - value) * 1.5);
    check_figure("step ratio, half again the correction", measure(step_args(step_file(directory + "/step_strong.txt", strong), model)),
                 "correction_ratio", 1.5, 0.01);
    check_figure("step ratio, two thirds of the correction", measure(step_args(directory + "/step_fair.txt", model)),
                 "correction_ratio", 2.0 / 3, 0.01);
    check_figure("step ratio, model exact", measure(step_args(step_file(directory + "/step_same.txt", model_trajectory), model)),
                 "correction_ratio", 1, 0.01);

    // a negative step, and a loop that pushes it further
    std::string negative_model = model_file(directory + "/model_negative.csv", scaled(model_trajectory, -1));
    check_figure("step negative, corrected", measure(step_args(step_file(directory + "/step_negative.txt", scaled(typ_trajectory, -1)),
                                                                negative_model, "-100")), "correction_sign", 1, 0);
    check_figure("step ratio, negative step", measure(step_args(directory + "/step_negative.txt", negative_model, "-100")),
                 "correction_ratio", (98.8 - 55.3) / 46.3, 0.01);
    check_figure("step ratio, reversed pump", measure(step_args(directory + "/step_reversed.txt", model)),
                 "correction_ratio", -1, 0.01);
    check_figure("step negative, reversed", measure(step_args(step_file(directory + "/step_negative_reversed.txt", scaled(reversed, -1)),
                                                               negative_model, "-100")), "correction_sign", -1, 0);

    // the DTC's residue errors move single edges; taken out, a loop that follows the model reads 1.
    // The model starts from the deck's first edge, which carries the pattern's -1.2 ps.
    std::string dtc = dtc_step_file(directory + "/step_dtc", model_trajectory);
    std::vector<double> shifted = model_trajectory;
    for (double& value : shifted)
        value += dtc_pattern_ps[2];
    std::vector<std::string> args = step_args(dtc + ".txt", model_file(directory + "/model_dtc.csv", shifted));
    result = measure(args);
    check("step with DTC errors, raw", std::fabs(figure(result, "correction_ratio") - 1) > 0.02, describe(result));
    std::vector<std::string> removed = {"--dtc-in", "v(fb)", "--log", dtc + ".log", "--mmd-hz", "3.765625g"};
    args.insert(args.end(), removed.begin(), removed.end());
    result = measure(args);
    check_figure("step with DTC errors removed", result, "correction_ratio", 1, 0.005);
    check_figure("step with DTC errors removed", result, "model_error_pct", 0, 0.05);
    check_figure("step with DTC errors removed", result, "dtc_residue_span_ps", 4.3, 0.05);
    args.resize(args.size() - 2);
    check_failure("step DTC input without its period", measure(args), "together");

    // model agreement picks the worst edge, whichever side is larger
    std::vector<double> above = model_trajectory;
    above[4] += 8;
    above[9] -= 15;
    std::vector<double> below = model_trajectory;
    below[4] -= 15;
    below[9] += 8;
    std::string exact = step_file(directory + "/step_exact.txt", model_trajectory);
    check_figure("step model agreement, worst late", measure(step_args(exact, model_file(directory + "/model_above.csv", above))),
                 "model_error_pct", 15, 0.3);
    check_figure("step model agreement, worst early", measure(step_args(exact, model_file(directory + "/model_below.csv", below))),
                 "model_error_pct", 15, 0.3);
    check_figure("step model agreement, 200 ps step", measure(step_args(exact, model_file(directory + "/model_above2.csv", above), "50")),
                 "model_error_pct", 30, 0.6);

    // the model's own output
    std::string figures = directory + "/model_figures.txt";
    {
        std::ofstream file(figures);
        file << "band = 32\nicp_code = 14\nlock_vctrl_v = 0.61\nkvco_mhz_per_v = -48.2\n";
        for (std::size_t k = 0; k < model_trajectory.size(); ++k)
            file << "phase_error_ps_" << k << " = " << model_trajectory[k] << "\n";
    }
    result = measure(step_args(step_file(directory + "/step_correct2.txt", typ_trajectory), figures));
    check_figure("step against model figures", result, "model_error_pct", 6.8, 0.3);
    check_figure("step against model figures", result, "model_after_ps", 53.7, 1e-9);

    // broken model files
    std::vector<double> short_model(model_trajectory.begin(), model_trajectory.begin() + 8);
    check_failure("step model too short", measure(step_args(exact, model_file(directory + "/model_short.csv", short_model))),
                  "need 11");
    check_failure("step model flat", measure(step_args(exact, model_file(directory + "/model_flat.csv", dead))),
                  "predicts no correction");
    check_failure("step model missing", measure(step_args(exact, directory + "/absent.csv")), "cannot open");
    check_failure("step step of wrong sign", measure(step_args(exact, model, "-100")), "step's sign");
}

// small arithmetic

void test_arithmetic()
{
    Result result = measure({"osc-model", "osc_fit", "--point", "0.9:7.40e9", "--point", "0.3:7.62e9", "--point", "0.6:7.53e9",
                             "--divide", "2"});
    bool ok = result.status == 0 &&
              result.out == ".model osc_fit d_osc cntl_array=[ 0.3 0.6 0.9 ] freq_array=[ 3.81e+09 3.765e+09 3.7e+09 ] "
                            "duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13\n";
    check("osc-model halves and sorts", ok, describe(result));
    check_failure("osc-model one point", measure({"osc-model", "osc_fit", "--point", "0.3:7.62e9"}), "at least two points");
    check_failure("osc-model vctrl twice", measure({"osc-model", "osc_fit", "--point", "0.3:7.62e9", "--point", "0.3:7.6e9"}),
                  "given twice");
    check_failure("osc-model garbled point", measure({"osc-model", "osc_fit", "--point", "0.3:7,62e9", "--point", "0.6:7.5e9"}),
                  "not a number");

    result = measure({"retune", "--measured-hz", "3.766e9", "--target-hz", "3.765625e9", "--kvco", "-5e7", "--vctrl", "0.6"});
    check_figure("retune fast deck", result, "vctrl_v", 0.6075, 1e-9);
    check_figure("retune fast deck", result, "freq_error_ppm", 99.585, 0.01);
    check_figure("retune fast deck", result, "drift_ppm", 99.585, 0.01);
    result = measure({"retune", "--measured-hz", "3.765e9", "--target-hz", "3.765625e9", "--kvco", "-5e7", "--vctrl", "0.6"});
    check_figure("retune slow deck", result, "vctrl_v", 0.5875, 1e-9);
    check_figure("retune slow deck", result, "drift_ppm", -165.975, 0.01);
    result = measure({"retune", "--measured-hz", "3.766e9", "--target-hz", "3.765625e9", "--kvco", "-5e7", "--vctrl", "0.6",
                      "--limit-ppm", "150"});
    check_figure("retune within the limit", result, "vctrl_v", 0.6, 1e-12);
    check_figure("retune within the limit", result, "drift_ppm", 0, 0);
    check_figure("retune within the limit", result, "freq_error_ppm", 99.585, 0.01);
    result = measure({"retune", "--measured-hz", "3.766e9", "--target-hz", "3.765625e9", "--kvco", "-5e7", "--vctrl", "0.6",
                      "--limit-ppm", "50"});
    check_figure("retune beyond the limit", result, "vctrl_v", 0.6075, 1e-9);
    check_failure("retune zero gain", measure({"retune", "--measured-hz", "3.766e9", "--target-hz", "3.765625e9", "--kvco", "0",
                                               "--vctrl", "0.6"}), "must not be 0");

    // secant through two runs: 7.531e9 at 0.50 V and 7.5306e9 at 0.54 V give -10 MHz/V
    result = measure({"retune", "--measured-hz", "7.5306e9", "--target-hz", "7.53125e9", "--vctrl", "0.54",
                      "--before-hz", "7.531e9", "--before-vctrl", "0.50"});
    check_figure("retune secant", result, "kvco_hz_per_v", -1e7, 1e-3);
    check_figure("retune secant", result, "vctrl_v", 0.475, 1e-9);
    check_figure("retune secant", result, "drift_ppm", -86.307, 0.01);
    result = measure({"retune", "--measured-hz", "7.531e9", "--target-hz", "7.53125e9", "--vctrl", "0.50",
                      "--before-hz", "7.5306e9", "--before-vctrl", "0.54"});
    check_figure("retune secant, runs swapped", result, "kvco_hz_per_v", -1e7, 1e-3);
    check_figure("retune secant, runs swapped", result, "vctrl_v", 0.475, 1e-9);
    check_failure("retune secant at one vctrl", measure({"retune", "--measured-hz", "7.531e9", "--target-hz", "7.53125e9",
                                                        "--vctrl", "0.5", "--before-hz", "7.5306e9", "--before-vctrl", "0.5"}),
                  "give no gain");
    check_failure("retune secant at one frequency", measure({"retune", "--measured-hz", "7.531e9", "--target-hz", "7.53125e9",
                                                            "--vctrl", "0.5", "--before-hz", "7.531e9", "--before-vctrl", "0.54"}),
                  "give no gain");
    check_failure("retune secant and gain both", measure({"retune", "--measured-hz", "7.531e9", "--target-hz", "7.53125e9",
                                                         "--vctrl", "0.5", "--kvco", "-1e8", "--before-hz", "7.5306e9",
                                                         "--before-vctrl", "0.54"}), "either --kvco");
    check_failure("retune secant garbled", measure({"retune", "--measured-hz", "7.531e9", "--target-hz", "7.53125e9",
                                                   "--vctrl", "0.5", "--before-hz", "7.53x6e9", "--before-vctrl", "0.54"}),
                  "not a number");

    result = measure({"schedule", "--first-ref", "6n", "--offset-ps", "300", "--step-ps", "100", "--cycles", "12"});
    check_figure("schedule", result, "ref_start_ns", 6.2, 1e-9);
    check_figure("schedule", result, "release_ns", 10.2, 1e-9);
    check_figure("schedule", result, "stop_ns", 103.2, 1e-9);
    check_figure("schedule", result, "power_from_ns", 22.2, 1e-9);
    result = measure({"schedule", "--first-ref", "6n", "--offset-ps", "300", "--step-ps", "100", "--cycles", "12",
                      "--drift-ppm", "-347", "--since", "4n"});
    check_figure("schedule with drift", result, "ref_start_ns", 6.2 - 2.3 * 347e-6, 1e-9);
    result = measure({"schedule", "--first-ref", "14n", "--step-edge", "22.05n", "--offset-ps", "300", "--step-ps", "100",
                      "--cycles", "12"});
    check_figure("schedule step on a later edge", result, "ref_start_ns", 14.2, 1e-9);
    check_figure("schedule step on a later edge", result, "release_ns", 26.25, 1e-9);
    check_figure("schedule step on a later edge", result, "stop_ns", 119.25, 1e-9);
    check_failure("schedule step edge before the first", measure({"schedule", "--first-ref", "14n", "--step-edge", "6n",
                                                                  "--offset-ps", "300", "--step-ps", "100", "--cycles", "12"}),
                  "lies before");
    check_failure("schedule drift alone", measure({"schedule", "--first-ref", "6n", "--offset-ps", "300", "--step-ps", "100",
                                                   "--cycles", "12", "--drift-ppm", "-347"}), "go together");

}

// freq

void test_freq(const std::string& directory)
{
    const double period = 1 / 3.75e9;
    std::vector<double> clock;
    for (int n = 0; n < 150; ++n)
        clock.push_back(0.3e-9 + n * period);
    std::vector<double> time = grid(40e-9, 2e-12);
    std::string path = directory + "/freq.txt";
    write_wave(path, {"time", "v(outp)"}, {time, pulses(time, clock, period / 2, 30e-12, 1.2)});

    auto args = [&path](const std::string& from, const std::string& to) {
        return std::vector<std::string>{"freq", path, "--clock", "v(outp)", "--level", "0.6", "--from", from, "--to", to};
    };

    check_figure("freq 3.75 GHz", measure(args("1e-9", "39e-9")), "freq_hz", 3.75e9, 1e-5 * 3.75e9);
    check_failure("freq single edge in window", measure(args("1e-9", "1.2e-9")), "fewer than 2 rising edges");
}

// bad input

void test_failures(const std::string& cases)
{
    auto phase = [](const std::string& path, const std::string& fb) {
        return measure({"phase", path, "--ref", "ref", "--fb", fb, "--level", "0.6"});
    };
    auto present = [&cases](const std::string& name) {
        bool found = fs::is_regular_file(cases + "/" + name);
        if (!found)
            check("case file " + name, false, "not found in " + cases);
        return found;
    };

    if (present("good.txt")) {
        Result result = phase(cases + "/good.txt", "fb");
        check_figure("clean case file reads", result, "phase_error_ps", 100, 0.5);
        check_failure("missing column", phase(cases + "/good.txt", "v(fb)"), "no vector 'v(fb)'");
    }

    std::string absent = cases + "/absent.txt";
    if (!fs::exists(absent))
        check_failure("missing file", phase(absent, "fb"), "cannot open");
    else
        check("missing file", false, absent + " exists");

    struct Case {
        const char* file;
        const char* reason;
    };
    for (const Case& bad : {Case{"empty.txt", "empty file"}, Case{"garbled.txt", "cannot read a number"},
                            Case{"nonmonotonic.txt", "time goes back"}, Case{"short_row.txt", "values, expected"},
                            Case{"no_header.txt", "no header of column names"},
                            Case{"not_time.txt", "not time"}}) {
        if (!present(bad.file))
            continue;
        check_failure(std::string("bad input ") + bad.file, phase(cases + "/" + bad.file, "fb"), bad.reason);
    }

    // garbled input in every subcommand
    if (present("garbled.txt")) {
        std::string path = cases + "/garbled.txt";
        const std::vector<std::vector<std::string>> commands = {
            {"count", path, "--clock", "ref", "--ref", "ref", "--fb", "fb", "--level", "0.6", "--log", cases + "/modulator.log",
             "--from", "0"},
            {"power", path, "--current", "fb", "--vdd", "1.2", "--from", "0", "--to", "1e-8"},
            {"step", path, "--ref", "ref", "--fb", "fb", "--level", "0.6", "--from", "0", "--model", cases + "/model_step.csv",
             "--step-ps", "100"},
            {"freq", path, "--clock", "ref", "--level", "0.6", "--from", "0", "--to", "1e-8"}};
        for (const std::vector<std::string>& command : commands)
            check_failure("garbled input in " + command[0], measure(command), "cannot read a number");
    }

    // ngspice run statistics and the modulator log
    if (present("rusage.log") && present("run_seconds.txt")) {
        std::string seconds = cases + "/run_seconds.txt";
        Result result = measure({"rusage", cases + "/rusage.log", "--seconds", seconds, "--deck", "loop.sp"});
        check_figure("rusage of a loop run", result, "points", 42886, 0);
        check_figure("rusage of a loop run", result, "cpu_s", 702.3, 1e-9);
        check_figure("rusage of a loop run", result, "points_per_cpu_s", 42886 / 702.3, 1e-6);
        check_figure("rusage of a loop run", result, "tran_wall_min", 31.3, 0.01);
        check_figure("rusage of another deck", measure({"rusage", cases + "/rusage.log", "--seconds", seconds, "--deck", "preset.sp"}),
                     "cpu_s", 131.07, 1e-9);
        check_failure("rusage deck not timed", measure({"rusage", cases + "/rusage.log", "--seconds", seconds, "--deck", "settle.sp"}),
                      "no line for settle.sp");
        check_failure("rusage without times", measure({"rusage", cases + "/rusage.log"}), "missing option --");
        check_failure("rusage without a transient", measure({"rusage", cases + "/good.txt", "--seconds", seconds, "--deck", "loop.sp"}),
                      "no transient");
        for (const char* bad : {"run_seconds_garbled.txt", "run_seconds_short.txt"})
            if (present(bad))
                check_failure(std::string("rusage bad times ") + bad, measure({"rusage", cases + "/rusage.log", "--seconds",
                                                                               cases + "/" + bad, "--deck", "loop.sp"}),
                              "is not DECK WALL USER SYSTEM");
    }
    for (const Case& bad : {Case{"modulator_garbled.log", "is not an integer"}, Case{"modulator_short.log", "expected time, ratio"},
                            Case{"modulator_ratio.log", "out of range"}}) {
        if (!present(bad.file))
            continue;
        check_failure(std::string("bad log ") + bad.file,
                      measure({"count", cases + "/good.txt", "--clock", "ref", "--ref", "ref", "--fb", "fb", "--level", "0.6",
                               "--log", cases + "/" + bad.file, "--from", "0"}), bad.reason);
    }
    for (const Case& bad : {Case{"model_garbled.csv", "cannot read a number"}, Case{"model_no_header.csv", "no header"},
                            Case{"model_gap.csv", "out of order"},
                            Case{"model_figures_gap.txt", "out of order"}}) {
        if (!present(bad.file))
            continue;
        check_failure(std::string("bad model ") + bad.file,
                      measure({"step", cases + "/good.txt", "--ref", "ref", "--fb", "fb", "--level", "0.6", "--from", "0",
                               "--model", cases + "/" + bad.file, "--step-ps", "100"}), bad.reason);
    }

    check_failure("unknown subcommand", measure({"jitter", cases + "/good.txt"}), "unknown subcommand");
    check_failure("missing option", measure({"phase", cases + "/good.txt", "--ref", "ref", "--level", "0.6"}), "missing option --fb");
    check_failure("garbled option value", measure({"phase", cases + "/good.txt", "--ref", "ref", "--fb", "fb", "--level", "0,6"}), "not a number");
}

}

int main(int argc, char** argv)
{
    std::string cases = argc > 1 ? argv[1] : "tests/cases/measure";

    char pattern[] = "/tmp/test_measure.XXXXXX";
    if (!mkdtemp(pattern)) {
        std::cerr << "cannot make a scratch directory under /tmp\n";
        return 1;
    }
    std::string directory = pattern;

    test_phase(directory);
    test_count(directory);
    test_power(directory);
    test_step(directory);
    test_arithmetic();
    test_freq(directory);
    test_failures(cases);

    fs::remove_all(directory);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed > 0 ? 1 : 0;
}
