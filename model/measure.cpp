#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <numeric>
#include <ostream>
#include <set>
#include <sstream>

namespace dpc {

namespace {

using table_text::location;
using table_text::parse_number;
using table_text::skip_blanks;

struct UsageError : MeasureError {
    using MeasureError::MeasureError;
};

const char* usage =
    "usage:\n"
    "  dpc_measure phase FILE --ref COL --fb COL --level V [--skip N] [--from T] [--last N [--within PS]]\n"
    "                   [--trajectory OUT]\n"
    "  dpc_measure count FILE --clock COL --ref COL --fb COL --level V --log FILE --from T [--cycles N]\n"
    "  dpc_measure step FILE --ref COL --fb COL --level V --from T --model FILE --step-ps S\n"
    "                  [--cycles N] [--trajectory OUT] [--dtc-in COL --log FILE --mmd-hz F]\n"
    "  dpc_measure power FILE --current COL --vdd V --from T0 --to T1 [--logic-mw P]\n"
    "  dpc_measure freq FILE --clock COL --level V --from T0 --to T1\n"
    "  dpc_measure osc-model NAME --point VCTRL:HZ --point VCTRL:HZ [...] [--divide K]\n"
    "  dpc_measure retune --measured-hz F --target-hz F (--kvco HZ_PER_V | --before-hz F --before-vctrl V) --vctrl V\n"
    "                     [--limit-ppm E]\n"
    "  dpc_measure schedule --first-ref T [--step-edge T] --offset-ps O --step-ps S --cycles N\n"
    "                      [--period T] [--drift-ppm E --since T]\n"
    "  dpc_measure rusage LOG --seconds RUN_SECONDS --deck NAME\n"
    "--supply V sets the crossing level to V/2 in place of --level\n"
    "edges are numbered from 0 in time order, times are in seconds\n"
    "and numbers may carry a SPICE scale suffix (1n, 2.5u)\n";

// options take the usual SPICE scale suffixes (1n, 2.5u, 1meg)
double number_option(const std::string& name, const std::string& text)
{
    static const std::map<std::string, double> scales = {
        {"", 1.0}, {"t", 1e12}, {"g", 1e9}, {"meg", 1e6}, {"k", 1e3},
        {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};

    errno = 0;
    char* stop = nullptr;
    double value = std::strtod(text.c_str(), &stop);
    std::string suffix(stop);
    std::transform(suffix.begin(), suffix.end(), suffix.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    auto scale = scales.find(suffix);
    if (stop == text.c_str() || errno == ERANGE || !std::isfinite(value) || scale == scales.end())
        throw UsageError("option " + name + ": '" + text + "' is not a number");
    return value * scale->second;
}

long integer_option(const std::string& name, const std::string& text)
{
    errno = 0;
    char* stop = nullptr;
    long value = std::strtol(text.c_str(), &stop, 10);
    if (text.empty() || *stop != '\0' || errno == ERANGE)
        throw UsageError("option " + name + ": '" + text + "' is not an integer");
    return value;
}

std::size_t count_option(const std::string& name, const std::string& text)
{
    long value = integer_option(name, text);
    if (value < 0)
        throw UsageError("option " + name + " must not be negative");
    return static_cast<std::size_t>(value);
}

struct Options;
double crossing_level(const Options& options);

struct Options {
    std::map<std::string, std::string> values;
    std::set<std::string> flags;

    bool has(const std::string& name) const { return values.count(name) || flags.count(name); }

    const std::string& get(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            throw UsageError("missing option " + name);
        return found->second;
    }
};

Options parse_options(const std::vector<std::string>& args, std::size_t first,
                      const std::set<std::string>& valued, const std::set<std::string>& flagged)
{
    Options options;
    for (std::size_t i = first; i < args.size(); ++i) {
        const std::string& name = args[i];
        if (flagged.count(name)) {
            options.flags.insert(name);
        } else if (valued.count(name)) {
            if (i + 1 >= args.size())
                throw UsageError("option " + name + " needs a value");
            if (options.values.count(name))
                throw UsageError("option " + name + " given twice");
            options.values[name] = args[++i];
        } else {
            throw UsageError("unknown argument '" + name + "'");
        }
    }
    return options;
}

// crossings at --level, or at half of --supply
double crossing_level(const Options& options)
{
    if (options.has("--level") == options.has("--supply"))
        throw UsageError("give exactly one of --level and --supply");
    if (options.has("--level"))
        return number_option("--level", options.get("--level"));
    return number_option("--supply", options.get("--supply")) / 2;
}

std::string format_number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void figure(std::ostringstream& figures, const char* name, double value)
{
    figures << name << " = " << format_number(value) << "\n";
}

void figure(std::ostringstream& figures, const char* name, long value)
{
    figures << name << " = " << value << "\n";
}

void check_window(const std::vector<double>& time, double from, double to)
{
    if (!(from < to))
        throw UsageError("window --from " + format_number(from) + " --to " + format_number(to) +
                           " is empty");
    if (from < time.front() || to > time.back())
        throw MeasureError("window " + format_number(from) + " to " + format_number(to) +
                           " s is outside the record " + format_number(time.front()) + " to " +
                           format_number(time.back()) + " s");
}

// subcommands

void write_trajectory(const std::string& path, const std::vector<PairedEdge>& paired)
{
    std::ofstream trajectory(path);
    trajectory << "k,t_ref_s,error_ps\n";
    for (const PairedEdge& edge : paired) {
        char row[96];
        std::snprintf(row, sizeof row, "%zu,%.12e,%.6f\n", edge.index, edge.t_ref, edge.error * 1e12);
        trajectory << row;
    }
    trajectory.close();
    if (!trajectory)
        throw MeasureError("cannot write trajectory " + path);
}

void measure_phase(const std::vector<std::string>& args, std::ostringstream& figures)
{
    Options options = parse_options(args, 2, {"--ref", "--fb", "--level", "--supply", "--skip", "--from", "--last", "--within",
                                              "--trajectory"}, {});
    double level = crossing_level(options);
    std::size_t skip = options.has("--skip") ? count_option("--skip", options.get("--skip")) : 0;

    Waveform wave = read_waveform(args[1]);
    const std::vector<double>& time = column(wave, "time");
    std::vector<double> ref = rising_crossings(time, column(wave, options.get("--ref")), level);
    std::vector<double> fb = rising_crossings(time, column(wave, options.get("--fb")), level);
    std::vector<PairedEdge> paired = pair_edges(ref, fb, skip, time.front(), time.back());
    if (options.has("--from")) {
        double from = number_option("--from", options.get("--from"));
        paired.erase(paired.begin(), std::find_if(paired.begin(), paired.end(),
                                                  [from](const PairedEdge& edge) { return edge.t_ref >= from; }));
        if (paired.empty())
            throw MeasureError("no paired edge after " + format_number(from) + " s");
    }

    std::size_t last = paired.size();
    if (options.has("--last")) {
        last = count_option("--last", options.get("--last"));
        if (last == 0)
            throw UsageError("--last must be at least 1");
        if (last > paired.size())
            throw MeasureError("--last " + std::to_string(last) + " asks for more than the " +
                               std::to_string(paired.size()) + " paired edges");
    }
    if (options.has("--within") && !options.has("--last"))
        throw UsageError("--within needs --last");

    double worst = 0.0;
    double sum = 0.0;
    for (std::size_t k = paired.size() - last; k < paired.size(); ++k) {
        worst = std::max(worst, std::fabs(paired[k].error));
        sum += paired[k].error;
    }
    double mean = sum / static_cast<double>(last);

    if (options.has("--trajectory"))
        write_trajectory(options.get("--trajectory"), paired);

    figure(figures, "phase_error_ps", worst * 1e12);
    figure(figures, "phase_mean_ps", mean * 1e12);
    figure(figures, "phase_first_ps", paired.front().error * 1e12);
    figure(figures, "phase_first_ref_s", paired.front().t_ref);
    figure(figures, "phase_edges", static_cast<long>(paired.size()));
    if (options.has("--within")) {
        double within = number_option("--within", options.get("--within"));
        if (!(within > 0))
            throw UsageError("--within must be positive");
        figure(figures, "settled", static_cast<long>(worst * 1e12 <= within));
    }
}

void measure_count(const std::vector<std::string>& args, std::ostringstream& figures)
{
    Options options = parse_options(args, 2, {"--clock", "--ref", "--fb", "--level", "--supply", "--log", "--from", "--cycles"}, {});
    double level = crossing_level(options);
    double from = number_option("--from", options.get("--from"));
    std::size_t cycles = options.has("--cycles") ? count_option("--cycles", options.get("--cycles")) : 10;
    if (cycles == 0)
        throw UsageError("--cycles must be at least 1");
    std::vector<RatioEntry> log = read_ratio_log(options.get("--log"));

    Waveform wave = read_waveform(args[1]);
    const std::vector<double>& time = column(wave, "time");
    std::vector<double> clock = rising_crossings(time, column(wave, options.get("--clock")), level);
    std::vector<double> ref = rising_crossings(time, column(wave, options.get("--ref")), level);
    std::vector<double> fb = rising_crossings(time, column(wave, options.get("--fb")), level);

    CountResult result = count_cycles(clock, ref, fb, log, from, cycles);
    figure(figures, "count_error", std::max(result.ref_error, result.fb_error));
    figure(figures, "count_ref_error", result.ref_error);
    figure(figures, "count_fb_error", result.fb_error);
    figure(figures, "count_ref_cycles", result.ref_cycles);
    figure(figures, "count_ref_expected", result.ref_expected);
    figure(figures, "count_commanded_sum", result.commanded_sum);
    figure(figures, "count_drift_cycles", result.drift_cycles);
    figure(figures, "count_fb_intervals", static_cast<long>(result.fb_intervals));
}

void measure_power(const std::vector<std::string>& args, std::ostringstream& figures)
{
    Options options = parse_options(args, 2, {"--current", "--vdd", "--from", "--to", "--logic-mw"}, {});
    double vdd = number_option("--vdd", options.get("--vdd"));
    double from = number_option("--from", options.get("--from"));
    double to = number_option("--to", options.get("--to"));
    double logic_mw = options.has("--logic-mw") ? number_option("--logic-mw", options.get("--logic-mw")) : 0;
    if (logic_mw < 0)
        throw UsageError("--logic-mw must not be negative");

    Waveform wave = read_waveform(args[1]);
    const std::vector<double>& time = column(wave, "time");
    const std::vector<double>& current = column(wave, options.get("--current"));
    check_window(time, from, to);

    // the source current is negative while the supply delivers power
    double analog_mw = -vdd * mean_over(time, current, from, to) * 1e3;
    if (options.has("--logic-mw")) {
        figure(figures, "power_analog_mw", analog_mw);
        figure(figures, "power_logic_mw", logic_mw);
    }
    figure(figures, "power_mw", analog_mw + logic_mw);
}

void measure_step(const std::vector<std::string>& args, std::ostringstream& figures)
{
    Options options = parse_options(args, 2, {"--ref", "--fb", "--level", "--supply", "--from", "--model", "--step-ps",
                                              "--cycles", "--trajectory", "--dtc-in", "--log", "--mmd-hz"}, {});
    bool residue_removed = options.has("--dtc-in");
    if (residue_removed != options.has("--log") || residue_removed != options.has("--mmd-hz"))
        throw UsageError("give --dtc-in, --log and --mmd-hz together");
    double level = crossing_level(options);
    double from = number_option("--from", options.get("--from"));
    double step = number_option("--step-ps", options.get("--step-ps"));
    std::size_t cycles = options.has("--cycles") ? count_option("--cycles", options.get("--cycles")) : 10;
    std::vector<double> model = read_trajectory(options.get("--model"));

    Waveform wave = read_waveform(args[1]);
    const std::vector<double>& time = column(wave, "time");
    std::vector<double> ref = rising_crossings(time, column(wave, options.get("--ref")), level);
    std::vector<double> fb = rising_crossings(time, column(wave, options.get("--fb")), level);
    std::vector<PairedEdge> paired = pair_edges(ref, fb, 0, time.front(), time.back());

    // every reference edge from the step on must have its feedback edge
    std::vector<PairedEdge> after;
    for (const PairedEdge& edge : paired) {
        if (edge.t_ref < from)
            continue;
        if (!after.empty() && edge.index != after.back().index + 1)
            throw MeasureError("reference edge " + std::to_string(after.back().index + 1) + " has no feedback edge");
        after.push_back(edge);
    }
    if (after.empty())
        throw MeasureError("no paired edge after " + format_number(from) + " s");
    if (options.has("--trajectory"))
        write_trajectory(options.get("--trajectory"), after);

    std::vector<double> measured;
    for (const PairedEdge& edge : after)
        measured.push_back(edge.error * 1e12);

    // the DTC's miss on each code's residue is the same with or without the step, so it is
    // taken out relative to the first edge, from which the model starts
    double residue_span = 0.0;
    if (residue_removed) {
        double mmd_hz = number_option("--mmd-hz", options.get("--mmd-hz"));
        if (!(mmd_hz > 0))
            throw UsageError("--mmd-hz must be positive");
        std::vector<double> dtc_in = rising_crossings(time, column(wave, options.get("--dtc-in")), level);
        std::vector<double> miss = dtc_residue_error(dtc_in, after, read_ratio_log(options.get("--log")), 1 / mmd_hz);
        for (std::size_t k = 0; k < measured.size(); ++k) {
            measured[k] -= (miss[k] - miss.front()) * 1e12;
            residue_span = std::max(residue_span, std::fabs(miss[k] - miss.front()) * 1e12);
        }
    }
    StepResult result = judge_step(measured, model, step, cycles);

    figures << "correction_sign = " << (result.sign > 0 ? "+1" : "-1") << "\n";
    figure(figures, "model_error_pct", result.model_error_pct);
    figure(figures, "phase_step_ps", result.step_ps);
    figure(figures, "phase_after_ps", result.after_ps);
    figure(figures, "model_after_ps", result.predicted_after_ps);
    figure(figures, "correction_ps", result.correction_ps);
    figure(figures, "model_correction_ps", result.predicted_correction_ps);
    figure(figures, "correction_ratio", result.correction_ratio);
    figure(figures, "model_edges", static_cast<long>(result.edges));
    if (residue_removed)
        figure(figures, "dtc_residue_span_ps", residue_span);
}

void measure_freq(const std::vector<std::string>& args, std::ostringstream& figures)
{
    Options options = parse_options(args, 2, {"--clock", "--level", "--supply", "--from", "--to"}, {});
    double level = crossing_level(options);
    double from = number_option("--from", options.get("--from"));
    double to = number_option("--to", options.get("--to"));

    Waveform wave = read_waveform(args[1]);
    const std::vector<double>& time = column(wave, "time");
    check_window(time, from, to);
    std::vector<double> edges = rising_crossings(time, column(wave, options.get("--clock")), level);

    auto first = std::lower_bound(edges.begin(), edges.end(), from);
    auto last = std::upper_bound(edges.begin(), edges.end(), to);
    long cycles = static_cast<long>(last - first) - 1;
    if (cycles < 1)
        throw MeasureError("fewer than 2 rising edges between " + format_number(from) + " and " +
                           format_number(to) + " s");

    double span = *(last - 1) - *first;
    figure(figures, "freq_hz", static_cast<double>(cycles) / span);
}

// d_osc model of the behavioural oscillator from "vctrl:hz" points, frequencies divided by --divide
void measure_osc_model(const std::vector<std::string>& args, std::ostringstream& figures)
{
    if (args.size() < 2 || args[1].rfind("--", 0) == 0)
        throw UsageError("osc-model needs a model name");
    std::vector<std::pair<double, double>> points;
    double divide = 1.0;
    for (std::size_t i = 2; i < args.size(); i += 2) {
        if (i + 1 >= args.size())
            throw UsageError("option " + args[i] + " needs a value");
        if (args[i] == "--divide") {
            divide = number_option("--divide", args[i + 1]);
        } else if (args[i] == "--point") {
            const std::string& text = args[i + 1];
            std::size_t colon = text.find(':');
            if (colon == std::string::npos)
                throw UsageError("option --point: '" + text + "' is not VCTRL:HZ");
            points.push_back({number_option("--point", text.substr(0, colon)), number_option("--point", text.substr(colon + 1))});
        } else {
            throw UsageError("unknown argument '" + args[i] + "'");
        }
    }
    if (points.size() < 2)
        throw UsageError("osc-model needs at least two points");
    if (!(divide > 0))
        throw UsageError("--divide must be positive");
    std::sort(points.begin(), points.end());
    for (std::size_t i = 0; i < points.size(); ++i) {
        if (!(points[i].second > 0))
            throw MeasureError("frequency " + format_number(points[i].second) + " Hz is not positive");
        if (i > 0 && points[i].first == points[i - 1].first)
            throw MeasureError("vctrl " + format_number(points[i].first) + " V is given twice");
    }

    figures << ".model " << args[1] << " d_osc cntl_array=[";
    for (const auto& point : points)
        figures << " " << format_number(point.first);
    figures << " ] freq_array=[";
    for (const auto& point : points)
        figures << " " << format_number(point.second / divide);
    figures << " ] duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13\n";
}

// vctrl correction, applied only beyond --limit-ppm. The gain is either given, or the secant
// through an earlier run of the same deck at --before-vctrl
void measure_retune(const std::vector<std::string>& args, std::ostringstream& figures)
{
    Options options = parse_options(args, 1, {"--measured-hz", "--target-hz", "--kvco", "--vctrl", "--limit-ppm",
                                              "--before-hz", "--before-vctrl"}, {});
    double measured = number_option("--measured-hz", options.get("--measured-hz"));
    double target = number_option("--target-hz", options.get("--target-hz"));
    double vctrl = number_option("--vctrl", options.get("--vctrl"));
    double limit = options.has("--limit-ppm") ? number_option("--limit-ppm", options.get("--limit-ppm")) : 0.0;
    if (target <= 0 || measured <= 0)
        throw UsageError("frequencies must be positive");
    if (limit < 0)
        throw UsageError("--limit-ppm must not be negative");
    if (options.has("--before-hz") != options.has("--before-vctrl"))
        throw UsageError("--before-hz and --before-vctrl go together");
    if (options.has("--kvco") == options.has("--before-hz"))
        throw UsageError("give either --kvco or --before-hz with --before-vctrl");

    double kvco;
    if (options.has("--kvco")) {
        kvco = number_option("--kvco", options.get("--kvco"));
    } else {
        double before = number_option("--before-hz", options.get("--before-hz"));
        double before_vctrl = number_option("--before-vctrl", options.get("--before-vctrl"));
        if (before <= 0)
            throw UsageError("frequencies must be positive");
        if (before_vctrl == vctrl)
            throw UsageError("--before-vctrl equals --vctrl, so the two runs give no gain");
        if (measured == before)
            throw UsageError("--before-hz equals --measured-hz, so the two runs give no gain");
        kvco = (measured - before) / (vctrl - before_vctrl);
        figure(figures, "kvco_hz_per_v", kvco);
    }
    if (kvco == 0)
        throw UsageError("--kvco must not be 0");

    double error_ppm = (measured - target) / target * 1e6;
    bool retuned = std::fabs(error_ppm) > limit;
    figure(figures, "vctrl_v", retuned ? vctrl - (measured - target) / kvco : vctrl);
    figure(figures, "freq_error_ppm", error_ppm);
    figure(figures, "drift_ppm", retuned ? error_ppm : 0.0);
    figure(figures, "retuned", static_cast<long>(retuned));
}

// times of a loop run. The reference is moved so that the feedback edge paired with the
// reference edge at --step-edge meets it --step-ps late, and the pump leaves tri-state half a
// period after that edge.
void measure_schedule(const std::vector<std::string>& args, std::ostringstream& figures)
{
    Options options = parse_options(args, 1, {"--first-ref", "--step-edge", "--offset-ps", "--step-ps", "--cycles",
                                              "--period", "--drift-ppm", "--since"}, {});
    double first_ref = number_option("--first-ref", options.get("--first-ref"));
    double step_edge = options.has("--step-edge") ? number_option("--step-edge", options.get("--step-edge")) : first_ref;
    double offset = number_option("--offset-ps", options.get("--offset-ps")) * 1e-12;
    double step = number_option("--step-ps", options.get("--step-ps")) * 1e-12;
    std::size_t cycles = count_option("--cycles", options.get("--cycles"));
    double period = options.has("--period") ? number_option("--period", options.get("--period")) : 8e-9;
    if (options.has("--drift-ppm") != options.has("--since"))
        throw UsageError("--drift-ppm and --since go together");
    if (cycles == 0 || period <= 0)
        throw UsageError("--cycles and --period must be positive");
    if (step_edge < first_ref)
        throw UsageError("--step-edge lies before --first-ref");

    // a retuned oscillator moves the feedback edge by the drift since the divider started
    double shift = offset - step;
    if (options.has("--drift-ppm")) {
        double since = number_option("--since", options.get("--since"));
        double drift = number_option("--drift-ppm", options.get("--drift-ppm")) * 1e-6;
        shift += (step_edge + offset - since) * drift;
    }
    double start = first_ref + shift;
    double edge = step_edge + shift;
    if (start <= 0)
        throw MeasureError("the reference would start at " + format_number(start) + " s");
    double stop = edge + static_cast<double>(cycles) * period + period / 8;

    figure(figures, "ref_start_ns", start * 1e9);
    figure(figures, "release_ns", (edge + period / 2) * 1e9);
    figure(figures, "stop_ns", stop * 1e9);
    figure(figures, "power_from_ns", (stop - period / 8 - 10 * period) * 1e9);
    figure(figures, "power_to_ns", (stop - period / 8) * 1e9);
}

// ngspice rusage report
// user plus system seconds of one deck from run_seconds.txt, whose lines read "deck wall user system"
double deck_cpu_seconds(const std::string& path, const std::string& deck)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);
    double cpu = -1;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string name, wall, user, system, extra;
        if (!(words >> name) || name != deck)
            continue;
        if (!(words >> wall >> user >> system) || words >> extra)
            throw MeasureError(path + ": '" + line + "' is not DECK WALL USER SYSTEM");
        double seconds[3];
        const std::string* texts[3] = {&wall, &user, &system};
        for (int i = 0; i < 3; ++i) {
            char* end = nullptr;
            seconds[i] = std::strtod(texts[i]->c_str(), &end);
            if (end == texts[i]->c_str() || *end != '\0' || !(seconds[i] >= 0))
                throw MeasureError(path + ": '" + line + "' is not DECK WALL USER SYSTEM");
        }
        cpu = seconds[1] + seconds[2];
    }
    if (cpu < 0)
        throw MeasureError(path + ": no line for " + deck);
    return cpu;
}

// time points from ngspice's rusage report, CPU from the bench's own timing of the deck
void measure_rusage(const std::vector<std::string>& args, std::ostringstream& figures)
{
    Options options = parse_options(args, 2, {"--seconds", "--deck"}, {});
    std::ifstream file(args[1]);
    if (!file)
        throw MeasureError("cannot open " + args[1]);

    double points = -1;
    double seconds = -1;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string first, second, third;
        words >> first >> second;
        if (first != "Transient")
            continue;
        double value = 0.0;
        if (second == "timepoints" && words >> third && third == "=" && words >> value)
            points = value;
        else if (second == "analysis" && words >> third && third == "time" && words >> third && third == "=" && words >> value)
            seconds = value;
    }
    if (points <= 0 || seconds <= 0)
        throw MeasureError(args[1] + ": no transient time points or analysis time");
    double cpu = deck_cpu_seconds(options.get("--seconds"), options.get("--deck"));
    if (!(cpu > 0))
        throw MeasureError(options.get("--seconds") + ": no CPU time for " + options.get("--deck"));

