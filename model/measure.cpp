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

struct UsageError : MeasureError {
    using MeasureError::MeasureError;
};

const char* usage =
    "usage:\n"
    "  dpc_measure phase FILE --ref COL --fb COL --level V [--skip N] [--last N] [--trajectory OUT]\n"
    "  dpc_measure count FILE --clock COL --fb COL --level V --sums LIST --start K [--ratios]\n"
    "  dpc_measure power FILE --current COL --vdd V --from T0 --to T1\n"
    "  dpc_measure sign FILE --ref COL --fb COL --vctrl COL --level V --kvco-sign S [--skip N]\n"
    "  dpc_measure freq FILE --clock COL --level V --from T0 --to T1\n"
    "edges are numbered from 0 in time order, times are in seconds\n"
    "and numbers may carry a SPICE scale suffix (1n, 2.5u)\n";

std::string location(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line) + ": ";
}

// whole-token strtod, so that "1.2e-9x" or "0.6.0" is refused instead of truncated
bool parse_number(const char* text, const char** end, double* value)
{
    errno = 0;
    char* stop = nullptr;
    *value = std::strtod(text, &stop);
    if (stop == text || errno == ERANGE || !std::isfinite(*value))
        return false;
    if (*stop != '\0' && *stop != ' ' && *stop != '\t' && *stop != '\r')
        return false;
    *end = stop;
    return true;
}

const char* skip_blanks(const char* text)
{
    while (*text == ' ' || *text == '\t' || *text == '\r')
        ++text;
    return text;
}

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

std::vector<long> list_option(const std::string& name, const std::string& text)
{
    std::vector<long> values;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        values.push_back(integer_option(name, item));
    if (values.empty() || text.back() == ',')
        throw UsageError("option " + name + ": '" + text + "' is not a list of integers");
    return values;
}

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

