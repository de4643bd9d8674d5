#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "noise.hpp"
#include "table.hpp"

using namespace dpc;

namespace {

constexpr double pi = 3.14159265358979323846;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const char* usage =
    "usage:\n"
    "  dpc_noise isf KICK.dat STILL.dat --kick-fc Q --first S --spacing S --kicks K --points FILE\n"
    "  dpc_noise oscillator POINTS --white LIST --flicker LIST --hold-ohms R --ratio N --f-ref-mhz F --params FILE\n"
    "  dpc_noise common POINTS HIGH LOW --flicker LIST --hold-ohms R --step-ua UA --from S --params FILE\n"
    "                  (HIGH and LOW with UA/2 into each tank node and out of it)\n"
    "  dpc_noise pump SPECTRUM --hold-ohms R --overlap-ps T --period S --params FILE\n"
    "  dpc_noise filter SPECTRUM --params FILE\n"
    "  dpc_noise edges [WAVE] --vdd V --name NAME --hold-ohms R --rate HZ [--path reference|output] [--sides K]\n"
    "                  [--after VECTOR | --before VECTOR]\n"
    "                  [--stage INPUT:NODE:SPECTRUM[:AMPS]]... [--held NODE:SPECTRUM:AMPS:ADMITTANCE]... --params FILE\n"
    "  dpc_noise levels WAVE --vdd V (--after VECTOR | --before VECTOR) --stage INPUT:NODE[:VECTOR...]...\n"
    "  (a vector v(a)-v(b) is a pair, which crosses at zero; a stage without AMPS is a pair held balanced)\n"
    "  dpc_noise supply HIGH LOW --vdd V --step-mv MV --params FILE (HIGH at V + MV/2, LOW at V - MV/2)\n"
    "  dpc_noise pushing HIGH LOW --step-mv MV --from S --params FILE\n";

// positional files first, then "--name value" pairs; --stage may repeat
struct Options {
    std::vector<std::string> files;
    std::multimap<std::string, std::string> values;

    Options(const std::vector<std::string>& args, std::size_t files_wanted, const std::vector<std::string>& known,
            bool files_optional = false)
    {
        std::size_t i = 1;
        for (; i < args.size() && args[i].rfind("--", 0) != 0; ++i)
            files.push_back(args[i]);
        if (files.size() != files_wanted && !(files_optional && files.empty()))
            throw UsageError(args[0] + " takes " + std::to_string(files_wanted) + " files");
        for (; i < args.size(); i += 2) {
            if (std::find(known.begin(), known.end(), args[i]) == known.end())
                throw UsageError("unknown option '" + args[i] + "'");
            if (i + 1 >= args.size())
                throw UsageError("option " + args[i] + " needs a value");
            if (args[i] != "--stage" && args[i] != "--held" && values.count(args[i]))
                throw UsageError("option " + args[i] + " given twice");
            values.emplace(args[i], args[i + 1]);
        }
    }

    const std::string& text(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            throw UsageError("missing option " + name);
        return found->second;
    }

    double number(const std::string& name) const { return parse(text(name), name); }