    // ngspice's analysis time is wall time, which a loaded machine stretches
    figure(figures, "points", points);
    figure(figures, "cpu_s", cpu);
    figure(figures, "points_per_cpu_s", points / cpu);
    figure(figures, "tran_wall_min", seconds / 60);
}

}

// waveform file

Waveform read_waveform(const std::string& path)
{
    Waveform wave = read_columns<MeasureError>(path);
    wave.kind = "vector";
    if (wave.names.front() != "time")
        throw MeasureError(path + ": first vector is '" + wave.names.front() +
                           "', not time (set wr_singlescale and wr_vecnames)");
    return wave;
}

const std::vector<double>& column(const Waveform& wave, const std::string& name)
{
    return wave.column(name);
}

// crossings and averages

std::vector<double> rising_crossings(const std::vector<double>& time,
                                     const std::vector<double>& value, double level)
{
    std::vector<double> edges;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (value[i - 1] < level && value[i] >= level) {
            double fraction = (level - value[i - 1]) / (value[i] - value[i - 1]);
            edges.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return edges;
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (t <= time.front())
        return value.front();
    if (t >= time.back())
        return value.back();
    std::size_t i = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t) - time.begin());
    double dt = time[i] - time[i - 1];
    double fraction = dt > 0 ? (t - time[i - 1]) / dt : 1.0;
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

