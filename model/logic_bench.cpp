#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include <verilated.h>

#include "Vdpc_logic.h"
#include "Vdpc_logic___024root.h"
#include "loop_model.hpp"

namespace {

constexpr double us = 1e-6;
constexpr double ns = 1e-9;

// limits in reference periods; a cold start takes 43000 to 45000 (about 350 us)
constexpr long start_limit = 60000;
constexpr long scenario_limit = 75000;

enum State {
    IDLE, BIAS, SEARCH, LOAD, ALIGN, LOCK, SWAP, COARSE, TRIM, LMS, UNSWAP, CHECK,
    RELEASE, RUN, CLOSE, STANDBY, WAKE, WAKE_ALIGN, WAKE_LOCK, HALT, FAIL, STATE_COUNT
};

const char* const state_names[STATE_COUNT] = {
    "idle", "bias", "search", "load", "align", "lock", "swap", "coarse", "trim", "lms", "unswap", "check",
    "release", "run", "close", "standby", "wake", "wake_align", "wake_lock", "halt", "fail"
};

struct Channel {
    int integer;
    int fraction;
    double ratio() const { return integer + fraction / 65536.0; }
};

struct Event {
    double time;
    int value;
    int state;
};

// Verilated dpc_logic with its inner state visible, host inputs the bench can override,
// and a log of the output edges that the cases judge
class ProbedLogic : public dpc::Logic {
public:
    ProbedLogic() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vdpc_logic>(context_.get())) {}
    ~ProbedLogic() override { top_->final(); }

    dpc::LogicOutputs evaluate(const dpc::LogicInputs& inputs) override
    {
        top_->ref_clk = inputs.ref_clk;
        top_->fb = inputs.fb && !stop_fb;
        top_->por = inputs.por || force_reset;
        top_->enable = force_enable >= 0 ? force_enable : inputs.enable;
        top_->standby = force_standby >= 0 ? force_standby : inputs.standby;
        top_->chan_int = inputs.chan_int;
        top_->chan_frac = inputs.chan_frac;
        top_->bbpd_q = inputs.bbpd_q;
        top_->tog = inputs.tog;
        top_->eval();

        dpc::LogicOutputs outputs = dpc::read_outputs(*top_);

        observe(inputs, outputs);
        return outputs;
    }

    const Vdpc_logic___024root& inner() const { return *top_->rootp; }
    int state() const { return inner().dpc_logic__DOT__sequencer__DOT__state; }
    int timer() const { return inner().dpc_logic__DOT__sequencer__DOT__timer; }
    int gain() const { return inner().dpc_logic__DOT__gain; }
    int word() const { return inner().dpc_logic__DOT__word; }
    double now() const { return model ? model->time() : 0; }

    const dpc::LoopModel* model = nullptr;
    bool force_reset = false;
    bool stop_fb = false;
    int force_enable = -1;
    int force_standby = -1;

    // called at every reference rising edge, after the logic has seen it
    std::function<void(ProbedLogic&)> on_ref;

