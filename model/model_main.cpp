#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "loop_linear.hpp"
#include "loop_model.hpp"
#include "loop_params.hpp"
#include "loop_spur.hpp"
#include "noise.hpp"
#include "Vdpc_logic_params___024root.h"

using namespace dpc;

namespace {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const char* usage =
    "usage:\n"
    "  dpc_model lock --params FILE [--ratio N]\n"
    "  dpc_model step --params FILE --step-ps PS --cycles K [--ratio N] [--band B [--vctrl V]] [--icp C] [--trim T]\n"
    "                 [--trajectory CSV]\n"
    "  dpc_model linear --params FILE [--ratio N] [--band B] [--icp C]\n"
    "  dpc_model coldstart --params FILE [--int I] [--frac F] [--band B] [--step-ps PS --cycles K [--trajectory CSV]]\n"
    "  dpc_model figures --params FILE [--noise FILE [--phase-noise FILE]]\n"
    "the lock point is the band nearest the preset unless --band is given, and that band's lock\n"
    "vctrl unless --vctrl is given; --icp defaults to the pump table's code for the band; a cold\n"
    "start with --band holds the oscillator and pump in that band from the moment the loop closes\n";

class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& known)
    {
        for (std::size_t i = 1; i < args.size(); i += 2) {
            if (!known.count(args[i]))
                throw UsageError("unknown argument '" + args[i] + "'");
            if (i + 1 >= args.size())
                throw UsageError("option " + args[i] + " needs a value");
            if (values_.count(args[i]))
                throw UsageError("option " + args[i] + " given twice");
            values_[args[i]] = args[i + 1];
        }
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }

    const std::string& text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("missing option " + name);
        return found->second;
    }

    double number(const std::string& name) const
    {
        const std::string& value = text(name);
        errno = 0;
        char* stop = nullptr;
        double parsed = std::strtod(value.c_str(), &stop);
        if (value.empty() || *stop != '\0' || errno == ERANGE || !std::isfinite(parsed))
            throw UsageError("option " + name + ": '" + value + "' is not a number");
        return parsed;
    }

    long integer(const std::string& name, long low, long high) const
    {
        double value = number(name);
        if (value != std::floor(value) || value < low || value > high)
            throw UsageError("option " + name + " must be an integer from " + std::to_string(low) + " to " +
                             std::to_string(high));
        return static_cast<long>(value);
    }

private:
    std::map<std::string, std::string> values_;
};