double mean_over(const std::vector<double>& time, const std::vector<double>& value,
                 double from, double to)
{
    double area = 0.0;
    double t_previous = from;
    double v_previous = interpolate(time, value, from);
    std::size_t i = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), from) - time.begin());
    for (; i < time.size() && time[i] < to; ++i) {
        area += 0.5 * (v_previous + value[i]) * (time[i] - t_previous);
        t_previous = time[i];
        v_previous = value[i];
    }
    area += 0.5 * (v_previous + interpolate(time, value, to)) * (to - t_previous);
    return area / (to - from);
}

// edge pairing

std::vector<PairedEdge> pair_edges(const std::vector<double>& ref, const std::vector<double>& fb,
                                   std::size_t skip, double record_start, double record_end)
{
    if (ref.size() <= skip)
        throw MeasureError("only " + std::to_string(ref.size()) + " ref rising edges, " +
                           std::to_string(skip) + " to skip");
    if (fb.empty())
        throw MeasureError("no fb rising edges");

    std::vector<PairedEdge> paired;
    for (std::size_t k = skip; k < ref.size(); ++k) {
        double t_ref = ref[k];
        auto later = std::lower_bound(fb.begin(), fb.end(), t_ref);
        double t_fb;
        if (later == fb.end())
            t_fb = fb.back();
        else if (later == fb.begin())
            t_fb = *later;
        else
            t_fb = (*later - t_ref < t_ref - *(later - 1)) ? *later : *(later - 1);

        // an fb edge beyond either end of the record could be nearer than the one found,
        // so such a ref edge is left unpaired rather than matched a period away
        double distance = std::fabs(t_fb - t_ref);
        if (distance >= t_ref - record_start || distance >= record_end - t_ref)
            continue;

        paired.push_back({k, t_ref, t_fb - t_ref});
    }
    if (paired.empty())
        throw MeasureError("no ref edge could be paired with an fb edge");
    return paired;
}