    long ref_rises = 0;
    double last_ref_rise = -1;
    int since_toggle = 0;
    std::vector<double> state_seen = std::vector<double>(STATE_COUNT, -1);
    std::vector<Event> gate_opens;
    std::vector<Event> gate_closes;
    std::vector<Event> park_rises;
    std::vector<Event> restart_falls;
    std::vector<Event> fail_rises;
    std::vector<Event> lost_rises;
    std::vector<Event> trim_changes;
    std::vector<Event> word_in_lms;
    dpc::LogicOutputs at_lost;

private:
    void observe(const dpc::LogicInputs& inputs, const dpc::LogicOutputs& outputs)
    {
        if (!started_) {
            started_ = true;
            last_ = outputs;
        }
        double t = now();
        int s = state();
        if (outputs.gate_en && !last_.gate_en)
            gate_opens.push_back({t, 1, s});
        if (!outputs.gate_en && last_.gate_en)
            gate_closes.push_back({t, 0, s});
        if (outputs.park && !last_.park)
            park_rises.push_back({t, 1, s});
        if (!outputs.mmd_restart && last_.mmd_restart)
            restart_falls.push_back({t, 0, s});
        if (outputs.cal_fail && !last_.cal_fail)
            fail_rises.push_back({t, 1, s});
        if (outputs.ref_lost && !last_.ref_lost) {
            lost_rises.push_back({t, 1, s});
            at_lost = outputs;
        }
        if (outputs.trim != last_.trim && !top_->por)
            trim_changes.push_back({t, outputs.trim, s});
        if ((s == COARSE || s == LMS) && (word_in_lms.empty() || word_in_lms.back().value != word()))
            word_in_lms.push_back({t, word(), s});
        if (state_seen[s] < 0)
            state_seen[s] = t;
        last_ = outputs;

        bool ref_rise = inputs.ref_clk && !last_ref_;
        bool toggled = inputs.tog != last_tog_;
        last_ref_ = inputs.ref_clk;
        last_tog_ = inputs.tog;
        if (ref_rise) {
            ++ref_rises;
            last_ref_rise = t;
            since_toggle = toggled ? 0 : since_toggle + 1;
            if (on_ref)
                on_ref(*this);
        }
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vdpc_logic> top_;
    dpc::LogicOutputs last_;
    bool started_ = false;
    bool last_ref_ = false;
    bool last_tog_ = false;
};

class Run {
public:
    Run(const dpc::LoopParams& params, Channel channel) : params_(params)
    {
        auto logic = std::make_unique<ProbedLogic>();
        logic_ = logic.get();
        model_ = std::make_unique<dpc::LoopModel>(params, std::move(logic));
        logic_->model = model_.get();
        set_channel(channel);
        model_->set_enable(true);
    }

    bool run_until(const std::function<bool()>& done, long periods, double step = 50 * ns)
    {
        double end = model_->time() + periods * period();
        while (model_->time() < end) {
            if (done())
                return true;
            model_->run(step);
        }
        return done();
    }

    void run(double seconds) { model_->run(seconds); }
    void run_periods(long periods) { model_->run_cycles(periods); }

    bool cold_start()
    {
        return run_until([this] { return out().ready || out().cal_fail; }, start_limit) && out().ready;
    }

    void set_channel(Channel channel)
    {
        channel_ = channel;
        model_->set_channel(channel.integer, channel.fraction);
    }

