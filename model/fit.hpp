#pragma once

#include "table.hpp"

#include <iosfwd>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dpc::fit {

struct FitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using Table = Columns<FitError>;

Table read_table(const std::string& path);

// "name = value" lines of an ngspice log
std::map<std::string, double> read_figures(const std::string& path);

// "key value ..." lines of a parameter file
std::map<std::string, std::vector<double>> read_params(const std::string& path);

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, bool rising);
double value_at(const std::vector<double>& time, const std::vector<double>& value, double t);
double integral(const std::vector<double>& time, const std::vector<double>& value,
                double from, double to);

// frequency of a tank trace, raw and with the trapezoidal rule's phase lag removed
struct Frequency {
    double raw_hz;
    double hz;
    std::size_t cycles;
};
Frequency tank_frequency(const std::vector<double>& time, const std::vector<double>& tank,
                         double from, double to);
double trap_corrected(double raw_hz, const std::vector<double>& steps);

struct BandPoint {
    int band;
    double vctrl;
    double hz;
};

struct BandTable {
    std::vector<double> vctrl;
    std::vector<std::vector<double>> hz;  // [band][point], oscillator frequency
    double spread_ppm;                    // disagreement of the reference bands' tuning, at band 32
};
BandTable fit_bands(const std::vector<BandPoint>& points, double preset);
void shift_bands(BandTable& table, int band, double vctrl, double measured_hz);
double band_frequency(const BandTable& table, int band, double vctrl);

struct Chain {
    Frequency frequency;
    double fb_delay_ps;
    double fb_high_ns;
    int fb_high_periods;
};
Chain fit_chain(const Table& wave, double vdd, double restart);

// time from the release of park until the tank holds 90 % of its final swing
double oscillator_start(const Table& wave, double park_release);

std::vector<double> fit_dtc(const Table& wave, double vdd, std::size_t first, std::size_t codes);

struct ChargeRun {
    double vctrl;
    int code;
    std::vector<double> offset_ps;
    std::vector<double> charge_fc;
    std::vector<double> moment_fc_ps;  // first moment of the current about the reference edge
    std::vector<double> up_ps;
    std::vector<double> dn_ps;
};
ChargeRun charge_run(const Table& wave, double vdd, double vctrl, int code, double period);

struct Pump {
    std::vector<double> vctrl;
    double gain_fc_per_ps;
    double overlap_ps;
    double response_ps;
    int trim_code;
    std::vector<double> zero_charge_fc;
    double trim_step_fc;
};
Pump fit_pump(const std::vector<ChargeRun>& runs, std::size_t zero_first, std::size_t zero_count,
              std::size_t probe_late, std::size_t probe_early);

double trim_null(const std::vector<double>& vctrl, const std::vector<double>& zero_charge_fc,
                 int trim_code, double trim_step_fc, double at, int codes);

// trim that nulls the zero-phase charge of runs made at one control voltage and pump code; the
// lowest code is fit_pump's base, so its run carries the gain probes
double trim_at_run(const Pump& pump, int codes);

double settle_time(const std::vector<double>& time, const std::vector<double>& current,
                   double release, double tolerance, double tail);

// charge of each reference cycle into the free filter, C1 times the change of the zero node plus
// C2 times the change of vctrl, against the cycle's phase error
struct StepRun {
    double vctrl;
    std::vector<double> error_ps;
    std::vector<double> charge_fc;
};
StepRun step_run(const Table& wave, double vdd, double vctrl, double period, double c1, double c2);

// one table row a run: the mean charge at each probe error and at zero error, the first cycle
// left out as it settles from the initial conditions
struct StepTable {
    std::vector<double> error_ps;
    std::vector<double> vctrl;
    std::vector<std::vector<double>> charge_fc;
};
StepTable fit_step(const std::vector<StepRun>& runs, double zero_ps);

struct Filter {
    double r_ohm;
    double c1_f;
    double c2_f;
    double leak_s;
    double residual;
};
Filter fit_filter(const Table& admittance, double f_low, double f_high);

struct Sampler {
    double offset_ps;
    double hysteresis_ps;
};
Sampler fit_sampler(const Table& wave, double vdd, std::size_t warm, std::size_t sweeps, double sample_after);

struct Preset {
    double vctrl;
    double slope_hz_per_v;
};
Preset preset_vctrl(std::vector<std::pair<double, double>> points, double target_hz);

// a band's gain in a parameter file's table, read as the loop model reads it, against the gain of
// two runs of the oscillator (vctrl, Hz)
struct BandGain {
    double table_hz_per_v;
    double measured_hz_per_v;
    double ratio;
};
BandGain band_gain(const std::map<std::string, std::vector<double>>& params, const std::string& path, int band,
                   std::vector<std::pair<double, double>> points);

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