// modulator log and cycle counts

std::vector<RatioEntry> read_ratio_log(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);

    std::vector<RatioEntry> log;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<long> values;
        std::string word;
        while (words >> word) {
            char* stop = nullptr;
            errno = 0;
            long value = std::strtol(word.c_str(), &stop, 10);
            if (*stop != '\0' || errno == ERANGE)
                throw MeasureError(location(path, number) + "'" + word + "' is not an integer");
            values.push_back(value);
        }
        if (values.empty())
            continue;
        if (values.size() != 4)
            throw MeasureError(location(path, number) + "expected time, ratio, DTC code and residue");
        if (values[1] < 28 || values[1] > 31 || values[3] < 0 || values[3] > 65535)
            throw MeasureError(location(path, number) + "ratio or residue out of range");
        RatioEntry entry{static_cast<double>(values[0]) * 1e-12, values[1], values[2],
                         static_cast<double>(values[3]) / 65536.0};
        if (!log.empty() && entry.time <= log.back().time)
            throw MeasureError(location(path, number) + "time does not rise");
        log.push_back(entry);
    }
    if (log.empty())
        throw MeasureError(path + ": no entries");
    return log;
}

namespace {

std::size_t nearest(const std::vector<double>& edges, double t)
{
    auto later = std::lower_bound(edges.begin(), edges.end(), t);
    if (later == edges.end())
        return edges.size() - 1;
    if (later != edges.begin() && t - *(later - 1) < *later - t)
        --later;
    return static_cast<std::size_t>(later - edges.begin());
}

// a log entry follows its fb edge by the logic's input delay; -1 where an edge has none
std::vector<long> log_entry_of_edge(const std::vector<double>& fb, const std::vector<RatioEntry>& log)
{
    const double match = 2e-9;
    std::vector<long> entry(fb.size(), -1);
    if (fb.empty())
        return entry;
    for (std::size_t i = 0; i < log.size(); ++i) {
        std::size_t j = nearest(fb, log[i].time);
        if (std::fabs(fb[j] - log[i].time) < match)
            entry[j] = static_cast<long>(i);
    }
    return entry;
}

long edges_in(const std::vector<double>& edges, double from, double to)
{
    return static_cast<long>(std::upper_bound(edges.begin(), edges.end(), to) -
                             std::upper_bound(edges.begin(), edges.end(), from));
}

// fraction of the output cycle elapsed at time t
double clock_phase(const std::vector<double>& clock, double t)
{
    auto next = std::upper_bound(clock.begin(), clock.end(), t);
    if (next == clock.begin() || next == clock.end())
        throw MeasureError("no output clock edge on both sides of " + format_number(t) + " s");
    return (t - *(next - 1)) / (*next - *(next - 1));
}

}

