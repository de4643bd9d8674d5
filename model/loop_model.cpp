#include "loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace dpc {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

}

class LoopCore {
public:
    LoopCore(const LoopParams& params, std::unique_ptr<Logic> logic)
        : params_(params), logic_(std::move(logic)), filter_{params.r, params.c1, params.c2}
    {
        state_.vctrl = state_.zero = params_.preset();
        period_ = params_.t_ref();
        origin_ = period_ / 4;
        next_ref_rise_ = origin_;

        // Verilator sees no edge on an input that is already high at its first evaluation, so
        // por rises after one evaluation with it low to clear the asynchronous flops
        inputs_.por = false;
        evaluate();
        inputs_.por = true;
        evaluate();
    }

    LoopParams params_;
    std::unique_ptr<Logic> logic_;
    LogicInputs inputs_;
    LogicOutputs outputs_;
    Filter filter_;
    FilterState state_;
    double t_ = 0;
    double period_;

    // oscillator and MMD
    bool running_ = false;
    double osc_on_at_ = never;
    double phase_ = 0;
    bool counting_ = false;
    bool boundary_pending_ = false;
    double boundary_ = 0;
    double fb_rise_at_ = never;
    double fb_fall_at_ = never;
    double fb_dtc_rise_at_ = never;
    int dtc_register_ = 0;

    // reference and its divider
    bool ref_running_ = true;
    long ref_index_ = 0;
    double origin_;
    double next_ref_rise_;
    double next_ref_fall_ = never;
    int tog_count_ = 0;

    // PFD and pump
    bool up_ = false;
    bool dn_ = false;
    double up_at_ = 0;
    double dn_at_ = 0;
    bool pulse_connected_ = false;
    double pfd_reset_at_ = never;
    double bias_from_ = never;

    // phase error pairing
    double last_ref_ = -never;
    double last_ref_phase_ = 0;
    bool ref_paired_ = true;
    double last_fb_dtc_ = -never;
    double error_ = 0;
    double error_at_ = -never;
    bool recording_ = false;
    std::vector<EdgeRecord> edges_;

    // pump

    bool connected() const { return !outputs_.iso && !outputs_.cp_hiz && !outputs_.preset; }

    double bias_scale() const
    {
        if (outputs_.park || t_ < bias_from_)
            return 0;
        if (params_.bias_on <= 0)
            return 1;
        return -std::expm1(-(t_ - bias_from_) * std::log(100.0) / params_.bias_on);
    }

    // the transient gain shared between the two sides in the ratio of their currents
    double side_current(bool sink) const
    {
        double v = state_.vctrl;
        double mid = (params_.up_current(outputs_.icp, params_.pump_vctrl[1]) +
                      params_.down_current(outputs_.icp, params_.pump_vctrl[1])) / 2;
        double side = sink ? params_.up_current(outputs_.icp, v) : params_.down_current(outputs_.icp, v);
        return params_.charge_gain(outputs_.icp) * side / mid;
    }

    double filter_current() const
    {
        if (outputs_.iso)
            return params_.leak_standby;
        double current = params_.leak_lock;
        if (connected()) {
            double scale = bias_scale();
            if (up_)
                current -= side_current(true) * scale;
            if (dn_)
                current += side_current(false) * scale;
        }
        return current;
    }

    // state over an interval of constant current

    struct Step {
        FilterState state;
        double phase;
    };

    Step trial(double dt) const
    {
        Step step{state_, phase_};
        double v0 = state_.vctrl;
        double integral = v0 * dt;
        if (!outputs_.preset) {
            FilterAdvance advance = advance_filter(filter_, state_, filter_current(), dt);
            step.state = advance.end;
            integral = advance.vctrl_integral;
        }
        if (running_) {
            double f = params_.frequency(outputs_.band, v0);
            double k = params_.gain(outputs_.band, v0);
            step.phase += f * dt + k * (integral - v0 * dt);
        }
        return step;
    }

    void commit(double to)
    {
        Step step = trial(to - t_);
        state_ = step.state;
        state_.vctrl = std::clamp(state_.vctrl, 0.0, params_.vdd);
        phase_ = step.phase;
        t_ = to;
    }

