#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dpc {

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int band_count = 64;
constexpr int dtc_codes = 128;

// units as written in the file, converted to SI on load
struct LoopParams {
    std::string path;
    std::string corner;
    double f_ref = 0;
    double vdd = 0;

    std::vector<double> fout_vctrl;
    std::map<int, std::vector<double>> fout;

    double fb_delay = 0;
    double fb_high = 0;
    std::array<double, dtc_codes> dtc_delay{};

    int pump_code = 0;
    std::array<double, 3> pump_vctrl{};
    std::array<double, 3> pump_up{};
    std::array<double, 3> pump_dn{};
    double pump_gain = 0;
    double pfd_overlap = 0;
    int trim_code = 0;
    std::array<double, 3> zero_charge{};
    double trim_step = 0;

    double leak_lock = 0;
    double leak_standby = 0;
    double bias_on = 0;
    double osc_start = 0;

    double r = 0;
    double c1 = 0;
    double c2 = 0;

    double sampler_offset = 0;
    double loop_delay = 0;

    // optional: net charge of one reference cycle into the connected filter against the phase
    // error, at pump_code and trim_code; one row for each control voltage
    std::vector<double> step_error;
    std::map<double, std::vector<double>> step_charge;

    double t_ref() const { return 1.0 / f_ref; }
    double window_low() const { return 0.3; }
    double window_high() const { return vdd - 0.3; }
    double preset() const { return vdd / 2; }
    double lowest_band() const { return fout.begin()->first; }
    double highest_band() const { return fout.rbegin()->first; }

    // output (/2) frequency and its slope in vctrl
    double frequency(int band, double vctrl) const;
    double gain(int band, double vctrl) const;
    double oscillator_gain(int band, double vctrl) const { return 2 * gain(band, vctrl); }

    // pump figures at a code, scaled from the measured code by the DAC ratio
    double pump_scale(int icp) const;
    double up_current(int icp, double vctrl) const;
    double down_current(int icp, double vctrl) const;
    double charge_gain(int icp) const;
    double zero_phase_charge(int icp, int trim, double vctrl) const;

    // charge of a cycle at a phase error and its slope through zero; without the table these
    // fall back to the held-vctrl gain
    bool has_step_charge() const { return !step_error.empty(); }
    double cycle_charge(int icp, double vctrl, double error) const;
    double small_signal_gain(int icp, double vctrl) const;
};

double pump_dac(int icp);

// the oscillator's keys alone (corner, f_ref_mhz, vdd_v, fout_vctrl_v, fout_mhz) serve the lock
// point; with ParamScope::bands the other keys may be missing and are read as numbers only
enum class ParamScope { whole, bands };

LoopParams load_params(const std::string& path, ParamScope scope = ParamScope::whole);

}
