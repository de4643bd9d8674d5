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

    check_failure("phase last beyond paired edges", measure(phase_args(late_file, {"--last", "13"})), "paired edges");
    check_failure("phase skip every edge", measure(phase_args(late_file, {"--skip", "12"})), "to skip");
}

// count

void test_count(const std::string& directory)
{
    const double period = 1 / 3.75e9;
    std::vector<double> clock;
    for (int n = 0; n < 100; ++n)
        clock.push_back(0.5e-9 + n * period);
    std::vector<double> fb;
    for (int n : {2, 31, 62, 92})
        fb.push_back(clock[n] + 45e-12);

    std::vector<double> time = grid(27.5e-9, 2e-12);
    std::string path = directory + "/count.txt";
    write_wave(path, {"time", "v(xloop.ck)", "v(xloop.fb)"},
               {time, pulses(time, clock, period / 2, 30e-12, 1.2), pulses(time, fb, 10 * period, 30e-12, 1.2)});

    auto args = [&path](const std::string& sums, const std::string& start) {
        return std::vector<std::string>{"count", path, "--clock", "v(xloop.ck)", "--fb", "v(xloop.fb)",
                                        "--level", "0.6", "--sums", sums, "--start", start};
    };

    Result result = measure(args("29,31,30", "0"));
    check_figure("count exact sums", result, "count_error", 0, 0);
    check_figure("count exact sums", result, "count_cycles", 90, 0);

    check_figure("count one over", measure(args("29,31,31", "0")), "count_error", 1, 0);
    check_figure("count one under", measure(args("29,31,29", "0")), "count_error", 1, 0);

    result = measure(args("31,30", "1"));
    check_figure("count from fb edge 1", result, "count_error", 0, 0);
    check_figure("count from fb edge 1", result, "count_cycles", 61, 0);

    std::vector<std::string> ratios = args("29,31,30", "0");
    ratios.push_back("--ratios");
    result = measure(ratios);
    bool ok = result.status == 0 && result.out.empty() &&
              result.err.find("interval 0: 29 (expected 29)") != std::string::npos &&
              result.err.find("interval 1: 31 (expected 31)") != std::string::npos &&
              result.err.find("interval 2: 30 (expected 30)") != std::string::npos;
    check("count ratios listing", ok, describe(result));

    check_failure("count past last fb edge", measure(args("31,30,29", "1")), "fb rising edges");
    check_failure("count garbled list", measure(args("29,3l,30", "0")), "not an integer");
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

    check_failure("power window past record", measure(args("i(vvdd)", "0", "2e-6")), "outside the record");
    check_failure("power window reversed", measure(args("i(vvdd)", "0.5e-6", "0.2e-6")), "is empty");
}

// sign

std::string sign_file(const std::string& path, double error, double step)
{
    std::vector<double> ref;
    std::vector<double> fb;
    for (int k = 0; k < 6; ++k) {
        ref.push_back(first_edge + k * ref_period);
        fb.push_back(ref.back() + error);
    }
    std::vector<double> time = grid(45e-9, 2e-12);
    std::vector<double> vctrl;
    for (double t : time)
        vctrl.push_back(0.6 + step * std::clamp((t - 1.5e-9) / 18.5e-9, 0.0, 1.0));
    write_wave(path, {"time", "ref", "fb", "v(vctrl)"},
               {time, pulses(time, ref, ref_period / 2, 40e-12, 1.2), pulses(time, fb, ref_period / 2, 40e-12, 1.2), vctrl});
    return path;
}

std::vector<std::string> sign_args(const std::string& path, const std::string& kvco_sign)
{
    return {"sign", path, "--ref", "ref", "--fb", "fb", "--vctrl", "v(vctrl)", "--level", "0.6", "--kvco-sign", kvco_sign};
}

void test_sign(const std::string& directory)
{
    std::string early_rise = sign_file(directory + "/sign_early_rise.txt", -50e-12, 50e-3);
    std::string early_fall = sign_file(directory + "/sign_early_fall.txt", -50e-12, -50e-3);
    std::string late_fall = sign_file(directory + "/sign_late_fall.txt", 50e-12, -50e-3);
    std::string late_rise = sign_file(directory + "/sign_late_rise.txt", 50e-12, 50e-3);
    std::string early_tiny = sign_file(directory + "/sign_early_tiny.txt", -50e-12, 0.05e-3);

    Result result = measure(sign_args(early_rise, "-1"));
    check_figure("sign early fb, vctrl rises", result, "correction_sign", 1, 0);
    check_figure("sign early fb, vctrl rises", result, "vctrl_step_mv", 50, 1e-3);

    result = measure(sign_args(early_fall, "-1"));
    check_figure("sign early fb, vctrl falls", result, "correction_sign", -1, 0);
    check_figure("sign early fb, vctrl falls", result, "vctrl_step_mv", -50, 1e-3);

    check_figure("sign late fb, vctrl falls", measure(sign_args(late_fall, "-1")), "correction_sign", 1, 0);
    check_figure("sign late fb, vctrl rises", measure(sign_args(late_rise, "-1")), "correction_sign", -1, 0);
    check_figure("sign positive gain flips", measure(sign_args(early_rise, "1")), "correction_sign", -1, 0);
    check_figure("sign step below 0.1 mV", measure(sign_args(early_tiny, "-1")), "correction_sign", -1, 0);

    std::vector<std::string> skip_all = sign_args(early_rise, "-1");
    skip_all.insert(skip_all.end(), {"--skip", "5"});
    check_failure("sign no period after first edge", measure(skip_all), "no full reference period");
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
                            Case{"no_header.txt", "not time"}}) {
        if (!present(bad.file))
            continue;
        check_failure(std::string("bad input ") + bad.file, phase(cases + "/" + bad.file, "fb"), bad.reason);
    }

    // garbled input in every subcommand
    if (present("garbled.txt")) {
        std::string path = cases + "/garbled.txt";
        const std::vector<std::vector<std::string>> commands = {
            {"count", path, "--clock", "ref", "--fb", "fb", "--level", "0.6", "--sums", "1", "--start", "0"},
            {"power", path, "--current", "fb", "--vdd", "1.2", "--from", "0", "--to", "1e-8"},
            {"sign", path, "--ref", "ref", "--fb", "fb", "--vctrl", "fb", "--level", "0.6", "--kvco-sign", "-1"},
            {"freq", path, "--clock", "ref", "--level", "0.6", "--from", "0", "--to", "1e-8"}};
        for (const std::vector<std::string>& command : commands)
            check_failure("garbled input in " + command[0], measure(command), "cannot read a number");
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
    test_sign(directory);
    test_freq(directory);
    test_failures(cases);

    fs::remove_all(directory);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed > 0 ? 1 : 0;
}