CountResult count_cycles(const std::vector<double>& clock, const std::vector<double>& ref,
                         const std::vector<double>& fb, const std::vector<RatioEntry>& log,
                         double from, std::size_t cycles)
{
    if (clock.size() < 2 || fb.size() < 2)
        throw MeasureError("fewer than 2 output clock or fb rising edges");

    std::vector<long> entry = log_entry_of_edge(fb, log);

    auto first = std::lower_bound(ref.begin(), ref.end(), from);
    if (first == ref.end() || static_cast<std::size_t>(ref.end() - first) <= cycles)
        throw MeasureError("fewer than " + std::to_string(cycles + 1) + " ref rising edges after " + format_number(from) + " s");
    std::size_t k = static_cast<std::size_t>(first - ref.begin());
    std::size_t j = nearest(fb, ref[k]);
    if (j == 0 || j + cycles >= fb.size())
        throw MeasureError("the fb edges do not span " + std::to_string(cycles) + " cycles from ref edge " + std::to_string(k));
    for (std::size_t i = j - 1; i < j + cycles; ++i)
        if (entry[i] < 0)
            throw MeasureError("fb edge " + std::to_string(i) + " at " + format_number(fb[i]) + " s has no log entry");

    CountResult result{};

    // every fb interval holds exactly its commanded ratio
    result.fb_error = 0;
    for (std::size_t i = j; i + 1 < fb.size() && entry[i] >= 0; ++i) {
        long counted = edges_in(clock, fb[i], fb[i + 1]);
        result.fb_error = std::max(result.fb_error, std::labs(counted - log[static_cast<std::size_t>(entry[i])].ratio));
        ++result.fb_intervals;
    }

    // over the reference window the count may differ from the commanded sum only by what the
    // accumulator residues and the clock phases at the two ends account for
    result.commanded_sum = 0;
    for (std::size_t i = j; i < j + cycles; ++i)
        result.commanded_sum += log[static_cast<std::size_t>(entry[i])].ratio;
    double commanded = static_cast<double>(result.commanded_sum) +
                       log[static_cast<std::size_t>(entry[j + cycles - 1])].residue -
                       log[static_cast<std::size_t>(entry[j - 1])].residue;
    double start = ref[k];
    double end = ref[k + cycles];
    double phase_start = clock_phase(clock, start);
    double phase_end = clock_phase(clock, end);

    result.ref_cycles = edges_in(clock, start, end);
    result.ref_expected = std::lround(commanded + phase_start - phase_end);
    result.drift_cycles = static_cast<double>(result.ref_cycles) + phase_end - phase_start - commanded;
    result.ref_error = std::labs(result.ref_cycles - result.ref_expected);
    return result;
}