    static double parse(const std::string& text, const std::string& name)
    {
        const char* end = nullptr;
        double value;
        if (!table_text::parse_number(text.c_str(), &end, &value) || *end != '\0')
            throw UsageError(name + ": '" + text + "' is not a number");
        return value;
    }
};

void figure(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

void write_params(const Options& options, const std::string& text)
{
    std::ofstream file(options.text("--params"));
    file << text;
    file.close();
    if (!file)
        throw NoiseError("cannot write " + options.text("--params"));
}

std::string spectrum_rows(const std::string& key, const Spectrum& spectrum)
{
    std::ostringstream text;
    text.precision(6);
    for (std::size_t i = 0; i < spectrum.hz.size(); ++i)
        text << key << " " << spectrum.hz[i] << " " << spectrum.psd[i] << "\n";
    return text.str();
}

// "phase file" lines, in the order of the points
std::vector<std::string> list_files(const std::string& list, std::size_t count)
{
    std::ifstream file(list);
    if (!file)
        throw NoiseError("cannot read " + list);
    std::vector<std::string> files;
    std::string phase, name;
    while (file >> phase >> name)
        files.push_back(name);
    if (!file.eof() || files.size() != count)
        throw NoiseError(list + ": " + std::to_string(files.size()) + " runs for " + std::to_string(count) + " points");
    std::string folder = list.find('/') == std::string::npos ? "" : list.substr(0, list.rfind('/') + 1);
    for (std::string& one : files)
        one = folder + one;
    return files;
}

std::vector<IsfPoint> read_points(const std::string& path)
{
    Columns<NoiseError> table = read_columns<NoiseError>(path);
    std::vector<IsfPoint> points;
    const std::vector<double>& phase = table.column("phase");
    for (std::size_t i = 0; i < phase.size(); ++i)
        points.push_back({phase[i], table.column("shift_s_per_c")[i], table.column("vp")[i], table.column("vn")[i]});
    return points;
}

void isf(const std::vector<std::string>& args)
{
    Options options(args, 2, {"--kick-fc", "--first", "--spacing", "--kicks", "--points"});
    Columns<NoiseError> kick = read_columns<NoiseError>(options.files[0]);
    Columns<NoiseError> still = read_columns<NoiseError>(options.files[1]);
    KickPlan plan;
    plan.charge = options.number("--kick-fc") * 1e-15;
    plan.first = options.number("--first");
    plan.spacing = options.number("--spacing");
    plan.count = static_cast<int>(options.number("--kicks"));
    plan.centre = 3e-12;
    std::vector<IsfPoint> points =
        isf_points(kick.column("time"), kick.column("tank"), still.column("time"), still.column("tank"),
                   still.column("v(outp)"), still.column("v(outn)"), plan);

    std::vector<double> weights = phase_weights(points);
    double mean = 0, square = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        mean += weights[i] * points[i].shift_per_charge;
        square += weights[i] * points[i].shift_per_charge * points[i].shift_per_charge;
    }
    // s/C and fs/fC are the same number
    figure("isf_rms_fs_per_fc", std::sqrt(square));
    figure("isf_mean_fs_per_fc", mean);

    std::ofstream file(options.text("--points"));
    file << "phase vp vn shift_s_per_c\n";
    file.precision(9);
    for (const IsfPoint& point : points)
        file << point.phase << " " << point.vp << " " << point.vn << " " << point.shift_per_charge << "\n";
    file.close();
    if (!file)
        throw NoiseError("cannot write " + options.text("--points"));
}

void oscillator(const std::vector<std::string>& args)
{
    Options options(args, 1, {"--white", "--flicker", "--hold-ohms", "--ratio", "--f-ref-mhz", "--params"});
    std::vector<IsfPoint> points = read_points(options.files[0]);
    double ohms = options.number("--hold-ohms");

    // the held pair reads twice the differential current across its two resistors
    std::vector<double> white;
    std::vector<Spectrum> flicker;
    for (const std::string& file : list_files(options.text("--white"), points.size())) {
        Spectrum one = read_noise_spectrum(file, 2 * ohms);
        white.push_back(one.psd.front());
    }
    for (const std::string& file : list_files(options.text("--flicker"), points.size()))
        flicker.push_back(read_noise_spectrum(file, 2 * ohms));
    Spectrum timing = oscillator_timing(points, white, flicker);

    double f_out = options.number("--ratio") * options.number("--f-ref-mhz") * 1e6;
    double at_1mhz = spectrum_at(timing, 1e6);
    figure("osc_phase_noise_1mhz_dbc", 10 * std::log10(4 * pi * pi * f_out * f_out * at_1mhz / 2));
    write_params(options, spectrum_rows("osc_timing_psd", timing));
}

// A DC current into both tank nodes moves the frequency by the cycle's mean common-mode
// sensitivity: a fractional rise of df/f shortens the cycle, so the shift per charge is -df/f
// per coulomb a second.
void common(const std::vector<std::string>& args)
{
    Options options(args, 3, {"--flicker", "--hold-ohms", "--step-ua", "--from", "--params"});
    std::vector<IsfPoint> points = read_points(options.files[0]);
    double step = options.number("--step-ua") * 1e-6;
    if (!(step > 0))
        throw UsageError("--step-ua must be positive");
    std::vector<double> periods;
    for (std::size_t run = 1; run <= 2; ++run) {
        Columns<NoiseError> wave = read_columns<NoiseError>(options.files[run]);
        periods.push_back(mean_period(wave.column("time"), wave.column("tank"), options.number("--from")));
    }
    double sensitivity = -fractional_pushing(periods[0], periods[1], step);

    // the summing gains give the current into one node across one hold resistor
    std::vector<Spectrum> flicker;
    for (const std::string& file : list_files(options.text("--flicker"), points.size()))
        flicker.push_back(read_noise_spectrum(file, options.number("--hold-ohms")));
    Spectrum timing = common_timing(points, sensitivity, flicker);
    figure("osc_common_ppm_per_ua", -sensitivity * 1e6 * 1e-6);
    figure("osc_common_noise_10khz_pa_rthz", std::sqrt(spectrum_at(flicker.front(), 1e4)) * 1e12);
    write_params(options, spectrum_rows("osc_common_timing_psd", timing));
}

void pump(const std::vector<std::string>& args)
{
    Options options(args, 1, {"--hold-ohms", "--overlap-ps", "--period", "--params"});
    Spectrum on = read_noise_spectrum(options.files[0], options.number("--hold-ohms"));
    double share = options.number("--overlap-ps") * 1e-12 / options.number("--period");
    Spectrum mean = switched_current(on, share);
    figure("pump_noise_on_pa_rthz", std::sqrt(on.psd.back()) * 1e12);
    figure("pump_noise_share", share);
    write_params(options, spectrum_rows("pump_current_psd", mean));
}

void filter(const std::vector<std::string>& args)
{
    Options options(args, 1, {"--params"});
    Spectrum voltage = read_noise_spectrum(options.files[0]);
    figure("filter_noise_1mhz_nv_rthz", std::sqrt(spectrum_at(voltage, 1e6)) * 1e9);
    write_params(options, spectrum_rows("filter_voltage_psd", voltage));
}

// v(xdtc.ramp) as xdtc_ramp, for a figure's name
std::string label(const std::string& vector)
{
    std::string result;
    for (char c : vector) {
        if (c == '.')
            result += '_';
        else if (c != '(' && c != ')')
            result += c;
    }
    return result.rfind("v", 0) == 0 ? result.substr(1) : result;
}

// the fields of a --stage or --held value
std::vector<std::string> fields(const std::string& value, const std::string& option, std::size_t least,
                                std::size_t most)
{
    std::vector<std::string> parts;
    std::stringstream stream(value);
    std::string part;
    while (std::getline(stream, part, ':'))
        parts.push_back(part);
    if (parts.size() < least || parts.size() > most)
        throw UsageError(option + " takes " + std::to_string(least) + (most > least ? " to " + std::to_string(most) : "") +
                         " fields separated by colons, not '" + value + "'");
    return parts;
}

// a wave vector: one node, which crosses at mid-rail, or a pair v(a)-v(b), which crosses at zero
struct Vector {
    std::vector<double> value;
    double level;
    bool pair;
    std::string first;
    std::string second;
};

Vector vector_of(const Columns<NoiseError>& wave, const std::string& name, double vdd)
{
    std::size_t minus = name.find(")-");
    if (minus == std::string::npos)
        return {wave.column(name), vdd / 2, false, name, ""};
    Vector result{wave.column(name.substr(0, minus + 1)), 0.0, true, name.substr(0, minus + 1), name.substr(minus + 2)};
    const std::vector<double>& other = wave.column(result.second);
    for (std::size_t i = 0; i < result.value.size(); ++i)
        result.value[i] -= other[i];
    return result;
}

// last rise of a vector through its level, where the edge under study starts
double anchor_time(const Columns<NoiseError>& wave, const std::string& name, double vdd)
{
    Vector vector = vector_of(wave, name, vdd);
    std::vector<double> rises = rising_crossings(wave.column("time"), vector.value, vector.level);
    if (rises.empty())
        throw NoiseError(wave.path + ": " + name + " never rises");
    return rises.back();
}

// crossing of each stage's node: the first after the anchor (--after), or walking back along the
// chain from the last rise of --before
std::vector<double> node_crossings(const Options& options, const Columns<NoiseError>& wave,
                                   const std::vector<Vector>& nodes, double vdd)
{
    const std::vector<double>& time = wave.column("time");
    if (options.values.count("--after") == options.values.count("--before"))
        throw UsageError("give one of --after and --before");
    std::vector<double> result;
    if (options.values.count("--after")) {
        double anchor = anchor_time(wave, options.text("--after"), vdd);
        for (const Vector& node : nodes)
            result.push_back(crossing_after(time, node.value, node.level, anchor));
        return result;
    }
    std::vector<std::vector<double>> values;
    std::vector<double> levels;
    for (const Vector& node : nodes) {
        values.push_back(node.value);
        levels.push_back(node.level);
    }
    // a little past the rise, so that a last node that is the --before vector itself finds it
    return chain_crossings(time, values, levels, anchor_time(wave, options.text("--before"), vdd) + 1e-15);
}

// A --stage with a slewing current reads its window from the wave, from its input's crossing to
// the node's. A pair stage divides its held noise voltage by the pair's slew rate at its crossing.
// A --held stage has no wave and slews its own capacitance to mid-rail. Each stage's density is
// sampled at --rate and the sum written for the model.
void edges(const std::vector<std::string>& args)
{
    Options options(args, 1, {"--vdd", "--name", "--hold-ohms", "--rate", "--path", "--sides", "--after", "--before",
                              "--stage", "--held", "--params"},
                    true);
    double vdd = options.number("--vdd");
    double ohms = options.number("--hold-ohms");
    double rate = options.number("--rate");
    double sides = options.values.count("--sides") ? options.number("--sides") : 1;
    std::string name = options.text("--name");
    std::string path = options.values.count("--path") ? options.text("--path") : "reference";
    if (path != "reference" && path != "output")
        throw UsageError("--path is reference or output, not '" + path + "'");
    if (!options.values.count("--stage") && !options.values.count("--held"))
        throw UsageError("edges needs a --stage or a --held");
    if (options.values.count("--stage") && options.files.empty())
        throw UsageError("a --stage needs the wave file");

    Spectrum total;
    double edge = 0;
    auto add = [&](const std::string& node, const Spectrum& timing) {
        double rms = timing_rms(timing);
        figure(name + "_" + node + "_jitter_fs", rms * 1e15);
        edge += rms * rms;
        Spectrum sampled = sampled_timing(timing, rate);
        for (double& value : sampled.psd)
            value *= sides;
        total = total.hz.empty() ? sampled : add_spectra(total, sampled);
    };

    auto stages = options.values.equal_range("--stage");
    if (stages.first != stages.second) {
        Columns<NoiseError> wave = read_columns<NoiseError>(options.files[0]);
        const std::vector<double>& time = wave.column("time");
        std::vector<std::vector<std::string>> parts;
        std::vector<Vector> inputs, nodes;
        for (auto it = stages.first; it != stages.second; ++it) {
            parts.push_back(fields(it->second, "--stage", 3, 4));
            inputs.push_back(vector_of(wave, parts.back()[0], vdd));
            nodes.push_back(vector_of(wave, parts.back()[1], vdd));
            if (parts.back().size() == 3 && !nodes.back().pair)
                throw UsageError("a stage without a current must be a pair, not '" + parts.back()[1] + "'");
        }
        std::vector<double> at = node_crossings(options, wave, nodes, vdd);
        for (std::size_t k = 0; k < parts.size(); ++k) {
            std::string node = label(nodes[k].first);
            if (parts[k].size() == 3) {
                double slew = slope_at(time, nodes[k].value, at[k]);
                figure(name + "_" + node + "_slew_v_per_ns", slew * 1e-9);
                add(node, pair_timing(read_noise_spectrum(parts[k][2]), slew));
                continue;
            }
            double input = options.values.count("--after")
                               ? stage_crossing(time, inputs[k].value, nodes[k].value, nodes[k].level,
                                                anchor_time(wave, options.text("--after"), vdd)).input
                               : chain_crossings(time, {inputs[k].value}, {inputs[k].level}, at[k])[0];
            figure(name + "_" + node + "_window_ps", (at[k] - input) * 1e12);
            add(node, charge_timing(read_noise_spectrum(parts[k][2], ohms), Options::parse(parts[k][3], "current"),
                                    at[k] - input));
        }
    }

    auto held = options.values.equal_range("--held");
    for (auto it = held.first; it != held.second; ++it) {
        std::vector<std::string> parts = fields(it->second, "--held", 4, 4);
        Columns<NoiseError> admittance = read_columns<NoiseError>(parts[3]);
        // The first row (100 MHz) is taken. The next stage's Miller gain at the held bias falls
        // with frequency, so this is the larger capacitance and errs high.
        double capacitance = node_capacitance(admittance.column("frequency")[0], admittance.column("admittance")[0]);
        double current = Options::parse(parts[2], "current");
        double window = slew_window(capacitance, vdd / 2, current);
        figure(name + "_" + parts[0] + "_capacitance_ff", capacitance * 1e15);
        figure(name + "_" + parts[0] + "_window_ps", window * 1e12);
        add(parts[0], charge_timing(read_noise_spectrum(parts[1], ohms), current, window));
    }

    edge = std::sqrt(edge * sides);
    figure(name + "_edge_jitter_fs", edge * 1e15);
    figure(name + "_sampled_jitter_fs", std::sqrt(integrate([&](double f) { return spectrum_at(total, f); },
                                                            jitter_low_hz, total.hz.back())) * 1e15);
    char text[80];
    std::snprintf(text, sizeof text, "%s_edge_jitter_s %.6g\n", name.c_str(), edge);
    write_params(options, text + spectrum_rows(name + (path == "output" ? "_output_psd" : "_edge_psd"), total));
}

// each stage's input when its node crosses, the level at which a bench holds that input, with any
// further vectors of the stage at that moment; a pair's node gives its common level
void levels(const std::vector<std::string>& args)
{
    Options options(args, 1, {"--vdd", "--after", "--before", "--stage"});
    double vdd = options.number("--vdd");
    Columns<NoiseError> wave = read_columns<NoiseError>(options.files[0]);
    const std::vector<double>& time = wave.column("time");
    auto stages = options.values.equal_range("--stage");
    if (stages.first == stages.second)
        throw UsageError("levels needs a --stage");
    std::vector<std::vector<std::string>> parts;
    std::vector<Vector> nodes;
    for (auto it = stages.first; it != stages.second; ++it) {
        parts.push_back(fields(it->second, "--stage", 2, 8));
        nodes.push_back(vector_of(wave, parts.back()[1], vdd));
    }
    std::vector<double> at = node_crossings(options, wave, nodes, vdd);
    for (std::size_t k = 0; k < parts.size(); ++k) {
        std::string node = label(nodes[k].first);
        if (nodes[k].pair)
            figure("common_" + node, (value_at(time, wave.column(nodes[k].first), at[k]) +
                                      value_at(time, wave.column(nodes[k].second), at[k])) / 2);
        for (std::size_t j = 0; j < parts[k].size(); ++j) {
            if (j == 1)
                continue;
            Vector input = vector_of(wave, parts[k][j], vdd);
            for (const std::string& one : {input.first, input.second})
                if (!one.empty())
                    figure("level_" + node + "_" + label(one), value_at(time, wave.column(one), at[k]));
        }
    }
}

void supply(const std::vector<std::string>& args)
{
    Options options(args, 2, {"--vdd", "--step-mv", "--params"});
    double vdd = options.number("--vdd");
    double step = options.number("--step-mv") * 1e-3;
    if (!(step > 0))
        throw UsageError("--step-mv must be positive");

    // each run's edges at half its own supply
    std::vector<double> delays;
    for (std::size_t run = 0; run < 2; ++run) {
        const std::string& path = options.files[run];
        double level = (vdd + (run == 0 ? step : -step) / 2) / 2;
        Columns<NoiseError> wave = read_columns<NoiseError>(path);
        std::vector<double> inputs = rising_crossings(wave.column("time"), wave.column("v(fb)"), level);
        if (inputs.empty())
            throw NoiseError(path + ": fb never rises");
        delays.push_back(crossing_after(wave.column("time"), wave.column("v(fb_dtc)"), level, inputs.back()) -
                         inputs.back());
    }
    double sensitivity = (delays[0] - delays[1]) / step;
    double window = (delays[0] + delays[1]) / 2;
    figure("dtc_supply_ps_per_mv", sensitivity * 1e12 * 1e-3);
    figure("dtc_supply_window_ps", window * 1e12);
    char text[120];
    std::snprintf(text, sizeof text, "dtc_supply_s_per_v %.6g\ndtc_supply_window_s %.6g\n", sensitivity, window);
    write_params(options, text);
}

}