    // time at which the phase reaches the boundary, within dt
    double crossing(double dt) const
    {
        double low = 0, high = dt;
        double guess = (boundary_ - phase_) / params_.frequency(outputs_.band, state_.vctrl);
        for (int i = 0; i < 100 && high - low > 1e-17; ++i) {
            double at = (guess > low && guess < high) ? guess : (low + high) / 2;
            Step step = trial(at);
            double miss = step.phase - boundary_;
            (miss < 0 ? low : high) = at;
            guess = at - miss / params_.frequency(outputs_.band, step.state.vctrl);
        }
        return high;
    }

    // logic

    void evaluate()
    {
        LogicOutputs before = outputs_;
        outputs_ = logic_->evaluate(inputs_);
        react(before);
    }

    void react(const LogicOutputs& before)
    {
        if (outputs_.park && !before.park) {
            running_ = false;
            osc_on_at_ = never;
            bias_from_ = never;
            cancel_division();
        }
        if (!outputs_.park && before.park) {
            osc_on_at_ = t_ + params_.osc_start;
            bias_from_ = t_;
        }
        if (outputs_.mmd_restart && !before.mmd_restart) {
            counting_ = false;
            cancel_division();
        }
        if (!outputs_.mmd_restart && before.mmd_restart) {
            counting_ = true;
            arm_division();
        }
        if (outputs_.preset)
            state_.vctrl = state_.zero = params_.preset();
        if (outputs_.refdiv_rst) {
            tog_count_ = 0;
            inputs_.tog = false;
        }
    }

    void cancel_division()
    {
        boundary_pending_ = false;
        fb_rise_at_ = never;
    }

    void arm_division()
    {
        if (running_ && counting_ && !boundary_pending_ && fb_rise_at_ == never) {
            boundary_ = phase_ + 28 + outputs_.ratio_sel;
            boundary_pending_ = true;
        }
    }

    // events

    void on_boundary()
    {
        boundary_pending_ = false;
        fb_rise_at_ = t_ + params_.fb_delay;
    }

    void on_fb_rise()
    {
        fb_rise_at_ = never;
        inputs_.fb = true;
        evaluate();
        fb_fall_at_ = t_ + params_.fb_high;
        fb_dtc_rise_at_ = t_ + params_.dtc_delay[dtc_register_];

        // the ratio read after the fb edge sets the division cycle already under way
        if (counting_ && running_) {
            boundary_ += 28 + outputs_.ratio_sel;
            boundary_pending_ = true;
        }
    }

    void on_fb_fall()
    {
        fb_fall_at_ = never;
        inputs_.fb = false;
        evaluate();
        dtc_register_ = outputs_.dtc_code;
    }

    void on_fb_dtc_rise()
    {
        fb_dtc_rise_at_ = never;
        last_fb_dtc_ = t_;
        pfd_event(false);
        if (!ref_paired_ && t_ - last_ref_ < period_ / 2)
            pair(last_ref_, last_ref_phase_);
    }

    void on_ref_rise()
    {
        ++ref_index_;
        next_ref_fall_ = t_ + period_ / 2;
        next_ref_rise_ = ref_running_ ? t_ + period_ : never;
        if (ref_index_ == 3)
            inputs_.por = false;

        inputs_.ref_clk = true;
        if (!outputs_.refdiv_rst && ++tog_count_ == 4) {
            tog_count_ = 0;
            inputs_.tog = !inputs_.tog;
        }
        evaluate();
        pfd_event(true);

        last_ref_ = t_;
        last_ref_phase_ = phase_;
        ref_paired_ = false;
        if (t_ - last_fb_dtc_ < period_ / 2)
            pair(last_ref_, last_ref_phase_);
    }

    // the sampler decides at the ref rise and its retimed output moves on the ref fall
    void on_ref_fall()
    {
        next_ref_fall_ = never;
        inputs_.ref_clk = false;
        double lead = last_fb_dtc_ - last_ref_;
        inputs_.bbpd_q = lead < params_.sampler_offset && -lead < params_.fb_high;
        evaluate();
    }

    void pfd_event(bool reference)
    {
        if (reference && !up_)
            up_at_ = t_;
        if (!reference && !dn_)
            dn_at_ = t_;
        if (reference)
            up_ = true;
        else
            dn_ = true;
        if (up_ && dn_ && pfd_reset_at_ == never) {
            pfd_reset_at_ = t_ + params_.pfd_overlap;
            pulse_connected_ = connected();
        }
    }