void measure_phase(const std::vector<std::string>& args, std::ostringstream& figures)
{
    Options options = parse_options(args, 2, {"--ref", "--fb", "--level", "--skip", "--last", "--trajectory"}, {});
    double level = number_option("--level", options.get("--level"));
    std::size_t skip = options.has("--skip") ? count_option("--skip", options.get("--skip")) : 0;

    Waveform wave = read_waveform(args[1]);
    const std::vector<double>& time = column(wave, "time");
    std::vector<double> ref = rising_crossings(time, column(wave, options.get("--ref")), level);
    std::vector<double> fb = rising_crossings(time, column(wave, options.get("--fb")), level);
    std::vector<PairedEdge> paired = pair_edges(ref, fb, skip, time.front(), time.back());

    std::size_t last = paired.size();
    if (options.has("--last")) {
        last = count_option("--last", options.get("--last"));
        if (last == 0)
            throw UsageError("--last must be at least 1");
        if (last > paired.size())
            throw MeasureError("--last " + std::to_string(last) + " asks for more than the " +
                               std::to_string(paired.size()) + " paired edges");
    }

    double worst = 0.0;
    double sum = 0.0;
    for (std::size_t k = paired.size() - last; k < paired.size(); ++k) {
        worst = std::max(worst, std::fabs(paired[k].error));
        sum += paired[k].error;
    }
    double mean = sum / static_cast<double>(last);

    if (options.has("--trajectory")) {
        const std::string& path = options.get("--trajectory");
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

    figure(figures, "phase_error_ps", worst * 1e12);
    figure(figures, "phase_mean_ps", mean * 1e12);
}

void measure_count(const std::vector<std::string>& args, std::ostringstream& figures, std::ostream& err)
{
    Options options = parse_options(args, 2, {"--clock", "--fb", "--level", "--sums", "--start"}, {"--ratios"});
    double level = number_option("--level", options.get("--level"));
    std::size_t start = count_option("--start", options.get("--start"));
    bool ratios = options.has("--ratios");
    std::vector<long> expected;
    if (!ratios || options.has("--sums"))
        expected = list_option("--sums", options.get("--sums"));

    Waveform wave = read_waveform(args[1]);
    const std::vector<double>& time = column(wave, "time");
    std::vector<double> clock = rising_crossings(time, column(wave, options.get("--clock")), level);
    std::vector<double> fb = rising_crossings(time, column(wave, options.get("--fb")), level);

    // without --sums the debug listing runs to the last fb edge
    std::size_t intervals = expected.size();
    if (intervals == 0)
        intervals = fb.size() > start + 1 ? fb.size() - start - 1 : 1;
    std::vector<long> counts = interval_counts(clock, fb, start, intervals);

    if (ratios) {
        for (std::size_t j = 0; j < counts.size(); ++j) {
            err << "interval " << start + j << ": " << counts[j];
            if (!expected.empty())
                err << " (expected " << expected[j] << ")";
            err << "\n";
        }
        return;
    }

    long counted = std::accumulate(counts.begin(), counts.end(), 0L);
    long sum = std::accumulate(expected.begin(), expected.end(), 0L);
    figure(figures, "count_error", std::labs(counted - sum));
    figure(figures, "count_cycles", counted);
}

void measure_power(const std::vector<std::string>& args, std::ostringstream& figures)
{
    Options options = parse_options(args, 2, {"--current", "--vdd", "--from", "--to"}, {});
    double vdd = number_option("--vdd", options.get("--vdd"));
    double from = number_option("--from", options.get("--from"));
    double to = number_option("--to", options.get("--to"));

    Waveform wave = read_waveform(args[1]);
    const std::vector<double>& time = column(wave, "time");
    const std::vector<double>& current = column(wave, options.get("--current"));
    check_window(time, from, to);

    // the source current is negative while the supply delivers power
    double power = -vdd * mean_over(time, current, from, to);
    figure(figures, "power_mw", power * 1e3);
}

void measure_sign(const std::vector<std::string>& args, std::ostringstream& figures)
{
    Options options = parse_options(args, 2, {"--ref", "--fb", "--vctrl", "--level", "--kvco-sign", "--skip"}, {});
    double level = number_option("--level", options.get("--level"));
    long kvco_sign = integer_option("--kvco-sign", options.get("--kvco-sign"));
    if (kvco_sign != 1 && kvco_sign != -1)
        throw UsageError("--kvco-sign must be 1 or -1");
    std::size_t skip = options.has("--skip") ? count_option("--skip", options.get("--skip")) : 0;

    Waveform wave = read_waveform(args[1]);
    const std::vector<double>& time = column(wave, "time");
    const std::vector<double>& vctrl = column(wave, options.get("--vctrl"));
    std::vector<double> ref = rising_crossings(time, column(wave, options.get("--ref")), level);
    std::vector<double> fb = rising_crossings(time, column(wave, options.get("--fb")), level);
    std::vector<PairedEdge> paired = pair_edges(ref, fb, skip, time.front(), time.back());

    const PairedEdge& first = paired.front();
    if (ref.size() < 2 || ref[ref.size() - 2] < first.t_ref)
        throw MeasureError("no full reference period after the first paired edge at " +
                           format_number(first.t_ref) + " s");
    double period_start = ref[ref.size() - 2];
    double period_end = ref.back();

    double step = mean_over(time, vctrl, period_start, period_end) - interpolate(time, vctrl, first.t_ref);
    int error_sign = (first.error > 0) - (first.error < 0);
    int step_sign = (step > 0) - (step < 0);
    bool corrects = step_sign == error_sign * kvco_sign && std::fabs(step) > 0.1e-3;

    figures << "correction_sign = " << (corrects ? "+1" : "-1") << "\n";
    figure(figures, "vctrl_step_mv", step * 1e3);
}

void measure_freq(const std::vector<std::string>& args, std::ostringstream& figures)
{
    Options options = parse_options(args, 2, {"--clock", "--level", "--from", "--to"}, {});
    double level = number_option("--level", options.get("--level"));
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

}

// waveform file

Waveform read_waveform(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);

    Waveform wave;
    wave.path = path;
    std::string line;
    std::size_t number = 0;

    while (wave.names.empty() && std::getline(file, line)) {
        ++number;
        std::istringstream header(line);
        std::string name;
        while (header >> name)
            wave.names.push_back(name);
    }
    if (wave.names.empty())
        throw MeasureError(path + ": empty file");
    if (wave.names.front() != "time")
        throw MeasureError(location(path, number) + "first vector is '" + wave.names.front() +
                           "', not time (set wr_singlescale and wr_vecnames)");

    std::size_t width = wave.names.size();
    wave.columns.assign(width, {});
    while (std::getline(file, line)) {
        ++number;
        const char* cursor = skip_blanks(line.c_str());
        if (*cursor == '\0')
            continue;

        std::size_t index = 0;
        while (*cursor != '\0') {
            double value = 0.0;
            const char* end = nullptr;
            if (index >= width)
                throw MeasureError(location(path, number) + "more than " + std::to_string(width) + " values");
            if (!parse_number(cursor, &end, &value))
                throw MeasureError(location(path, number) + "cannot read a number in column " +
                                   wave.names[index]);
            wave.columns[index++].push_back(value);
            cursor = skip_blanks(end);
        }
        if (index != width)
            throw MeasureError(location(path, number) + std::to_string(index) + " values, expected " +
                               std::to_string(width));

        const std::vector<double>& time = wave.columns.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw MeasureError(location(path, number) + "time goes back from " +
                               format_number(time[time.size() - 2]) + " to " + format_number(time.back()));
    }
    if (wave.columns.front().size() < 2)
        throw MeasureError(path + ": fewer than 2 rows of data");
    return wave;
}

const std::vector<double>& column(const Waveform& wave, const std::string& name)
{
    auto found = std::find(wave.names.begin(), wave.names.end(), name);
    if (found == wave.names.end())
        throw MeasureError(wave.path + ": no vector '" + name + "'");
    if (std::find(found + 1, wave.names.end(), name) != wave.names.end())
        throw MeasureError(wave.path + ": vector '" + name + "' appears more than once");
    return wave.columns[static_cast<std::size_t>(found - wave.names.begin())];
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

std::vector<long> interval_counts(const std::vector<double>& clock, const std::vector<double>& fb,
                                  std::size_t start, std::size_t intervals)
{
    if (fb.size() < start + intervals + 1)
        throw MeasureError("only " + std::to_string(fb.size()) + " fb rising edges, need " +
                           std::to_string(start + intervals + 1));

    // clock edges in (fb[j], fb[j + 1]]
    auto at_or_before = [&clock](double t) {
        return static_cast<long>(std::upper_bound(clock.begin(), clock.end(), t) - clock.begin());
    };
    std::vector<long> counts;
    for (std::size_t j = start; j < start + intervals; ++j)
        counts.push_back(at_or_before(fb[j + 1]) - at_or_before(fb[j]));
    return counts;
}

// command line

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    std::ostringstream figures;
    try {
        if (args.size() < 2)
            throw UsageError("missing subcommand or file");
        const std::string& command = args[0];
        if (command == "phase")
            measure_phase(args, figures);
        else if (command == "count")
            measure_count(args, figures, err);
        else if (command == "power")
            measure_power(args, figures);
        else if (command == "sign")
            measure_sign(args, figures);
        else if (command == "freq")
            measure_freq(args, figures);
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