void pushing(const std::vector<std::string>& args)
{
    Options options(args, 2, {"--step-mv", "--from", "--params"});
    double from = options.number("--from");
    std::vector<double> periods;
    for (const std::string& path : options.files) {
        Columns<NoiseError> wave = read_columns<NoiseError>(path);
        periods.push_back(mean_period(wave.column("time"), wave.column("tank"), from));
    }
    double share = fractional_pushing(periods[0], periods[1], options.number("--step-mv") * 1e-3);
    double frequency = 2 / (periods[0] + periods[1]);
    figure("osc_frequency_ghz", frequency * 1e-9);
    figure("osc_pushing_mhz_per_v", share * frequency * 1e-6);
    char text[80];
    std::snprintf(text, sizeof text, "osc_pushing_per_v %.6g\n", share);
    write_params(options, text);
}

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty())
            throw UsageError("missing subcommand");
        const std::map<std::string, void (*)(const std::vector<std::string>&)> commands = {
            {"isf", isf}, {"oscillator", oscillator}, {"common", common}, {"pump", pump}, {"filter", filter}, {"edges", edges},
            {"supply", supply}, {"levels", levels}, {"pushing", pushing}};
        auto command = commands.find(args[0]);
        if (command == commands.end())
            throw UsageError("unknown subcommand '" + args[0] + "'");
        command->second(args);
    } catch (const UsageError& error) {
        std::cerr << "dpc_noise: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "dpc_noise: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