// DTC error against the residue it cancels

std::vector<double> dtc_residue_error(const std::vector<double>& dtc_in, const std::vector<PairedEdge>& edges,
                                      const std::vector<RatioEntry>& log, double mmd_period)
{
    // the code that an edge's log entry holds delays the next fb edge
    const double match = 2e-9;
    std::vector<long> entry = log_entry_of_edge(dtc_in, log);
    std::vector<double> errors;
    for (const PairedEdge& edge : edges) {
        double t_out = edge.t_ref + edge.error;
        auto later = std::upper_bound(dtc_in.begin(), dtc_in.end(), t_out);
        if (later == dtc_in.begin() || t_out - *(later - 1) > match)
            throw MeasureError("the DTC output edge at " + format_number(t_out) + " s has no input edge before it");
        std::size_t j = static_cast<std::size_t>(later - dtc_in.begin()) - 1;
        if (j == 0)
            throw MeasureError("the DTC input edge at " + format_number(dtc_in[j]) + " s has no edge before it");
        if (entry[j - 1] < 0)
            throw MeasureError("the DTC input edge at " + format_number(dtc_in[j - 1]) + " s has no log entry");
        errors.push_back(t_out - dtc_in[j] - log[static_cast<std::size_t>(entry[j - 1])].residue * mmd_period);
    }
    return errors;
}