void figure(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

struct LockPoint {
    int band;
    int icp;
    double ratio;
    double vctrl;
};

LockPoint lock_point(const LoopParams& params, const Options& options)
{
    LockPoint point;
    point.ratio = options.has("--ratio") ? options.number("--ratio") : 30.125;
    if (point.ratio < 28 || point.ratio > 32)
        throw UsageError("--ratio must lie between 28 and 32");
    double target = point.ratio * params.f_ref;
    if (options.has("--vctrl") && !options.has("--band"))
        throw UsageError("--vctrl needs --band");

    // a deck whose frequency differs from the fit locks elsewhere on the same band, and its
    // step is compared with the loop at the deck's own control voltage
    if (options.has("--vctrl")) {
        point.band = options.integer("--band", 0, band_count - 1);
        point.vctrl = options.number("--vctrl");
        if (point.vctrl < 0 || point.vctrl > params.vdd)
            throw UsageError("--vctrl must lie between 0 and the supply");
    } else if (options.has("--band")) {
        point.band = options.integer("--band", 0, band_count - 1);
        if (!lock_vctrl(params, point.band, target, &point.vctrl))
            throw ParamError("band " + std::to_string(point.band) + " does not reach " +
                             std::to_string(target / 1e6) + " MHz");
    } else {
        point.band = band_nearest_preset(params, target, &point.vctrl);
    }
    point.icp = options.has("--icp") ? options.integer("--icp", 0, 31) : pump_table_code(point.band);
    return point;
}

void write_trajectory(const std::string& path, const std::vector<double>& errors)
{
    std::ofstream file(path);
    file << "k,error_ps\n";
    for (std::size_t k = 0; k < errors.size(); ++k)
        file << k << "," << errors[k] * 1e12 << "\n";
    file.close();
    if (!file)
        throw ParamError("cannot write " + path);
}

void print_lock_point(const LoopParams& params, const LockPoint& point)
{
    figure("band", point.band);
    figure("icp_code", point.icp);
    figure("lock_vctrl_v", point.vctrl);
    figure("kvco_mhz_per_v", params.gain(point.band, point.vctrl) / 1e6);
}

// the oscillator's rows are enough here, so a bench can place the loop before its pump fits
void run_lock(const std::vector<std::string>& args)
{
    Options options(args, {"--params", "--ratio"});
    LoopParams params = load_params(options.text("--params"), ParamScope::bands);
    LockPoint point = lock_point(params, options);
    print_lock_point(params, point);
    figure("osc_kvco_hz_per_v", params.oscillator_gain(point.band, point.vctrl));
}

void run_step(const std::vector<std::string>& args)
{
    Options options(args, {"--params", "--step-ps", "--cycles", "--ratio", "--band", "--vctrl", "--icp", "--trim",
                           "--trajectory"});
    LoopParams params = load_params(options.text("--params"));
    double step = options.number("--step-ps") * 1e-12;
    int cycles = static_cast<int>(options.integer("--cycles", 1, 100000));
    LockPoint point = lock_point(params, options);

    print_lock_point(params, point);
    LinearLoop loop = linear_loop(params, point.band, point.icp, point.ratio, point.vctrl);
    figure("step_charge_fc", (params.cycle_charge(point.icp, point.vctrl, step) -
                              params.cycle_charge(point.icp, point.vctrl, 0)) * 1e15);

    // a static trim leaves a charge in every cycle, and the step then settles off zero
    if (options.has("--trim")) {
        int trim = static_cast<int>(options.integer("--trim", 0, 15));
        loop.offset_charge = offset_charge(params, point.icp, trim, point.vctrl);
        figure("offset_charge_fc", loop.offset_charge * 1e15);
    }
    std::vector<double> errors = step_response(loop, step, cycles);
    for (std::size_t k = 0; k < errors.size(); ++k)
        figure("phase_error_ps_" + std::to_string(k), errors[k] * 1e12);
    if (options.has("--trajectory"))
        write_trajectory(options.text("--trajectory"), errors);
}

void run_linear(const std::vector<std::string>& args)
{
    Options options(args, {"--params", "--ratio", "--band", "--icp"});
    LoopParams params = load_params(options.text("--params"));
    LockPoint point = lock_point(params, options);

    print_lock_point(params, point);
    LoopFigures figures = loop_figures(linear_loop(params, point.band, point.icp, point.ratio, point.vctrl));
    if (figures.unity_hz == 0)
        throw ParamError("the loop gain never crosses unity below half the reference frequency");
    figure("unity_gain_mhz", figures.unity_hz / 1e6);
    figure("phase_margin_deg", figures.phase_margin_deg);
    figure("bandwidth_mhz", figures.bandwidth_hz / 1e6);
    figure("peaking_db", figures.peaking_db);
}

// cold start through the logic

struct Channel {
    int integer;
    int fraction;
    const char* label;

    double ratio() const { return integer + fraction / 65536.0; }
};

const Channel default_channel{30, 8192, "30p125"};
const Channel lowest_channel{29, 18351, "29p28"};
const Channel middle_channel{30, 0, "30p00"};
const Channel highest_channel{30, 47185, "30p72"};
const Channel spur_channel{30, 1024, "30p016"};
const Channel near_integer_channel{30, 64, "30p001"};

constexpr double cold_start_limit = 400e-6;

// reference periods of the band search's final pair, as the logic is built
constexpr int final_count_periods = Vdpc_logic_params___024root::dpc_logic__DOT__band_search__DOT__FINE_WINDOW;

Channel channel_of(long word)
{
    return {static_cast<int>(word / channel_scale), static_cast<int>(word % channel_scale), ""};
}

// the logic as built, with the oscillator and pump held in one band once the loop first closes,
// so a channel can lock in a band that the search did not pick
class ForcedBand : public Logic {
public:
    explicit ForcedBand(int band) : inner_(make_dpc_logic()), band_(band), code_(pump_table_code(band)) {}

    LogicOutputs evaluate(const LogicInputs& inputs) override
    {
        LogicOutputs outputs = inner_->evaluate(inputs);
        if (outputs.preset)
            armed_ = true;
        else if (armed_)
            forcing_ = true;
        if (forcing_) {
            outputs.band = band_;
            outputs.icp = code_;
        }
        return outputs;
    }

private:
    std::unique_ptr<Logic> inner_;
    int band_;
    int code_;
    bool armed_ = false;
    bool forcing_ = false;
};

struct Locked {
    std::unique_ptr<LoopModel> model;
    double lock_time = 0;
    double vctrl = 0;
};

Locked cold_start(const LoopParams& params, const Channel& channel, int forced_band = -1)
{
    Locked result;
    std::unique_ptr<Logic> logic = forced_band < 0 ? make_dpc_logic() : std::make_unique<ForcedBand>(forced_band);
    result.model = std::make_unique<LoopModel>(params, std::move(logic));
    LoopModel& model = *result.model;
    model.set_channel(channel.integer, channel.fraction);
    model.run_cycles(8);
    double start = model.time();
    model.set_enable(true);

    std::string name = "channel " + std::to_string(channel.ratio()) +
                       (forced_band < 0 ? "" : " in band " + std::to_string(forced_band));
    while (!model.outputs().ready && !model.outputs().cal_fail && model.time() - start < cold_start_limit)
        model.run_cycles(8);
    if (model.outputs().cal_fail)
        throw ParamError(name + ": calibration failed after " + std::to_string((model.time() - start) * 1e6) +
                         " us, band " + std::to_string(model.outputs().band));
    if (!model.outputs().ready)
        throw ParamError(name + ": not ready " + std::to_string(cold_start_limit * 1e6) + " us after enable");
    result.lock_time = model.time() - start;

    // lock point, as the mean over 256 reference periods
    const int samples = 256;
    for (int i = 0; i < samples; ++i) {
        model.run_cycles(1);
        result.vctrl += model.vctrl() / samples;
    }
    return result;
}

void print_channel(const LoopParams& params, const Channel& channel, const Locked& locked, bool labelled)
{
    const LogicOutputs& out = locked.model->outputs();
    std::string suffix = labelled ? std::string("_") + channel.label : "";
    figure("band" + suffix, out.band);
    figure("icp_code" + suffix, out.icp);
    figure("trim_code" + suffix, out.trim);
    figure("lock_time_us" + suffix, locked.lock_time * 1e6);
    figure("lock_vctrl_v" + suffix, locked.vctrl);
    figure("kvco_mhz_per_v" + suffix, params.gain(out.band, locked.vctrl) / 1e6);
}

LoopFigures locked_figures(const LoopParams& params, const Channel& channel, const Locked& locked)
{
    const LogicOutputs& out = locked.model->outputs();
    LoopFigures figures = loop_figures(linear_loop(params, out.band, out.icp, channel.ratio(), locked.vctrl));
    if (figures.unity_hz == 0)
        throw ParamError("channel " + std::to_string(channel.ratio()) +
                         ": the loop gain never crosses unity below half the reference frequency");
    return figures;
}

// standby of a locked loop, then the time from wake until every edge stays within 10 ps
double wake_settle(LoopModel& model, double standby_time, double limit)
{
    const double threshold = 10e-12;
    const int settled_edges = 100;

    model.set_standby(true);
    model.run(standby_time);
    model.set_standby(false);
    double wake = model.time();

    double settled_from = wake;
    int good = 0;
    while (model.time() - wake < limit) {
        model.run_cycles(1);
        if (model.phase_error_valid() && std::fabs(model.phase_error()) <= threshold) {
            ++good;
            if (good >= settled_edges && model.outputs().ready)
                return settled_from - wake;
        } else {
            good = 0;
            settled_from = model.time();
        }
    }
    std::cerr << "dpc_model: not settled within " << limit * 1e6 << " us of wake\n";
    return limit;
}

struct SpurRecord {
    double spur;
    int trim_changes;
    std::vector<double> errors;
    int band;
    int icp;
    double vctrl;
};

// spur at the channel's own offset from the integer, from the output phase at every ref edge
SpurRecord fractional_spur(const LoopParams& params, const Channel& channel, long cycles)
{
    Locked locked = cold_start(params, channel);
    LoopModel& model = *locked.model;
    int trim = model.outputs().trim;
    int changes = 0;

    model.clear_edges();
    model.record_edges(true);
    for (long i = 0; i < cycles; ++i) {
        model.run_cycles(1);
        if (model.outputs().trim != trim) {
            ++changes;
            trim = model.outputs().trim;
        }
    }
    double offset = channel.fraction / 65536.0;
    offset = std::min(offset, 1 - offset);
    std::vector<double> errors = output_time_error(model.edges(), channel.ratio(), params.t_ref());
    if (errors.size() + 8 < static_cast<std::size_t>(cycles))
        throw ParamError("spur record lost edges: " + std::to_string(errors.size()) + " of " + std::to_string(cycles));
    double amplitude = tone_amplitude(errors, offset);
    return {spur_dbc(amplitude, channel.ratio() / params.t_ref()), changes, errors, model.outputs().band,
            model.outputs().icp, locked.vctrl};
}

// estimate from simulated sensitivities and device noise on the spur channel's own lock point
void print_jitter(const LoopParams& params, const SpurRecord& run, const NoiseInputs& inputs, const std::string& spectrum)
{
    LinearLoop loop = linear_loop(params, run.band, run.icp, spur_channel.ratio(), run.vctrl);
    double step = (params.dtc_delay.back() - params.dtc_delay.front()) / (dtc_codes - 1);
    std::vector<JitterSource> sources = jitter_sources(loop, inputs, step, run.errors);
    double total = 0;
    for (const JitterSource& source : sources) {
        figure("jitter_" + source.name + "_fs", source.rms * 1e15);
        total += source.rms * source.rms;
    }
    std::printf("estimate: jitter_ps is a model estimate from .noise, the ISF and stated assumptions, not a noise "
                "simulation\n");
    figure("jitter_band", run.band);
    if (!spectrum.empty())
        write_phase_noise(spectrum, output_densities(loop, inputs, step), spur_channel.ratio() / params.t_ref(), 1e3,
                          100e6);
    figure("jitter_ps", std::sqrt(total) * 1e12);
}

void run_coldstart(const std::vector<std::string>& args)
{
    Options options(args, {"--params", "--int", "--frac", "--band", "--step-ps", "--cycles", "--trajectory"});
    LoopParams params = load_params(options.text("--params"));
    Channel channel = default_channel;
    if (options.has("--int"))
        channel.integer = static_cast<int>(options.integer("--int", 0, 31));
    if (options.has("--frac"))
        channel.fraction = static_cast<int>(options.integer("--frac", 0, 65535));
    int band = options.has("--band") ? static_cast<int>(options.integer("--band", 0, band_count - 1)) : -1;

    Locked locked = cold_start(params, channel, band);
    figure("ratio", channel.ratio());
    print_channel(params, channel, locked, false);
    LoopFigures figures = locked_figures(params, channel, locked);
    figure("bandwidth_mhz", figures.bandwidth_hz / 1e6);
    figure("phase_margin_deg", figures.phase_margin_deg);
    figure("phase_error_ps", locked.model->phase_error() * 1e12);

    // phase step on the locked loop, against the mean error of the 64 edges before it
    if (options.has("--step-ps")) {
        double step = options.number("--step-ps") * 1e-12;
        int cycles = static_cast<int>(options.integer("--cycles", 1, 100000));
        LoopModel& model = *locked.model;
        model.clear_edges();
        model.record_edges(true);
        model.run_cycles(64);
        double settled = 0;
        for (const EdgeRecord& edge : model.edges())
            settled += edge.error / model.edges().size();
        model.clear_edges();
        model.step_reference(-step);
        model.run_cycles(cycles + 1);
        if (model.edges().size() < static_cast<std::size_t>(cycles + 1))
            throw ParamError("the step run paired only " + std::to_string(model.edges().size()) + " edges");
        std::vector<double> errors;
        for (int k = 0; k <= cycles; ++k) {
            errors.push_back(model.edges()[k].error - settled);
            figure("phase_error_ps_" + std::to_string(k), errors.back() * 1e12);
        }
        if (options.has("--trajectory"))
            write_trajectory(options.text("--trajectory"), errors);
    }
}

void print_case(const std::string& name, const SweepCase& one)
{
    figure(name + "_ratio", channel_ratio(one.word));
    figure(name + "_band", one.band);
    figure(name + "_icp_code", one.icp);
    figure(name + "_vctrl_v", one.vctrl);
    figure(name + "_forced", one.forced);
}

// bandwidth_mhz is printed at its least and greatest and phase_margin_deg at its least over the
// sweep, so each row judges the worst case
void run_figures(const std::vector<std::string>& args)
{
    Options options(args, {"--params", "--noise", "--phase-noise"});
    if (options.has("--phase-noise") && !options.has("--noise"))
        throw UsageError("--phase-noise needs --noise");
    LoopParams params = load_params(options.text("--params"));

    // every case runs even after one fails, so the bench log shows them all
    std::vector<std::string> failures;
    int attempts = 0;
    auto attempt = [&](const std::function<void()>& work) {
        ++attempts;
        try {
            work();
        } catch (const ParamError& error) {
            std::cerr << "dpc_model: " << error.what() << "\n";
            failures.push_back(error.what());
        }
    };

    std::vector<SweepCase> cases;
    auto record = [&](const Channel& channel, const Locked& locked, bool forced) {
        const LogicOutputs& out = locked.model->outputs();
        SweepCase one;
        one.word = channel.integer * channel_scale + channel.fraction;
        one.band = out.band;
        one.icp = out.icp;
        one.vctrl = locked.vctrl;
        one.forced = forced;
        one.figures = locked_figures(params, channel, locked);
        cases.push_back(one);
        return one;
    };

    for (long word : channel_words()) {
        attempt([&] {
            Channel channel = channel_of(word);
            Locked locked = cold_start(params, channel);
            SweepCase one = record(channel, locked, false);
            for (const Channel& labelled : {lowest_channel, middle_channel, highest_channel}) {
                if (labelled.integer != channel.integer || labelled.fraction != channel.fraction)
                    continue;
                print_channel(params, labelled, locked, true);
                figure("peaking_db_" + std::string(labelled.label), one.figures.peaking_db);
                figure("wake_settle_us", wake_settle(*locked.model, 100e-6, 20e-6) * 1e6);
            }
        });
    }
    for (const BoundaryChannel& boundary : boundary_channels(params)) {
        for (int band : {boundary.band, boundary.next_band}) {
            attempt([&] {
                Channel channel = channel_of(boundary.word);
                record(channel, cold_start(params, channel, band), true);
            });
        }
    }
    attempt([&] {
        SpurRecord spur = fractional_spur(params, spur_channel, 65536);
        figure("frac_spur_dbc", spur.spur);
        figure("trim_changes", spur.trim_changes);
        if (options.has("--noise"))
            print_jitter(params, spur, read_noise_inputs(options.text("--noise")),
                         options.has("--phase-noise") ? options.text("--phase-noise") : "");
    });
    attempt([&] { figure("frac_spur_near_dbc", fractional_spur(params, near_integer_channel, 8192).spur); });

    attempt([&] {
        SweepWorst worst = sweep_worst(cases, params.preset());
        figure("sweep_cases", cases.size());
        figure("bandwidth_mhz", worst.least_bandwidth.figures.bandwidth_hz / 1e6);
        print_case("bandwidth_least", worst.least_bandwidth);
        figure("bandwidth_mhz", worst.greatest_bandwidth.figures.bandwidth_hz / 1e6);
        print_case("bandwidth_greatest", worst.greatest_bandwidth);
        figure("phase_margin_deg", worst.least_margin.figures.phase_margin_deg);
        print_case("phase_margin_least", worst.least_margin);
        figure("lock_distance_v", std::fabs(worst.farthest.vctrl - params.preset()));
        print_case("lock_distance", worst.farthest);
    });

    // the step rule holds every band the search can give a channel and every band that took one
    attempt([&] {
        std::set<int> bands;
        for (int band : bands_in_use(params, final_count_periods))
            bands.insert(band);
        for (const SweepCase& one : cases)
            bands.insert(one.band);
        BandReach reach = worst_band_reach(params, {bands.begin(), bands.end()}, final_count_periods);
        figure("band_step_v", reach.volts);
        figure("band_step_band", reach.band);
        figure("band_step_offset_mhz", reach.offset_hz / 1e6);
        figure("band_step_gain_mhz_per_v", -reach.least_gain / 1e6);
    });

    if (!failures.empty())
        throw ParamError(std::to_string(failures.size()) + " of " + std::to_string(attempts) +
                         " model cases failed, the first: " + failures.front());
}

}

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty())
            throw UsageError("missing subcommand");
        if (args[0] == "lock")
            run_lock(args);
        else if (args[0] == "step")
            run_step(args);
        else if (args[0] == "linear")
            run_linear(args);
        else if (args[0] == "coldstart")
            run_coldstart(args);
        else if (args[0] == "figures")
            run_figures(args);
        else
            throw UsageError("unknown subcommand '" + args[0] + "'");
    } catch (const UsageError& error) {
        std::cerr << "dpc_model: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "dpc_model: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