    const dpc::LogicOutputs& out() const { return model_->outputs(); }
    dpc::LoopModel& model() { return *model_; }
    ProbedLogic& logic() { return *logic_; }
    const dpc::LoopParams& params() const { return params_; }
    Channel channel() const { return channel_; }
    double period() const { return params_.t_ref(); }

private:
    dpc::LoopParams params_;
    Channel channel_{};
    std::unique_ptr<dpc::LoopModel> model_;
    ProbedLogic* logic_ = nullptr;
};

struct Result {
    bool pass;
    std::string detail;
};

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0, double d = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

// expected band and gain from the parameters

int nearest_band(const dpc::LoopParams& params, double target)
{
    int best = 0;
    for (int band = 0; band < dpc::band_count; ++band)
        if (std::abs(params.frequency(band, params.preset()) - target) <
            std::abs(params.frequency(best, params.preset()) - target))
            best = band;
    return best;
}

// a band is right when its preset frequency is no more than f_out / 4096 further from the
// target than the nearest band's, since each of the two final counts over 8192 periods can be
// one edge out
bool band_acceptable(const dpc::LoopParams& params, int band, double target)
{
    double best = std::abs(params.frequency(nearest_band(params, target), params.preset()) - target);
    return std::abs(params.frequency(band, params.preset()) - target) <= best + target / 4096;
}

double ideal_gain(const dpc::LoopParams& params, double ratio)
{
    double period = 1 / (ratio * params.f_ref);
    double gain = 1280;
    for (int pass = 0; pass < 4; ++pass) {
        int top = std::clamp(static_cast<int>(gain / 16), 8, dpc::dtc_codes - 1);
        double step = (params.dtc_delay[top] - params.dtc_delay[0]) / top;
        gain = 16 * period / step;
    }
    return gain;
}

double reach(const dpc::LoopParams& params, int band, bool highest)
{
    double best = params.frequency(band, params.window_low());
    for (double v = params.window_low(); v <= params.window_high() + 1e-9; v += 0.005) {
        double f = params.frequency(band, v);
        best = highest ? std::max(best, f) : std::min(best, f);
    }
    return best;
}

void shift_bank(dpc::LoopParams& params, double hz)
{
    for (auto& entry : params.fout)
        for (double& f : entry.second)
            f += hz;
}

bool gate_opened_after(const ProbedLogic& logic, double t)
{
    return std::any_of(logic.gate_opens.begin(), logic.gate_opens.end(), [t](const Event& e) { return e.time > t; });
}

// cases

Result cold_start(const dpc::LoopParams& params, Channel channel)
{
    Run run(params, channel);
    bool ready = run.cold_start();

    // near an integer the search runs on the word 512 further from it, so the band is judged there
    double search_ratio = channel.ratio();
    if (channel.fraction <= 1024)
        search_ratio += 512 / 65536.0;
    else if (channel.fraction >= 64512)
        search_ratio -= 512 / 65536.0;
    double target = search_ratio * params.f_ref;
    int band = run.out().band;
    double offset = run.model().vctrl() - params.preset();
    std::string detail = format("band %.0f (nearest %.0f), lock point %.3f V from mid-window, %.1f us",
                                band, nearest_band(params, target), offset, run.model().time() / us);
    if (!ready)
        return {false, detail + (run.out().cal_fail ? ", cal_fail" : ", not ready")};
    if (!band_acceptable(params, band, target))
        return {false, detail + ", wrong band"};
    if (std::abs(offset) > 0.12)
        return {false, detail + ", lock point too far from mid-window"};
    return {true, detail};
}

Result expect_cal_fail(const dpc::LoopParams& params, Channel channel)
{
    Run run(params, channel);
    run.run_until([&run] { return run.out().cal_fail || run.out().ready; }, start_limit);
    run.run_periods(250);
    const auto& logic = run.logic();
    std::string detail = format("N %.5f, ended in ", channel.ratio()) + state_names[logic.state()] +
             format(" at %.1f us, band %.0f", run.model().time() / us, run.out().band);
    if (!run.out().cal_fail)
        return {false, detail + ", no cal_fail"};
    if (!logic.gate_opens.empty() || run.out().gate_en)
        return {false, detail + ", gate opened"};
    return {true, detail};
}

Result bank_edge(const dpc::LoopParams& typ, bool top)
{
    dpc::LoopParams params = typ;
    Channel channel = top ? Channel{30, 32768} : Channel{29, 32768};
    double target = channel.ratio() * params.f_ref;
    double step = std::abs(params.frequency(0, params.preset()) - params.frequency(1, params.preset()));

    // place the end band's furthest reach one band step short of the channel
    if (top)
        shift_bank(params, target - step - reach(params, 0, true));
    else
        shift_bank(params, target + step - reach(params, dpc::band_count - 1, false));
    return expect_cal_fail(params, channel);
}

Result trim_frozen(const dpc::LoopParams& params, Channel channel)
{
    Run run(params, channel);
    if (!run.cold_start())
        return {false, "no lock"};
    double ready_at = run.model().time();
    run.run_periods(12500);

    const auto& changes = run.logic().trim_changes;
    int direction = 0;
    for (const Event& change : changes) {
        if (change.state != TRIM)
            return {false, format("trim moved to %.0f outside trim at %.1f us", change.value, change.time / us)};
    }
    // the last change may step back once, to the nearer code of the reversal
    int last = params.trim_code;
    for (size_t i = 0; i < changes.size(); ++i) {
        int d = changes[i].value > last ? 1 : -1;
        bool step_back = i + 1 == changes.size() && std::abs(changes[i].value - last) == 1;
        if (direction != 0 && d != direction && !step_back)
            return {false, "trim reversed its direction"};
        direction = d;
        last = changes[i].value;
    }
    double lock = run.model().vctrl();
    double charge = params.zero_phase_charge(run.out().icp, run.out().trim, lock);
    double step = std::abs(params.trim_step * params.pump_scale(run.out().icp));
    std::string detail = format("trim %.0f after %.0f steps, %.2f fC left at zero phase error, ready at %.1f us",
                                run.out().trim, changes.size(), charge * 1e15, ready_at / us);
    if (std::abs(charge) > step * 1.01)
        return {false, detail + ", more than one step from zero"};
    return {true, detail};
}

Result trim_without_reversal(const dpc::LoopParams& typ)
{
    dpc::LoopParams params = typ;
    for (double& q : params.zero_charge)
        q += 40e-15;
    Result result = expect_cal_fail(params, {30, 8192});
    return result;
}

Result near_integer(const dpc::LoopParams& params)
{
    Channel channel{30, 64};
    Run run(params, channel);
    if (!run.cold_start())
        return {false, "no lock"};
    int gain = run.logic().gain();
    run.run_periods(6250);
    const auto& words = run.logic().word_in_lms;
    double expected = ideal_gain(params, channel.ratio());
    std::string detail = format("gain %.0f against %.0f, word %.0f in LMS, %.0f after", gain, expected,
                                words.empty() ? -1 : words.back().value, run.logic().word());
    if (words.empty() || words.size() != 1 || words.front().value != channel.fraction + 1024)
        return {false, detail + ", LMS not on the word 1/64 further away"};
    if (run.logic().word() != channel.fraction)
        return {false, detail + ", word not restored"};
    if (run.logic().gain() != gain)
        return {false, detail + ", gain not held"};
    if (std::abs(gain - expected) > 0.01 * expected)
        return {false, detail + ", gain off by more than 1 %"};
    return {true, detail};
}

Result pairing(const dpc::LoopParams& typ, double dtc_scale)
{
    dpc::LoopParams params = typ;
    for (double& delay : params.dtc_delay)
        delay *= dtc_scale;
    Channel channel{29, 24248};
    Run run(params, channel);
    if (!run.cold_start())
        return {false, "no lock"};
    double expected = ideal_gain(params, channel.ratio());
    int gain = run.logic().gain();
    std::string detail = format("gain %.0f from 1280 against %.0f", gain, expected);
    if (std::abs(gain - expected) > 0.01 * expected)
        return {false, detail + ", off by more than 1 %"};
    return {true, detail};
}

// Places bands k and k + 1 either side of the channel so that their distances differ by a given
// number of counts over 8192 periods. An odd k is counted first, an even k second.
Result search_pair(const dpc::LoopParams& stimulus, int lower, bool upper_nearer, double counts)
{
    dpc::LoopParams params = stimulus;
    Channel channel{30, 8192};
    double target = channel.ratio() * params.f_ref;
    double step = params.frequency(lower, params.preset()) - params.frequency(lower + 1, params.preset());
    double difference = counts * target / 8192;
    double lower_distance = (step + (upper_nearer ? difference : -difference)) / 2;
    shift_bank(params, target + lower_distance - params.frequency(lower, params.preset()));

    Run run(params, channel);
    const auto& logic = run.logic();
    if (!run.run_until([&] { return logic.state_seen[LOAD] >= 0 || run.out().cal_fail; }, start_limit))
        return {false, "search did not end"};
    int expected = upper_nearer ? lower + 1 : lower;
    int band = run.out().band;
    std::string detail = format("band %.0f from %.0f at +%.3f MHz", band, lower, lower_distance / 1e6) +
                         format(" and %.0f at -%.3f MHz, %.1f us", lower + 1, (step - lower_distance) / 1e6,
                                run.model().time() / us);
    if (run.out().cal_fail)
        return {false, detail + ", cal_fail"};
    if (band != expected)
        return {false, detail + ", not the nearer band"};
    return {true, detail};
}

// waits for the reference edge that comes a given number of edges after a toggle edge
bool reach_toggle_phase(Run& run, int phase)
{
    long start = run.logic().ref_rises;
    return run.run_until([&] {
        const auto& logic = run.logic();
        return logic.ref_rises > start && logic.since_toggle == phase &&
               run.model().time() - logic.last_ref_rise < run.period() / 4;
    }, 20, 0.5 * ns);
}

Result watchdog_phase(const dpc::LoopParams& params, int phase)
{
    Run run(params, {30, 8192});
    if (!run.cold_start())
        return {false, "no lock"};
    if (!reach_toggle_phase(run, phase))
        return {false, "toggle phase not found"};
    run.model().stop_reference();
    double last = run.logic().last_ref_rise;
    run.run(20 * run.period());

    const auto& lost = run.logic().lost_rises;
    if (lost.empty())
        return {false, "ref_lost never rose"};
    double missing = std::floor((lost.front().time - last) / run.period() + 1e-6);
    const auto& at = run.logic().at_lost;
    std::string detail = format("flagged %.2f periods after the last reference edge", (lost.front().time - last) / run.period());
    if (missing > 8)
        return {false, detail + ", more than eight missing periods"};
    if (!at.cp_hiz || at.gate_en || at.ready)
        return {false, detail + ", pump or gate not stopped with the flag"};

    run.model().start_reference();
    bool back = run.run_until([&run] { return run.out().ready && !run.out().ref_lost; }, 3750);
    if (!back)
        return {false, detail + ", no relock after the reference returned"};
    return {true, detail};
}

Result wake_phase(const dpc::LoopParams& params, int phase)
{
    Run run(params, {30, 8192});
    if (!run.cold_start())
        return {false, "no lock"};
    std::string misses;
    for (int length = 0; length < 8; ++length) {
        if (!reach_toggle_phase(run, phase))
            return {false, "toggle phase not found"};
        run.model().set_standby(true);
        if (!run.run_until([&run] { return run.out().park; }, 625, 1 * ns))
            return {false, format("no park at length %.0f", length)};
        run.run_periods(125 + length);
        run.model().set_standby(false);
        bool ready = run.run_until([&run] { return run.out().ready; }, 2500);
        if (!ready || !run.logic().lost_rises.empty())
            misses += format(" %.0f", length);
        run.logic().lost_rises.clear();
    }
    if (!misses.empty())
        return {false, "false reference loss or no relock at lengths" + misses};
    return {true, "eight lengths woke without a reference-loss flag"};
}

// drives a run through the standby and wake states as well
void steer(Run& run, int target)
{
    bool wake = target == WAKE || target == WAKE_ALIGN || target == WAKE_LOCK;
    bool sleep = target == CLOSE || target == STANDBY || wake;
    auto& logic = run.logic();
    if (target == HALT && logic.state() == RUN)
        logic.stop_fb = true;
    if (sleep && logic.state() == RUN)
        logic.force_standby = 1;
    if (wake && logic.state() == STANDBY && target != STANDBY && logic.force_standby == 1)
        logic.force_standby = 0;
}

Channel scenario_channel(int state)
{
    if (state == SWAP || state == UNSWAP)
        return {30, 64};
    if (state == FAIL)
        return {31, 0};
    return {30, 8192};
}

Result reset_in_state(const dpc::LoopParams& params, int target)
{
    Run run(params, scenario_channel(target));
    auto& logic = run.logic();
    bool hit = false;
    if (target == IDLE)
        logic.force_enable = 0;
    logic.on_ref = [&](ProbedLogic& l) {
        if (!hit && l.state() == target && l.ref_rises > 4) {
            hit = true;
            l.force_reset = true;
        }
    };
    if (!run.run_until([&] { steer(run, target); return hit; }, scenario_limit, 20 * ns))
        return {false, std::string("state ") + state_names[target] + " not reached"};

    run.run_periods(4);
    const auto& o = run.out();
    bool clean = logic.state() == IDLE && o.park && o.cp_hiz && o.mmd_restart && !o.gate_en && !o.ready &&
                 !o.locked && !o.cal_fail && !o.ref_lost && o.refdiv_rst;
    logic.force_reset = false;
    logic.stop_fb = false;
    logic.force_standby = -1;
    logic.force_enable = -1;
    logic.on_ref = nullptr;
    if (!clean)
        return {false, "outputs not at their reset values during reset"};

    run.set_channel({30, 8192});
    double reset_at = run.model().time();
    bool ready = run.cold_start();
    std::string detail = format("reset %.1f us in, ready %.1f us after release", reset_at / us,
                                (run.model().time() - reset_at) / us);
    if (!ready)
        return {false, detail + ", no cold start after reset"};
    return {true, detail};
}

Result standby_in_state(const dpc::LoopParams& params, int target)
{
    Run run(params, scenario_channel(target));
    auto& logic = run.logic();
    bool hit = false;
    double requested = -1;
    if (target == IDLE)
        logic.force_enable = 0;
    logic.on_ref = [&](ProbedLogic& l) {
        if (!hit && l.state() == target && l.ref_rises > 4) {
            hit = true;
            requested = l.now();
            l.force_standby = 1;
            l.force_enable = -1;
        }
    };
    auto drive = [&] {
        if (!hit) {
            if (target == CLOSE && logic.state() == RUN)
                logic.force_enable = 0;
            steer(run, target);
        }
        return hit;
    };
    if (!run.run_until(drive, scenario_limit, 20 * ns))
        return {false, std::string("state ") + state_names[target] + " not reached"};

    if (target == FAIL || target == HALT) {
        run.run_periods(2500);
        if (!run.out().cal_fail || !run.out().park || gate_opened_after(logic, requested))
            return {false, "calibration failure not held under standby"};
        return {true, "calibration failure held, gate closed"};
    }

    bool parked = run.run_until([&] { return logic.state() == STANDBY && run.out().park; }, scenario_limit);
    if (!parked)
        return {false, std::string("no standby, ended in ") + state_names[logic.state()]};
    double park_at = logic.park_rises.empty() ? run.model().time() : logic.park_rises.back().time;
    if (gate_opened_after(logic, requested + 3 * run.period()))
        return {false, "gate opened after standby was requested"};
    double closed_at = logic.gate_closes.empty() ? -1 : logic.gate_closes.back().time;
    if (closed_at > park_at - 7 * run.period())
        return {false, "parked before the gate had closed"};

    logic.force_standby = 0;
    bool ready = run.run_until([&] { return run.out().ready; }, 3750);
    std::string detail = format("parked %.1f us after the request", (park_at - requested) / us);
    if (!ready || !logic.lost_rises.empty())
        return {false, detail + ", no clean wake"};
    return {true, detail};
}

// Holds the logic's fb input low once the run is in a state, or a given number of periods before
// the state ends, and drives standby and wake where the state needs them.
Result fb_stop(const dpc::LoopParams& params, int target, int before_end = 0, bool relock = false)
{
    Run run(params, scenario_channel(target));
    auto& logic = run.logic();
    int length = target == WAKE_LOCK ? 512 : 0;
    bool lost_seen = false;
    bool hit = false;
    double stop_at = -1;
    logic.on_ref = [&](ProbedLogic& l) {
        if (!hit && l.state() == target && l.ref_rises > 4 && (!relock || lost_seen) &&
            (before_end == 0 || l.timer() >= length - before_end)) {
            hit = true;
            stop_at = l.now();
            l.stop_fb = true;
        }
    };
    auto drive = [&] {
        if (relock) {
            if (!lost_seen && logic.state() == RUN && run.out().ready) {
                run.model().stop_reference();
                run.run(12 * run.period());
                run.model().start_reference();
                lost_seen = !logic.lost_rises.empty();
            }
        } else {
            steer(run, target);
        }
        return hit;
    };
    if (!run.run_until(drive, scenario_limit, 20 * ns))
        return {false, std::string("state ") + state_names[target] + " not reached"};

    // a stop in close is seen on the wake that follows
    run.run_until([&] {
        if (logic.state() == STANDBY)
            logic.force_standby = 0;
        return run.out().cal_fail;
    }, 2000);
    run.run_periods(50);

    double expected = stop_at;
    for (const Event& fall : logic.restart_falls)
        if (fall.time > stop_at && expected == stop_at)
            expected = fall.time;
    if (logic.fail_rises.empty())
        return {false, std::string("no cal_fail, ended in ") + state_names[logic.state()]};
    double latency = (logic.fail_rises.front().time - expected) / run.period();
    std::string detail = format("cal_fail %.1f periods after fb was due, ", latency) + state_names[logic.state()];
    if (latency > 72)
        return {false, detail + ", flagged late"};
    if (gate_opened_after(logic, stop_at + run.period() / 2))
        return {false, detail + ", gate opened"};
    double closed = logic.gate_closes.empty() ? -1 : logic.gate_closes.back().time;
    if (run.out().gate_en || closed > logic.fail_rises.front().time)
        return {false, detail + ", gate not closed with cal_fail"};
    if (logic.state() != FAIL || !run.out().park)
        return {false, detail + ", not parked in fail"};
    return {true, detail};
}

struct Case {
    std::string name;
    std::function<Result()> body;
};

}