// phase step against the model

// a trajectory is either "k,...,error_ps" rows under a header, or the model's
// "phase_error_ps_K = value" figures
std::vector<double> read_trajectory(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);
    std::vector<std::string> lines;
    for (std::string line; std::getline(file, line);)
        lines.push_back(line);

    auto split = [](const std::string& line) {
        std::vector<std::string> fields;
        std::string field;
        for (char c : line) {
            if (c == ',' || c == ' ' || c == '\t' || c == '\r') {
                if (!field.empty())
                    fields.push_back(field);
                field.clear();
            } else {
                field += c;
            }
        }
        if (!field.empty())
            fields.push_back(field);
        return fields;
    };
    auto number = [&path](const std::string& text, std::size_t line) {
        double value = 0.0;
        const char* end = nullptr;
        if (!parse_number(text.c_str(), &end, &value))
            throw MeasureError(location(path, line) + "cannot read a number");
        return value;
    };

    std::vector<double> errors;
    const std::string prefix = "phase_error_ps_";
    for (std::size_t i = 0; i < lines.size(); ++i) {
        std::vector<std::string> fields = split(lines[i]);
        if (fields.size() != 3 || fields[0].rfind(prefix, 0) != 0 || fields[1] != "=")
            continue;
        std::string index = fields[0].substr(prefix.size());
        if (index != std::to_string(errors.size()))
            throw MeasureError(location(path, i + 1) + "edge " + index + " out of order, expected " +
                               std::to_string(errors.size()));
        errors.push_back(number(fields[2], i + 1));
    }
    if (!errors.empty())
        return errors;

    std::size_t row = 0;
    std::vector<std::string> names;
    for (; row < lines.size() && names.empty(); ++row)
        if (lines[row].rfind('#', 0) != 0)
            names = split(lines[row]);
    auto k_column = std::find(names.begin(), names.end(), "k");
    auto error_column = std::find(names.begin(), names.end(), "error_ps");
    if (k_column == names.end() || error_column == names.end())
        throw MeasureError(path + ": no header with columns k and error_ps, and no phase_error_ps_K figures");
    std::size_t k_index = static_cast<std::size_t>(k_column - names.begin());
    std::size_t error_index = static_cast<std::size_t>(error_column - names.begin());

    for (; row < lines.size(); ++row) {
        if (lines[row].rfind('#', 0) == 0)
            continue;
        std::vector<std::string> fields = split(lines[row]);
        if (fields.empty())
            continue;
        if (fields.size() != names.size())
            throw MeasureError(location(path, row + 1) + std::to_string(fields.size()) + " fields, expected " +
                               std::to_string(names.size()));
        double k = number(fields[k_index], row + 1);
        if (k != static_cast<double>(errors.size()))
            throw MeasureError(location(path, row + 1) + "edge " + fields[k_index] + " out of order, expected " +
                               std::to_string(errors.size()));
        errors.push_back(number(fields[error_index], row + 1));
    }
    if (errors.empty())
        throw MeasureError(path + ": no trajectory rows");
    return errors;
}