    // charge the pulses do not explain, as measured at zero phase error, lands at the reset
    void on_pfd_reset()
    {
        pfd_reset_at_ = never;
        if (pulse_connected_ && connected()) {
            double v = state_.vctrl;
            double pulses = (side_current(false) - side_current(true)) * params_.pfd_overlap;
            double extra = params_.zero_phase_charge(outputs_.icp, outputs_.trim, v) - pulses;

            // the table's charge for this error in place of what the lone pulse gave at the held gain
            if (params_.has_step_charge()) {
                double error = dn_at_ - up_at_;
                double alone = error > 0 ? -side_current(true) * error : -side_current(false) * error;
                extra += params_.cycle_charge(outputs_.icp, v, error) - params_.cycle_charge(outputs_.icp, v, 0) - alone;
            }
            state_.vctrl += extra * bias_scale() / params_.c2;
        }
        up_ = dn_ = false;
    }

    void on_osc_start()
    {
        osc_on_at_ = never;
        running_ = true;
        arm_division();
    }

    void pair(double t_ref, double phase)
    {
        ref_paired_ = true;
        error_ = last_fb_dtc_ - t_ref;
        error_at_ = t_ref;
        if (recording_)
            edges_.push_back({t_ref, error_, phase});
    }

    // main loop

    void run_until(double end)
    {
        while (t_ < end) {
            double next = std::min({end, next_ref_rise_, next_ref_fall_, fb_rise_at_, fb_fall_at_, fb_dtc_rise_at_,
                                    pfd_reset_at_, osc_on_at_});
            bool boundary = false;
            if (boundary_pending_ && running_) {
                Step step = trial(next - t_);
                if (step.phase >= boundary_) {
                    next = t_ + crossing(next - t_);
                    boundary = true;
                }
            }
            commit(next);

            if (boundary)
                on_boundary();
            if (t_ >= fb_fall_at_)
                on_fb_fall();
            if (t_ >= fb_rise_at_)
                on_fb_rise();
            if (t_ >= fb_dtc_rise_at_)
                on_fb_dtc_rise();
            if (t_ >= next_ref_rise_)
                on_ref_rise();
            if (t_ >= next_ref_fall_)
                on_ref_fall();
            if (t_ >= pfd_reset_at_)
                on_pfd_reset();
            if (t_ >= osc_on_at_)
                on_osc_start();
        }
    }
};

LoopModel::LoopModel(const LoopParams& params, std::unique_ptr<Logic> logic)
    : core_(std::make_unique<LoopCore>(params, std::move(logic)))
{
}

LoopModel::~LoopModel() = default;

void LoopModel::set_enable(bool enable) { core_->inputs_.enable = enable; }
void LoopModel::set_standby(bool standby) { core_->inputs_.standby = standby; }

void LoopModel::set_channel(int integer, int fraction)
{
    core_->inputs_.chan_int = integer & 0x1f;
    core_->inputs_.chan_frac = fraction & 0xffff;
}

void LoopModel::stop_reference()
{
    core_->ref_running_ = false;
    core_->next_ref_rise_ = never;
}

void LoopModel::start_reference()
{
    LoopCore& core = *core_;
    if (core.ref_running_)
        return;
    core.ref_running_ = true;
    double periods = std::ceil((core.t_ - core.origin_) / core.period_ + 1e-9);
    core.next_ref_rise_ = core.origin_ + periods * core.period_;
}

void LoopModel::force_vctrl(double vctrl)
{
    core_->state_.vctrl = core_->state_.zero = vctrl;
}

void LoopModel::step_reference(double seconds)
{
    if (core_->next_ref_rise_ != never)
        core_->next_ref_rise_ += seconds;
    core_->origin_ += seconds;
}

void LoopModel::run(double seconds) { core_->run_until(core_->t_ + seconds); }
void LoopModel::run_cycles(long reference_periods) { run(reference_periods * core_->period_); }

double LoopModel::time() const { return core_->t_; }
const LogicOutputs& LoopModel::outputs() const { return core_->outputs_; }
double LoopModel::phase_error() const { return core_->error_; }
bool LoopModel::phase_error_valid() const { return core_->t_ - core_->error_at_ < 2 * core_->period_; }
double LoopModel::vctrl() const { return core_->state_.vctrl; }

void LoopModel::record_edges(bool on) { core_->recording_ = on; }
const std::vector<EdgeRecord>& LoopModel::edges() const { return core_->edges_; }
void LoopModel::clear_edges() { core_->edges_.clear(); }
const LoopParams& LoopModel::params() const { return core_->params_; }

}