int main(int argc, char** argv)
{
    std::string folder = "tests/cases/model";
    std::string loop_path = "tests/cases/logic/stimulus_loop.params";
    std::string corner_path;
    std::string only;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--params-dir" && i + 1 < argc)
            folder = argv[++i];
        else if (arg == "--stimulus" && i + 1 < argc)
            loop_path = argv[++i];
        else if (arg == "--corner" && i + 1 < argc)
            corner_path = argv[++i];
        else if (arg == "--only" && i + 1 < argc)
            only = argv[++i];
        else {
            std::fprintf(stderr, "usage: logic_bench [--params-dir DIR] [--stimulus FILE] [--corner FILE] [--only NAME]\n");
            return 2;
        }
    }

    // With --corner every case runs on that one fitted file, in place of the three corner files
    // and the stimulus. A corner whose parameter file is missing fails its cases when they run.
    std::vector<std::pair<std::string, std::string>> files;
    if (corner_path.empty()) {
        for (const char* corner : {"typ", "slow", "fast"})
            files.emplace_back(corner, folder + "/" + corner + ".params");
    } else {
        files.emplace_back("fitted", corner_path);
        loop_path = corner_path;
    }
    std::vector<std::pair<std::string, std::shared_ptr<dpc::LoopParams>>> corners;
    for (const auto& [corner, path] : files) {
        std::shared_ptr<dpc::LoopParams> params;
        try {
            params = std::make_shared<dpc::LoopParams>(dpc::load_params(path));
        } catch (const std::exception& error) {
            std::fprintf(stderr, "logic_bench: %s\n", error.what());
        }
        corners.emplace_back(corner, params);
    }
    auto need = [](const std::shared_ptr<dpc::LoopParams>& params) -> const dpc::LoopParams& {
        if (!params)
            throw std::runtime_error("parameter file missing or unreadable");
        return *params;
    };

    // the function cases run on one loop that can lock
    std::shared_ptr<dpc::LoopParams> loop;
    try {
        loop = std::make_shared<dpc::LoopParams>(dpc::load_params(loop_path));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
    }

    std::vector<Case> cases;
    for (const auto& [corner, params] : corners) {
        auto p = params;
        cases.push_back({"cold_start_" + corner + "_low", [p, need] { return cold_start(need(p), {29, 18351}); }});
        cases.push_back({"cold_start_" + corner + "_mid", [p, need] { return cold_start(need(p), {30, 0}); }});
        cases.push_back({"cold_start_" + corner + "_high", [p, need] { return cold_start(need(p), {30, 47185}); }});
    }
    auto t = loop;
    cases.push_back({"bank_edge_low", [t, need] { return bank_edge(need(t), false); }});
    cases.push_back({"bank_edge_high", [t, need] { return bank_edge(need(t), true); }});
    cases.push_back({"invalid_integer_28", [t, need] { return expect_cal_fail(need(t), {28, 32768}); }});
    cases.push_back({"invalid_integer_31", [t, need] { return expect_cal_fail(need(t), {31, 0}); }});
    cases.push_back({"above_30_72", [t, need] { return expect_cal_fail(need(t), {30, 47186}); }});
    cases.push_back({"below_29_28", [t, need] { return expect_cal_fail(need(t), {29, 18350}); }});
    cases.push_back({"integer_29", [t, need] { return expect_cal_fail(need(t), {29, 0}); }});
    for (double counts : {2.0, 0.5}) {
        std::string size = counts > 1 ? "_two_counts" : "_half_count";
        for (int lower : {37, 36}) {
            std::string order = lower % 2 ? "search_lower_first" : "search_upper_first";
            for (bool upper : {true, false})
                cases.push_back({order + (upper ? "_upper_nearer" : "_lower_nearer") + size,
                                 [t, need, lower, upper, counts] { return search_pair(need(t), lower, upper, counts); }});
        }
    }
    cases.push_back({"trim_frozen", [t, need] { return trim_frozen(need(t), {30, 8192}); }});
    cases.push_back({"trim_frozen_quarter", [t, need] { return trim_frozen(need(t), {30, 16384}); }});
    cases.push_back({"trim_frozen_half", [t, need] { return trim_frozen(need(t), {30, 32768}); }});
    cases.push_back({"trim_without_reversal", [t, need] { return trim_without_reversal(need(t)); }});
    cases.push_back({"near_integer_1_1024", [t, need] { return near_integer(need(t)); }});
    cases.push_back({"pairing_long_dtc_step", [t, need] { return pairing(need(t), 1.4); }});
    cases.push_back({"pairing_short_dtc_step", [t, need] { return pairing(need(t), 0.76); }});
    for (int phase = 0; phase < 4; ++phase) {
        cases.push_back({"ref_stop_phase_" + std::to_string(phase), [t, need, phase] { return watchdog_phase(need(t), phase); }});
        cases.push_back({"wake_park_phase_" + std::to_string(phase), [t, need, phase] { return wake_phase(need(t), phase); }});
    }
    for (int state : {SEARCH, ALIGN, LOCK, SWAP, COARSE, TRIM, LMS, UNSWAP, CHECK, RELEASE, RUN, CLOSE, WAKE,
                      WAKE_ALIGN, WAKE_LOCK})
        cases.push_back({std::string("fb_stop_in_") + state_names[state], [t, need, state] { return fb_stop(need(t), state); }});
    cases.push_back({"fb_stop_late_in_wake_lock", [t, need] { return fb_stop(need(t), WAKE_LOCK, 30); }});
    cases.push_back({"fb_stop_in_relock", [t, need] { return fb_stop(need(t), WAKE, 0, true); }});
    for (int state = 0; state < STATE_COUNT; ++state) {
        cases.push_back({std::string("reset_in_") + state_names[state], [t, need, state] { return reset_in_state(need(t), state); }});
        cases.push_back({std::string("standby_in_") + state_names[state], [t, need, state] { return standby_in_state(need(t), state); }});
    }

    // Listed misses are printed and counted apart, and do not fail the bench. Each of the two
    // counts of the search's final pair can be one fb edge out, so distances half a count apart
    // are ordered by where the window edges fall.
    const std::vector<std::string> listed = {
        "search_lower_first_upper_nearer_half_count", "search_lower_first_lower_nearer_half_count",
        "search_upper_first_upper_nearer_half_count", "search_upper_first_lower_nearer_half_count",
    };

    int failures = 0;
    int listed_misses = 0;
    int ran = 0;
    for (const Case& c : cases) {
        if (!only.empty() && c.name.find(only) == std::string::npos)
            continue;
        ++ran;
        Result result;
        try {
            result = c.body();
        } catch (const std::exception& error) {
            std::fprintf(stderr, "logic_bench: case %s could not run: %s\n", c.name.c_str(), error.what());
            return 1;
        }
        bool known = std::find(listed.begin(), listed.end(), c.name) != listed.end();
        if (!result.pass && known)
            ++listed_misses;
        else if (!result.pass)
            ++failures;
        std::printf("%s %s: %s\n", result.pass ? "pass" : known ? "listed miss" : "miss", c.name.c_str(),
                    result.detail.c_str());
        std::fflush(stdout);
    }
    if (ran == 0) {
        std::fprintf(stderr, "logic_bench: no case matches %s\n", only.c_str());
        return 1;
    }
    std::printf("listed_misses = %d\n", listed_misses);
    std::printf("failures = %d\n", failures);
    return 0;
}