StepResult judge_step(const std::vector<double>& measured_ps, const std::vector<double>& model_ps,
                      double nominal_step_ps, std::size_t cycles)
{
    if (cycles == 0)
        throw MeasureError("the step needs at least one cycle");
    if (measured_ps.size() <= cycles || model_ps.size() <= cycles)
        throw MeasureError("the trajectories hold " + std::to_string(measured_ps.size()) + " and " +
                           std::to_string(model_ps.size()) + " edges, need " + std::to_string(cycles + 1));
    if (!(std::fabs(nominal_step_ps) > 0))
        throw MeasureError("the nominal step must not be 0");
    if (measured_ps.front() * nominal_step_ps <= 0 || model_ps.front() * nominal_step_ps <= 0)
        throw MeasureError("the first edge of a trajectory does not carry the step's sign");

    StepResult result{};
    double sign = nominal_step_ps > 0 ? 1.0 : -1.0;
    result.step_ps = measured_ps.front();
    result.after_ps = measured_ps[cycles];
    result.predicted_after_ps = model_ps[cycles];
    result.correction_ps = sign * (measured_ps.front() - measured_ps[cycles]);
    result.predicted_correction_ps = sign * (model_ps.front() - model_ps[cycles]);
    if (!(result.predicted_correction_ps > 0))
        throw MeasureError("the model predicts no correction of the step");
    result.sign = result.correction_ps >= 0.5 * result.predicted_correction_ps ? 1 : -1;
    result.correction_ratio = result.correction_ps / result.predicted_correction_ps;

    result.edges = std::min(measured_ps.size(), model_ps.size());
    double worst = 0.0;
    for (std::size_t i = 0; i < result.edges; ++i)
        worst = std::max(worst, std::fabs(measured_ps[i] - model_ps[i]));
    result.model_error_pct = worst / std::fabs(nominal_step_ps) * 100;
    return result;
}

// command line

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    std::ostringstream figures;
    try {
        if (args.empty())
            throw UsageError("missing subcommand");
        const std::string& command = args[0];
        static const std::set<std::string> with_file = {"phase", "count", "step", "power", "freq", "rusage"};
        if (with_file.count(command) && (args.size() < 2 || args[1].rfind("--", 0) == 0))
            throw UsageError(command + " needs a file");
        if (command == "phase")
            measure_phase(args, figures);
        else if (command == "count")
            measure_count(args, figures);
        else if (command == "power")
            measure_power(args, figures);
        else if (command == "step")
            measure_step(args, figures);
        else if (command == "freq")
            measure_freq(args, figures);
        else if (command == "osc-model")
            measure_osc_model(args, figures);
        else if (command == "retune")
            measure_retune(args, figures);
        else if (command == "schedule")
            measure_schedule(args, figures);
        else if (command == "rusage")
            measure_rusage(args, figures);
        else
            throw UsageError("unknown subcommand '" + command + "'");
    } catch (const UsageError& error) {
        err << "dpc_measure: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        err << "dpc_measure: " << error.what() << "\n";
        return 2;
    }

    // figures are held back until every step has passed, so a failure prints none
    out << figures.str();
    out.flush();
    return out ? 0 : 2;
}

}
