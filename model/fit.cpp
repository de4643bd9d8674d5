#include "fit.hpp"
#include "refspur.hpp"
#include "spline.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <ostream>
#include <set>
#include <sstream>

namespace dpc::fit {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string number_text(double value, const char* format = "%.9g")
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

bool parse_double(const std::string& token, double* value)
{
    if (token.empty())
        return false;
    errno = 0;
    char* stop = nullptr;
    *value = std::strtod(token.c_str(), &stop);
    return *stop == '\0' && errno != ERANGE && std::isfinite(*value);
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

std::string where(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line) + ": ";
}

double mean(const std::vector<double>& values)
{
    double sum = 0.0;
    for (double value : values)
        sum += value;
    return sum / static_cast<double>(values.size());
}

// index of the first sample at or after t
std::size_t lower_index(const std::vector<double>& time, double t)
{
    return static_cast<std::size_t>(std::lower_bound(time.begin(), time.end(), t) - time.begin());
}

double first_after(const std::vector<double>& edges, double t, double limit)
{
    auto found = std::upper_bound(edges.begin(), edges.end(), t);
    if (found == edges.end() || *found >= limit)
        return NAN;
    return *found;
}

double last_before(const std::vector<double>& edges, double t)
{
    auto found = std::lower_bound(edges.begin(), edges.end(), t);
    if (found == edges.begin())
        return NAN;
    return *(found - 1);
}

// the edge of `edges` nearest to t, within reach
double nearest(const std::vector<double>& edges, double t, double reach)
{
    double best = NAN;
    for (double edge : edges)
        if (std::fabs(edge - t) <= reach && (std::isnan(best) || std::fabs(edge - t) < std::fabs(best - t)))
            best = edge;
    return best;
}

}

// tables

Table read_table(const std::string& path)
{
    return read_columns<FitError>(path);
}

std::map<std::string, double> read_figures(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw FitError("cannot read " + path);
    std::map<std::string, double> figures;
    std::string line;
    while (std::getline(file, line)) {
        std::vector<std::string> words = split(line);
        if (words.size() != 3 || words[1] != "=")
            continue;
        double value;
        if (!parse_double(words[2], &value))
            throw FitError(path + ": '" + words[0] + "' has no number");
        figures[words[0]] = value;
    }
    return figures;
}

std::map<std::string, std::vector<double>> read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw FitError("cannot read " + path);
    std::map<std::string, std::vector<double>> params;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        std::vector<std::string> words = split(line);
        if (words.empty() || words[0] == "corner")
            continue;
        std::vector<double>& values = params[words[0]];
        for (std::size_t i = 1; i < words.size(); ++i) {
            double value;
            if (!parse_double(words[i], &value))
                throw FitError(where(path, number) + "'" + words[i] + "' is not a number");
            values.push_back(value);
        }
    }
    return params;
}

// waveform arithmetic

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, bool rising)
{
    std::vector<double> edges;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double before = value[i - 1] - level;
        double after = value[i] - level;
        bool crossed = rising ? (before < 0.0 && after >= 0.0) : (before > 0.0 && after <= 0.0);
        if (crossed && time[i] > time[i - 1])
            edges.push_back(time[i - 1] + (time[i] - time[i - 1]) * before / (before - after));
    }
    return edges;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (t < time.front() || t > time.back())
        throw FitError("time " + number_text(t) + " s is outside the record");
    std::size_t i = lower_index(time, t);
    if (i == 0)
        return value[0];
    double span = time[i] - time[i - 1];
    if (span <= 0.0)
        return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span;
}

double integral(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (from < time.front() || to > time.back() || !(from < to))
        throw FitError("integration window " + number_text(from) + " to " + number_text(to) +
                       " s is outside the record");
    double sum = 0.0;
    double t_last = from;
    double v_last = value_at(time, value, from);
    for (std::size_t i = lower_index(time, from); i < time.size() && time[i] < to; ++i) {
        sum += 0.5 * (value[i] + v_last) * (time[i] - t_last);
        t_last = time[i];
        v_last = value[i];
    }
    sum += 0.5 * (value_at(time, value, to) + v_last) * (to - t_last);
    return sum;
}

// oscillator

double trap_corrected(double raw_hz, const std::vector<double>& steps)
{
    // the trapezoidal rule advances an undamped tank by 2 atan(w h / 2) a step instead of w h
    double span = 0.0;
    for (double step : steps)
        span += step;
    if (!(raw_hz > 0.0) || !(span > 0.0))
        throw FitError("no frequency to correct");
    double target = 2.0 * pi * raw_hz;
    double omega = target;
    for (int iteration = 0; iteration < 50; ++iteration) {
        double phase = 0.0;
        for (double step : steps)
            phase += 2.0 * std::atan(0.5 * omega * step);
        double next = omega * target / (phase / span);
        bool done = std::fabs(next - omega) < 1e-12 * omega;
        omega = next;
        if (done)
            break;
    }
    return omega / (2.0 * pi);
}

Frequency tank_frequency(const std::vector<double>& time, const std::vector<double>& tank,
                         double from, double to)
{
    std::vector<double> edges;
    for (double edge : crossings(time, tank, 0.0, true))
        if (edge >= from && edge <= to)
            edges.push_back(edge);
    if (edges.size() < 4)
        throw FitError("the tank makes " + std::to_string(edges.size()) + " rising crossings between " +
                       number_text(from) + " and " + number_text(to) + " s, so it does not oscillate");

    Frequency frequency;
    frequency.cycles = edges.size() - 1;
    frequency.raw_hz = static_cast<double>(frequency.cycles) / (edges.back() - edges.front());

    std::vector<double> steps;
    for (std::size_t i = lower_index(time, edges.front()); i < time.size() && time[i] <= edges.back(); ++i)
        if (i > 0 && time[i] > time[i - 1])
            steps.push_back(time[i] - time[i - 1]);
    frequency.hz = trap_corrected(frequency.raw_hz, steps);
    return frequency;
}

BandTable fit_bands(const std::vector<BandPoint>& points, double preset)
{
    constexpr int bands = 64;
    auto same = [](double a, double b) { return std::fabs(a - b) < 1e-9; };

    BandTable table;
    for (const BandPoint& point : points) {
        if (point.band < 0 || point.band >= bands)
            throw FitError("band " + std::to_string(point.band) + " is outside 0 to 63");
        if (!(point.hz > 0.0))
            throw FitError("band " + std::to_string(point.band) + " has no frequency");
        if (std::none_of(table.vctrl.begin(), table.vctrl.end(), [&](double v) { return same(v, point.vctrl); }))
            table.vctrl.push_back(point.vctrl);
    }
    std::sort(table.vctrl.begin(), table.vctrl.end());
    if (table.vctrl.size() < 2)
        throw FitError("the band table needs at least two control voltages");

    std::size_t middle = table.vctrl.size();
    for (std::size_t j = 0; j < table.vctrl.size(); ++j)
        if (same(table.vctrl[j], preset))
            middle = j;
    if (middle == table.vctrl.size())
        throw FitError("no band was run at the preset " + number_text(preset) + " V");

    // measured inverse squares, NAN where a band was not run
    std::vector<std::vector<double>> inverse(bands, std::vector<double>(table.vctrl.size(), NAN));
    for (const BandPoint& point : points) {
        std::size_t j = 0;
        while (!same(table.vctrl[j], point.vctrl))
            ++j;
        if (!std::isnan(inverse[point.band][j]))
            throw FitError("band " + std::to_string(point.band) + " at " + number_text(point.vctrl) +
                           " V is given twice");
        inverse[point.band][j] = 1.0 / (point.hz * point.hz);
    }

    std::vector<int> references;
    for (int band = 0; band < bands; ++band) {
        if (std::isnan(inverse[band][middle]))
            throw FitError("band " + std::to_string(band) + " was not run at the preset");
        if (std::none_of(inverse[band].begin(), inverse[band].end(), [](double x) { return std::isnan(x); }))
            references.push_back(band);
    }
    if (references.empty() || references.front() != 0 || references.back() != bands - 1)
        throw FitError("bands 0 and 63 must be run at every control voltage");

    // the varactor adds the same capacitance to every band, so a band's inverse square moves
    // with vctrl like that of the reference bands beside it
    table.spread_ppm = 0.0;
    for (std::size_t j = 0; j < table.vctrl.size(); ++j) {
        double low = INFINITY, high = -INFINITY;
        for (int reference : references) {
            double shift = (inverse[reference][j] - inverse[reference][middle]) / inverse[bands / 2][middle];
            low = std::min(low, shift);
            high = std::max(high, shift);
        }
        table.spread_ppm = std::max(table.spread_ppm, 0.5e6 * (high - low));
    }
    if (table.spread_ppm > 500.0)
        throw FitError("the reference bands tune " + number_text(table.spread_ppm, "%.0f") +
                       " ppm apart, too far to interpolate the bands between them");

    table.hz.assign(bands, std::vector<double>(table.vctrl.size()));
    for (int band = 0; band < bands; ++band) {
        auto upper = std::lower_bound(references.begin(), references.end(), band);
        int right = *upper;
        int left = (right == band) ? band : *(upper - 1);
        double weight = (right == left) ? 0.0 : static_cast<double>(band - left) / (right - left);
        for (std::size_t j = 0; j < table.vctrl.size(); ++j) {
            double value = inverse[band][j];
            if (std::isnan(value)) {
                double shift_left = inverse[left][j] - inverse[left][middle];
                double shift_right = inverse[right][j] - inverse[right][middle];
                value = inverse[band][middle] + shift_left + weight * (shift_right - shift_left);
            }
            table.hz[band][j] = 1.0 / std::sqrt(value);
        }
    }
    return table;
}

double band_frequency(const BandTable& table, int band, double vctrl)
{
    if (band < 0 || band >= static_cast<int>(table.hz.size()))
        throw FitError("band " + std::to_string(band) + " is not in the table");
    const std::vector<double>& v = table.vctrl;
    if (vctrl < v.front() - 1e-9 || vctrl > v.back() + 1e-9)
        throw FitError(number_text(vctrl) + " V is outside the band table");
    std::size_t j = 1;
    while (j + 1 < v.size() && v[j] < vctrl)
        ++j;
    double weight = (vctrl - v[j - 1]) / (v[j] - v[j - 1]);
    return table.hz[band][j - 1] + weight * (table.hz[band][j] - table.hz[band][j - 1]);
}

void shift_bands(BandTable& table, int band, double vctrl, double measured_hz)
{
    double fitted = band_frequency(table, band, vctrl);
    double shift = 1.0 / (measured_hz * measured_hz) - 1.0 / (fitted * fitted);
    for (std::vector<double>& row : table.hz)
        for (double& hz : row) {
            double value = 1.0 / (hz * hz) + shift;
            if (!(value > 0.0))
                throw FitError("the load shift leaves no frequency");
            hz = 1.0 / std::sqrt(value);
        }
}

Preset preset_vctrl(std::vector<std::pair<double, double>> points, double target_hz)
{
    if (points.size() < 2)
        throw FitError("a preset needs the oscillator at two control voltages");
    std::sort(points.begin(), points.end());
    for (std::size_t j = 1; j < points.size(); ++j)
        if (!(points[j].first > points[j - 1].first))
            throw FitError("two oscillator points at " + number_text(points[j].first) + " V");
    for (std::size_t j = 1; j < points.size(); ++j) {
        double low = points[j - 1].second - target_hz;
        double high = points[j].second - target_hz;
        if (low * high <= 0.0 && low != high) {
            Preset preset;
            preset.slope_hz_per_v = (points[j].second - points[j - 1].second) / (points[j].first - points[j - 1].first);
            preset.vctrl = points[j - 1].first - low / preset.slope_hz_per_v;
            return preset;
        }
    }
    throw FitError("the oscillator does not reach " + number_text(target_hz) + " Hz between " +
                   number_text(points.front().first) + " and " + number_text(points.back().first) + " V");
}

BandGain band_gain(const std::map<std::string, std::vector<double>>& params, const std::string& path, int band,
                   std::vector<std::pair<double, double>> points)
{
    auto vctrl_entry = params.find("fout_vctrl_v");
    auto rows_entry = params.find("fout_mhz");
    if (vctrl_entry == params.end() || rows_entry == params.end())
        throw FitError(path + ": no band table");
    const std::vector<double>& vctrl = vctrl_entry->second;
    const std::vector<double>& rows = rows_entry->second;
    if (vctrl.size() < 2)
        throw FitError(path + ": the band table needs at least two control voltages");
    for (std::size_t j = 1; j < vctrl.size(); ++j)
        if (!(vctrl[j] > vctrl[j - 1]))
            throw FitError(path + ": the band table's control voltages do not rise");
    std::size_t width = vctrl.size() + 1;
    if (rows.size() % width != 0)
        throw FitError(path + ": a band row does not have " + std::to_string(vctrl.size()) + " frequencies");

    // the loop model reads each band through a natural cubic spline, so the gain is taken the same way
    std::vector<double> hz;
    for (std::size_t row = 0; row < rows.size(); row += width)
        if (rows[row] == band) {
            if (!hz.empty())
                throw FitError(path + ": band " + std::to_string(band) + " is listed twice");
            for (std::size_t j = 1; j < width; ++j) {
                if (!(rows[row + j] > 0.0))
                    throw FitError(path + ": band " + std::to_string(band) + " has no frequency");
                hz.push_back(2e6 * rows[row + j]);
            }
        }
    if (hz.empty())
        throw FitError(path + ": band " + std::to_string(band) + " is not in the table");

    if (points.size() != 2)
        throw FitError("the band gain needs the oscillator at exactly two control voltages");
    std::sort(points.begin(), points.end());
    double span = points[1].first - points[0].first;
    if (!(span > 0.0))
        throw FitError("two oscillator points at " + number_text(points[0].first) + " V");
    for (const auto& [at, measured] : points) {
        if (at < vctrl.front() - 1e-9 || at > vctrl.back() + 1e-9)
            throw FitError(number_text(at) + " V is outside the band table");
        if (!(measured > 0.0))
            throw FitError("no oscillator frequency at " + number_text(at) + " V");
    }

    BandGain gain;
    gain.measured_hz_per_v = (points[1].second - points[0].second) / span;
    gain.table_hz_per_v = (spline(vctrl, hz, points[1].first).value - spline(vctrl, hz, points[0].first).value) / span;
    if (gain.measured_hz_per_v == 0.0)
        throw FitError("the oscillator does not tune between " + number_text(points[0].first) + " and " +
                       number_text(points[1].first) + " V");
    gain.ratio = gain.table_hz_per_v / gain.measured_hz_per_v;
    return gain;
}

// dividers and DTC

Chain fit_chain(const Table& wave, double vdd, double restart)
{
    const std::vector<double>& time = wave.column("time");
    const std::vector<double>& tank = wave.column("tank");
    const std::vector<double>& clock = wave.column("clock");
    const std::vector<double>& fb = wave.column("v(fb)");
    double end = time.back();

    // the last whole fb pulse, since the first division after restart runs from the dividers'
    // starting state
    Chain chain;
    std::vector<double> rises;
    for (double edge : crossings(time, fb, 0.5 * vdd, true))
        if (edge > restart)
            rises.push_back(edge);
    if (rises.empty())
        throw FitError(wave.path + ": fb never rises after restart, so the MMD does not divide");
    std::vector<double> falls = crossings(time, fb, 0.5 * vdd, false);
    if (std::isnan(first_after(falls, rises.front(), end)))
        throw FitError(wave.path + ": fb does not fall after its first edge");
    if (rises.size() < 2)
        throw FitError(wave.path + ": fb rises once after restart, so no division runs steadily");
    double rise = rises.back();
    double fall = first_after(falls, rise, end);
    if (std::isnan(fall)) {
        rise = rises[rises.size() - 2];
        fall = first_after(falls, rise, end);
    }
    chain.fb_high_ns = (fall - rise) * 1e9;

    std::vector<double> clock_edges = crossings(time, clock, 0.0, true);
    double clock_edge = last_before(clock_edges, rise);
    if (std::isnan(clock_edge))
        throw FitError(wave.path + ": no /2 output edge before fb");
    chain.fb_delay_ps = (rise - clock_edge) * 1e12;
    std::vector<double> running;
    for (double edge : clock_edges)
        if (edge > restart)
            running.push_back(edge);
    if (running.size() < 2)
        throw FitError(wave.path + ": the /2 output does not run after restart");
    double clock_period = (running.back() - running.front()) / (running.size() - 1);
    chain.fb_high_periods = static_cast<int>(std::lround((fall - rise) / clock_period));

    chain.frequency = tank_frequency(time, tank, restart + 1e-9, end);
    return chain;
}

double oscillator_start(const Table& wave, double park_release)
{
    const std::vector<double>& time = wave.column("time");
    const std::vector<double>& tank = wave.column("tank");
    if (!(park_release > time.front() && park_release < time.back() - 1e-9))
        throw FitError(wave.path + ": park is released outside the record or less than 1 ns before its end");

    // final swing from the last nanosecond
    double amplitude = 0.0;
    for (std::size_t i = lower_index(time, time.back() - 1e-9); i < time.size(); ++i)
        amplitude = std::max(amplitude, std::fabs(tank[i]));
    double held = 0.0;
    for (std::size_t i = 0; i < time.size() && time[i] <= park_release; ++i)
        held = std::max(held, std::fabs(tank[i]));
    if (!(amplitude > 10 * held) || amplitude < 0.1)
        throw FitError(wave.path + ": the tank does not start after park (" + number_text(held, "%.3g") +
                       " V held, " + number_text(amplitude, "%.3g") + " V at the end)");

    for (std::size_t i = lower_index(time, park_release); i < time.size(); ++i)
        if (std::fabs(tank[i]) >= 0.9 * amplitude)
            return time[i] - park_release;
    throw FitError(wave.path + ": the oscillator does not start");
}

std::vector<double> fit_dtc(const Table& wave, double vdd, std::size_t first, std::size_t codes)
{
    const std::vector<double>& time = wave.column("time");
    std::vector<double> inputs = crossings(time, wave.column("v(fb)"), 0.5 * vdd, true);
    std::vector<double> outputs = crossings(time, wave.column("v(fb_dtc)"), 0.5 * vdd, true);
    if (inputs.size() < first + codes)
        throw FitError(wave.path + ": " + std::to_string(inputs.size()) + " input edges, " +
                       std::to_string(first + codes) + " needed");

    std::vector<double> delays;
    for (std::size_t k = first; k < first + codes; ++k) {
        double limit = (k + 1 < inputs.size()) ? inputs[k + 1] : time.back();
        double output = first_after(outputs, inputs[k], limit);
        if (std::isnan(output))
            throw FitError(wave.path + ": input edge " + std::to_string(k) + " has no output edge");
        delays.push_back(output - inputs[k]);
    }
    if (!(delays.back() > delays.front()))
        throw FitError(wave.path + ": the DTC delay does not grow with the code");
    return delays;
}

// pump

namespace {

// width of the first pulse that starts within reach of t
double pulse_width(const std::vector<double>& rises, const std::vector<double>& falls, double t, double reach)
{
    double rise = first_after(rises, t - reach, t + reach);
    if (std::isnan(rise))
        return NAN;
    double fall = first_after(falls, rise, INFINITY);
    return std::isnan(fall) ? NAN : fall - rise;
}

}

// whole reference cycles of a pump run with the fb edge paired to each. A cycle runs from a
// tenth of a period before its reference edge, which takes in the pump pulses of any offset
// that the runs use.
struct Cycle {
    double ref;
    double fb;
    double from;
    double to;
};

std::vector<Cycle> reference_cycles(const Table& wave, double vdd, double period)
{
    const std::vector<double>& time = wave.column("time");
    double half = 0.5 * vdd;
    std::vector<double> fbs = crossings(time, wave.column("v(fb_dtc)"), half, true);
    double lead = 0.1 * period;
    std::vector<Cycle> cycles;
    for (double ref : crossings(time, wave.column("v(ref)"), half, true)) {
        Cycle cycle{ref, nearest(fbs, ref, lead), ref - lead, ref - lead + period};
        if (cycle.from < time.front())
            throw FitError(wave.path + ": the first reference edge comes too soon after the start");
        if (cycle.to > time.back())
            break;
        if (std::isnan(cycle.fb))
            throw FitError(wave.path + ": the reference edge at " + number_text(ref) + " s has no fb edge");
        cycles.push_back(cycle);
    }
    return cycles;
}

ChargeRun charge_run(const Table& wave, double vdd, double vctrl, int code, double period)
{
    const std::vector<double>& time = wave.column("time");
    const std::vector<double>& current = wave.column("current");
    double half = 0.5 * vdd;
    double lead = 0.1 * period;
    std::vector<double> up_rises = crossings(time, wave.column("v(up)"), half, true);
    std::vector<double> up_falls = crossings(time, wave.column("v(up)"), half, false);
    std::vector<double> dn_rises = crossings(time, wave.column("v(dn)"), half, true);
    std::vector<double> dn_falls = crossings(time, wave.column("v(dn)"), half, false);

    std::vector<double> moment(time.size());
    ChargeRun run;
    run.vctrl = vctrl;
    run.code = code;
    for (const Cycle& cycle : reference_cycles(wave, vdd, period)) {
        for (std::size_t i = 0; i < time.size(); ++i)
            moment[i] = (time[i] - cycle.ref) * current[i];
        run.offset_ps.push_back((cycle.fb - cycle.ref) * 1e12);
        run.charge_fc.push_back(integral(time, current, cycle.from, cycle.to) * 1e15);
        run.moment_fc_ps.push_back(integral(time, moment, cycle.from, cycle.to) * 1e27);
        run.up_ps.push_back(pulse_width(up_rises, up_falls, cycle.ref, lead) * 1e12);
        run.dn_ps.push_back(pulse_width(dn_rises, dn_falls, cycle.ref, lead) * 1e12);
    }
    if (run.charge_fc.size() < 2)
        throw FitError(wave.path + ": fewer than two whole reference cycles");
    return run;
}

Pump fit_pump(const std::vector<ChargeRun>& runs, std::size_t zero_first, std::size_t zero_count,
              std::size_t probe_late, std::size_t probe_early)
{
    // the base trim code is the one run at the most control voltages, the trim step comes from
    // the control voltage run at the most codes, and the gain from the base code's run there
    std::map<int, std::set<double>> voltages;
    std::map<double, std::set<int>> codes_at;
    for (const ChargeRun& run : runs) {
        if (run.charge_fc.size() < zero_first + zero_count)
            throw FitError("a pump run at " + number_text(run.vctrl) + " V has too few cycles");
        voltages[run.code].insert(run.vctrl);
        codes_at[run.vctrl].insert(run.code);
    }
    if (voltages.empty())
        throw FitError("no pump runs");
    int base = voltages.begin()->first;
    for (const auto& entry : voltages)
        if (entry.second.size() > voltages[base].size())
            base = entry.first;
    double step_vctrl = codes_at.begin()->first;
    for (const auto& entry : codes_at)
        if (entry.second.size() > codes_at[step_vctrl].size())
            step_vctrl = entry.first;

    std::size_t needed = std::max(zero_first + zero_count, std::max(probe_late, probe_early) + 1);
    const ChargeRun* probe = nullptr;
    for (const ChargeRun& run : runs)
        if (run.code == base && run.vctrl == step_vctrl)
            probe = &run;
    if (!probe || probe->charge_fc.size() < needed)
        throw FitError("no pump run at " + number_text(step_vctrl) + " V and trim code " + std::to_string(base) +
                       " has the gain probe cycles");

    Pump pump;
    double late = probe->offset_ps[probe_late];
    double early = probe->offset_ps[probe_early];
    if (!(late - early > 0.5))
        throw FitError("the gain probe edges are not late and early");
    double slope = (probe->charge_fc[probe_late] - probe->charge_fc[probe_early]) / (late - early);
    double difference = probe->charge_fc[probe_late] - probe->charge_fc[probe_early];
    pump.gain_fc_per_ps = -slope;
    pump.response_ps = (probe->moment_fc_ps[probe_late] - probe->moment_fc_ps[probe_early]) / difference;

    std::vector<double> widths;
    for (std::size_t k = zero_first; k < zero_first + zero_count; ++k) {
        widths.push_back(probe->up_ps[k]);
        widths.push_back(probe->dn_ps[k]);
    }
    pump.overlap_ps = mean(widths);
    if (std::isnan(pump.overlap_ps))
        throw FitError("the PFD gives no up or dn pulse at zero phase error");

    // charge at zero phase error at the PFD pins, from the cycles run with matched edges
    auto zero_charge = [&](const ChargeRun& run) {
        std::vector<double> charges;
        for (std::size_t k = zero_first; k < zero_first + zero_count; ++k)
            charges.push_back(run.charge_fc[k] - slope * run.offset_ps[k]);
        return mean(charges);
    };

    pump.trim_code = base;
    for (const ChargeRun& run : runs)
        if (run.code == pump.trim_code)
            pump.vctrl.push_back(run.vctrl);
    std::sort(pump.vctrl.begin(), pump.vctrl.end());
    if (std::adjacent_find(pump.vctrl.begin(), pump.vctrl.end()) != pump.vctrl.end())
        throw FitError("two pump runs at the same control voltage and trim code");
    for (double vctrl : pump.vctrl)
        for (const ChargeRun& run : runs)
            if (run.code == pump.trim_code && run.vctrl == vctrl)
                pump.zero_charge_fc.push_back(zero_charge(run));

    // trim step: straight line through the codes run at the probe's control voltage
    double sum_code = 0.0, sum_charge = 0.0, sum_code2 = 0.0, sum_product = 0.0;
    std::set<int> codes;
    for (const ChargeRun& run : runs)
        if (run.vctrl == probe->vctrl) {
            double charge = zero_charge(run);
            codes.insert(run.code);
            sum_code += run.code;
            sum_charge += charge;
            sum_code2 += static_cast<double>(run.code) * run.code;
            sum_product += run.code * charge;
        }
    if (codes.size() < 2)
        throw FitError("the trim step needs two trim codes at " + number_text(probe->vctrl) + " V");
    double count = static_cast<double>(codes.size());
    pump.trim_step_fc = (count * sum_product - sum_code * sum_charge) / (count * sum_code2 - sum_code * sum_code);
    return pump;
}

double trim_null(const std::vector<double>& vctrl, const std::vector<double>& zero_charge_fc,
                 int trim_code, double trim_step_fc, double at, int codes)
{
    if (vctrl.size() < 2 || vctrl.size() != zero_charge_fc.size())
        throw FitError("the zero-phase charge needs one value at each of two or more control voltages");
    if (at < vctrl.front() || at > vctrl.back())
        throw FitError(number_text(at) + " V is outside the pump points");
    if (trim_step_fc == 0.0 || !std::isfinite(trim_step_fc))
        throw FitError("the trim step is zero");
    std::size_t j = 1;
    while (j + 1 < vctrl.size() && vctrl[j] < at)
        ++j;
    double weight = (at - vctrl[j - 1]) / (vctrl[j] - vctrl[j - 1]);
    double charge = zero_charge_fc[j - 1] + weight * (zero_charge_fc[j] - zero_charge_fc[j - 1]);
    double code = trim_code - charge / trim_step_fc;
    if (code < -0.5 || code > codes - 0.5)
        throw FitError("the trim fit clamps: " + number_text(charge, "%.2f") + " fC at " + number_text(at) +
                       " V needs code " + number_text(code, "%.1f") + ", outside 0 to " + std::to_string(codes - 1));
    return code;
}

double trim_at_run(const Pump& pump, int codes)
{
    if (pump.vctrl.size() != 1)
        throw FitError("the trim runs must share one control voltage");
    if (!(pump.gain_fc_per_ps > 0.0))
        throw FitError("the pump's charge does not fall as fb comes later");
    if (pump.trim_step_fc == 0.0 || !std::isfinite(pump.trim_step_fc))
        throw FitError("the trim step is zero");
    double charge = pump.zero_charge_fc[0];
    double code = pump.trim_code - charge / pump.trim_step_fc;
    if (code < -0.5 || code > codes - 0.5)
        throw FitError("the trim fit clamps: " + number_text(charge, "%.2f") + " fC at " + number_text(pump.vctrl[0]) +
                       " V needs code " + number_text(code, "%.1f") + ", outside 0 to " + std::to_string(codes - 1));
    return code;
}

double settle_time(const std::vector<double>& time, const std::vector<double>& current,
                   double release, double tolerance, double tail)
{
    double end = time.back();
    if (release < time.front() || end - tail <= release)
        throw FitError("the record ends too soon after the release");
    double final_value = integral(time, current, end - tail, end) / tail;
    double band = tolerance * std::fabs(final_value);
    if (!(std::fabs(final_value) > 0.0))
        throw FitError("no current after the release");
    double settled = release;
    for (std::size_t i = lower_index(time, release); i < time.size(); ++i)
        if (std::fabs(current[i] - final_value) > band)
            settled = (i + 1 < time.size()) ? time[i + 1] : end;
    if (settled > end - tail)
        throw FitError("the current is still moving at the end of the record");
    return settled - release;
}

StepRun step_run(const Table& wave, double vdd, double vctrl, double period, double c1, double c2)
{
    const std::vector<double>& time = wave.column("time");
    const std::vector<double>& control = wave.column("v(vctrl)");
    const std::vector<double>& zero = wave.column("v(xfilter.zero)");

    StepRun run;
    run.vctrl = vctrl;
    for (const Cycle& cycle : reference_cycles(wave, vdd, period)) {
        double charge = c1 * (value_at(time, zero, cycle.to) - value_at(time, zero, cycle.from)) +
                        c2 * (value_at(time, control, cycle.to) - value_at(time, control, cycle.from));
        run.error_ps.push_back((cycle.fb - cycle.ref) * 1e12);
        run.charge_fc.push_back(charge * 1e15);
    }
    if (run.charge_fc.size() < 4)
        throw FitError(wave.path + ": fewer than four whole reference cycles");
    return run;
}

StepTable fit_step(const std::vector<StepRun>& runs, double zero_ps)
{
    if (runs.empty())
        throw FitError("no step charge runs");
    StepTable table;
    std::map<double, std::vector<double>> rows;
    for (const StepRun& run : runs) {
        // probes grouped by error to the nearest ps, zero-error cycles apart
        std::map<long, std::vector<double>> groups;
        for (std::size_t k = 1; k < run.error_ps.size(); ++k) {
            long key = std::fabs(run.error_ps[k]) < zero_ps ? 0 : std::lround(run.error_ps[k]);
            groups[key].push_back(run.charge_fc[k]);
        }
        std::string at = "the run at " + number_text(run.vctrl) + " V";
        if (!groups.count(0) || groups.begin()->first >= 0 || groups.rbegin()->first <= 0)
            throw FitError(at + " needs zero-error cycles and probes of both signs");
        std::vector<double> errors, charges;
        for (const auto& [error, values] : groups) {
            errors.push_back(static_cast<double>(error));
            charges.push_back(mean(values));
        }
        if (table.error_ps.empty())
            table.error_ps = errors;
        else if (errors != table.error_ps)
            throw FitError(at + " probes other errors than the first run");
        for (std::size_t i = 1; i < charges.size(); ++i)
            if (!(charges[i] < charges[i - 1]))
                throw FitError(at + ": the charge does not fall as the error rises");
        if (rows.count(run.vctrl))
            throw FitError(at + " is listed twice");
        rows[run.vctrl] = charges;
    }
    for (const auto& [vctrl, charges] : rows) {
        table.vctrl.push_back(vctrl);
        table.charge_fc.push_back(charges);
    }
    return table;
}

Filter fit_filter(const Table& admittance, double f_low, double f_high)
{
    const std::vector<double>& frequency = admittance.column(0);
    const std::vector<double>& real = admittance.column(1);
    const std::vector<double>& imaginary = admittance.column(2);

    auto nearest_row = [&](double f) {
        std::size_t best = 0;
        for (std::size_t i = 0; i < frequency.size(); ++i)
            if (std::fabs(std::log(frequency[i] / f)) < std::fabs(std::log(frequency[best] / f)))
                best = i;
        return best;
    };

    // Y / jw = C2 + C1 / (1 + jwRC1) beside a leakage G; two frequencies near the zero give C2,
    // RC1 and C1 once G is taken out of the real part
    std::size_t a = nearest_row(3e5);
    std::size_t b = nearest_row(3e6);
    if (a == b || !(frequency[a] > 0.0))
        throw FitError(admittance.path + ": the sweep does not reach 300 kHz and 3 MHz");
    double wa = 2.0 * pi * frequency[a], wb = 2.0 * pi * frequency[b];
    double ga = imaginary[a] / wa, gb = imaginary[b] / wb;

    auto branch_real = [](const Filter& filter, double w) {
        double x = w * filter.r_ohm * filter.c1_f;
        return w * filter.c1_f * x / (1.0 + x * x);
    };
    auto solve = [&](double leak) {
        double ba = (real[a] - leak) / wa, bb = (real[b] - leak) / wb;
        Filter filter;
        filter.leak_s = leak;
        filter.c2_f = (ba * wb * gb - bb * wa * ga) / (ba * wb - bb * wa);
        double tau = ba / (wa * (ga - filter.c2_f));
        filter.c1_f = (ga - filter.c2_f) * (1.0 + wa * tau * wa * tau);
        filter.r_ohm = tau / filter.c1_f;
        if (!(filter.c2_f > 0.0 && filter.c1_f > 0.0 && filter.r_ohm > 0.0))
            throw FitError(admittance.path + ": the admittance is not that of R and C1 beside C2");
        return filter;
    };

    // the leakage of the filter's devices outweighs the branch's own loss at the lowest
    // frequency, and matters against a small C1 at 125 C
    std::size_t lowest = std::min_element(frequency.begin(), frequency.end()) - frequency.begin();
    double w_low = 2.0 * pi * frequency[lowest];
    Filter filter = solve(0.0);
    filter = solve(real[lowest] - branch_real(filter, w_low));
    filter = solve(real[lowest] - branch_real(filter, w_low));

    filter.residual = 0.0;
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (frequency[i] < f_low || frequency[i] > f_high)
            continue;
        double w = 2.0 * pi * frequency[i];
        double x = w * filter.r_ohm * filter.c1_f;
        double model_real = filter.leak_s + branch_real(filter, w);
        double model_imaginary = w * (filter.c2_f + filter.c1_f / (1.0 + x * x));
        double error = std::hypot(model_real - real[i], model_imaginary - imaginary[i]) /
                       std::hypot(real[i], imaginary[i]);
        filter.residual = std::max(filter.residual, error);
    }
    return filter;
}

// sampler

Sampler fit_sampler(const Table& wave, double vdd, std::size_t warm, std::size_t sweeps, double sample_after)
{
    const std::vector<double>& time = wave.column("time");
    const std::vector<double>& q = wave.column("v(bbpd_q)");
    std::vector<double> refs = crossings(time, wave.column("v(ref)"), 0.5 * vdd, true);
    std::vector<double> fbs = crossings(time, wave.column("v(fb_dtc)"), 0.5 * vdd, true);

    std::vector<double> offsets;
    std::vector<int> decisions;
    for (std::size_t k = warm; k < refs.size(); ++k) {
        double fb = nearest(fbs, refs[k], 1e-9);
        if (std::isnan(fb))
            throw FitError(wave.path + ": reference edge " + std::to_string(k) + " has no fb_dtc edge");
        if (refs[k] + sample_after > time.back())
            break;
        offsets.push_back((fb - refs[k]) * 1e12);
        decisions.push_back(value_at(time, q, refs[k] + sample_after) > 0.5 * vdd ? 1 : 0);
    }
    if (offsets.size() < 4)
        throw FitError(wave.path + ": fewer than four sampler decisions");

    // one threshold from each sweep, which runs in one direction
    if (sweeps < 1 || offsets.size() % sweeps != 0 || offsets.size() / sweeps < 2)
        throw FitError(wave.path + ": " + std::to_string(offsets.size()) + " decisions do not make " +
                       std::to_string(sweeps) + " sweeps");
    std::size_t length = offsets.size() / sweeps;
    std::vector<double> thresholds;
    for (std::size_t start = 0; start < offsets.size(); start += length) {
        std::size_t end = start + length - 1;
        bool rising = offsets[end] > offsets[start];
        std::vector<std::size_t> flips;
        for (std::size_t k = start; k < end; ++k)
            if (decisions[k] != decisions[k + 1])
                flips.push_back(k);
        if (flips.empty())
            throw FitError("the sampler threshold lies outside the sweep from " + number_text(offsets[start], "%.2f") +
                           " to " + number_text(offsets[end], "%.2f") + " ps");
        if (flips.size() > 1)
            throw FitError("the sampler decision changes more than once across one sweep");
        std::size_t k = flips[0];
        int early = rising ? decisions[k] : decisions[k + 1];
        if (early != 1)
            throw FitError("the sampler reads 1 for a late fb_dtc edge, so its sense is reversed");
        thresholds.push_back(0.5 * (offsets[k] + offsets[k + 1]));
    }

    Sampler sampler;
    sampler.offset_ps = mean(thresholds);
    auto range = std::minmax_element(thresholds.begin(), thresholds.end());
    sampler.hysteresis_ps = *range.second - *range.first;
    return sampler;
}

}

// command line

namespace dpc::fit {

namespace {

const char* usage =
    "usage:\n"
    "  dpc_fit window --vdd V --points K\n"
    "  dpc_fit bands LIST --preset V --from T [--load-band B --load-vctrl V --load-hz F] [--params OUT]\n"
    "  dpc_fit chain FILE --vdd V --restart T [--params OUT]\n"
    "  dpc_fit start FILE --park T [--params OUT]\n"
    "  dpc_fit dtc FILE --vdd V --first K [--codes N] [--params OUT]\n"
    "  dpc_fit pump LIST --vdd V --period T --code C [--dc LOG --bias FILE [--bias FILE] --release T]\n"
    "               [--zero K,N] [--late K] [--early K] [--params OUT]\n"
    "  dpc_fit filter FILE [--params OUT]\n"
    "  dpc_fit pump-step LIST --vdd V --period T --filter FILTER_PARAMS [--params OUT]\n"
    "  dpc_fit sampler FILE --vdd V [--warm K] [--sweeps N] [--sample T] [--params OUT]\n"
    "  dpc_fit loop-delay PARAMS --response-ps T [--params OUT]\n"
    "  dpc_fit trim PARAMS --vctrl V\n"
    "  dpc_fit trim-run LIST --vdd V --period T\n"
    "  dpc_fit dtc-gain PARAMS --ratio N [--f-ref-mhz F]\n"
    "  dpc_fit dtc-gain --range-ps R --ratio N --f-ref-mhz F\n"
    "  dpc_fit preset --target-hz F --point VCTRL:HZ --point VCTRL:HZ [--point ...]\n"
    "  dpc_fit band-gain PARAMS --band B --point VCTRL:HZ --point VCTRL:HZ\n"
    "  dpc_fit spur-offset LIST --vdd V --period T [--skip K]\n"
    "  dpc_fit spur FILE --column NAME --period T --from T --cycles N --oscillator VCTRL:FILE\n"
    "               --oscillator VCTRL:FILE --tank-from T [--divide K] [--settle-pct P]\n"
    "LIST files hold one run a line: band, vctrl and file for bands; vctrl, trim code and file\n"
    "for pump; file alone for spur-offset. Times are in seconds.\n";

struct UsageError : FitError {
    using FitError::FitError;
};

struct Options {
    std::multimap<std::string, std::string> values;

    bool has(const std::string& name) const { return values.count(name) > 0; }

    const std::string& text(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            throw UsageError("missing option " + name);
        return found->second;
    }

    double number(const std::string& name) const
    {
        double value;
        if (!parse_double(text(name), &value))
            throw UsageError("option " + name + ": '" + text(name) + "' is not a number");
        return value;
    }

    long integer(const std::string& name) const
    {
        double value = number(name);
        if (value != std::floor(value))
            throw UsageError("option " + name + " must be an integer");
        return static_cast<long>(value);
    }

    std::vector<std::string> all(const std::string& name) const
    {
        std::vector<std::string> texts;
        auto range = values.equal_range(name);
        for (auto it = range.first; it != range.second; ++it)
            texts.push_back(it->second);
        return texts;
    }
};

Options parse(const std::vector<std::string>& args, std::size_t first, const std::set<std::string>& known)
{
    Options options;
    for (std::size_t i = first; i < args.size(); i += 2) {
        if (!known.count(args[i]))
            throw UsageError("unknown argument '" + args[i] + "'");
        if (i + 1 >= args.size())
            throw UsageError("option " + args[i] + " needs a value");
        options.values.emplace(args[i], args[i + 1]);
    }
    return options;
}

const std::string& input(const std::vector<std::string>& args)
{
    if (args.size() < 2 || args[1].rfind("--", 0) == 0)
        throw UsageError(args[0] + " needs an input file");
    return args[1];
}

std::vector<std::vector<std::string>> read_list(const std::string& path, std::size_t fields)
{
    std::ifstream file(path);
    if (!file)
        throw FitError("cannot read " + path);
    std::vector<std::vector<std::string>> rows;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::vector<std::string> words = split(line);
        if (words.empty())
            continue;
        if (words.size() != fields)
            throw FitError(where(path, number) + "expected " + std::to_string(fields) + " fields");
        rows.push_back(words);
    }
    if (rows.empty())
        throw FitError(path + ": empty list");
    return rows;
}

double list_number(const std::string& path, const std::string& text)
{
    double value;
    if (!parse_double(text, &value))
        throw FitError(path + ": '" + text + "' is not a number");
    return value;
}

// a file is given by the list's folder when it is not absolute
std::string beside(const std::string& list, const std::string& file)
{
    if (file.empty() || file[0] == '/')
        return file;
    std::size_t slash = list.rfind('/');
    return slash == std::string::npos ? file : list.substr(0, slash + 1) + file;
}

void figure(std::ostream& out, const std::string& name, double value, const char* format = "%.6g")
{
    out << name << " = " << number_text(value, format) << "\n";
}

void write_params(const Options& options, const std::string& text)
{
    if (!options.has("--params"))
        return;
    std::ofstream file(options.text("--params"));
    file << text;
    file.close();
    if (!file)
        throw FitError("cannot write " + options.text("--params"));
}

const std::vector<double>& param(const std::map<std::string, std::vector<double>>& params,
                                 const std::string& path, const std::string& key, std::size_t count)
{
    auto found = params.find(key);
    if (found == params.end())
        throw FitError(path + ": no " + key);
    if (count > 0 && found->second.size() != count)
        throw FitError(path + ": " + key + " has " + std::to_string(found->second.size()) + " values, not " +
                       std::to_string(count));
    return found->second;
}

void window(const std::vector<std::string>& args, std::ostream& out)
{
    Options options = parse(args, 1, {"--vdd", "--points"});
    double vdd = options.number("--vdd");
    long points = options.integer("--points");
    if (points < 2 || vdd <= 0.8)
        throw UsageError("a window needs two points and vdd above 0.8 V");
    for (long k = 0; k < points; ++k)
        out << (k ? " " : "") << number_text(0.3 + (vdd - 0.6) * k / (points - 1), "%.4g");
    out << "\n";
}

void bands(const std::vector<std::string>& args, std::ostream& out)
{
    const std::string& list = input(args);
    Options options = parse(args, 2, {"--preset", "--from", "--load-band", "--load-vctrl", "--load-hz", "--params"});
    double from = options.number("--from");

    std::vector<BandPoint> points;
    double correction = 0.0;
    for (const std::vector<std::string>& row : read_list(list, 3)) {
        double band = list_number(list, row[0]);
        if (band != std::floor(band))
            throw FitError(list + ": band '" + row[0] + "' is not an integer");
        Table wave = read_table(beside(list, row[2]));
        const std::vector<double>& time = wave.column("time");
        Frequency frequency = tank_frequency(time, wave.column("tank"), from, time.back());
        std::size_t divided = 0;
        for (double edge : crossings(time, wave.column("clock"), 0.0, true))
            divided += (edge >= from);
        if (divided * 2 + 2 < frequency.cycles || divided * 2 > frequency.cycles + 3)
            throw FitError(wave.path + ": the /2 output makes " + std::to_string(divided) + " edges against " +
                           std::to_string(frequency.cycles) + " tank cycles");
        points.push_back({static_cast<int>(band), list_number(list, row[1]), frequency.hz});
        correction += frequency.hz / frequency.raw_hz - 1.0;
    }

    BandTable table = fit_bands(points, options.number("--preset"));
    figure(out, "band_step_correction_ppm", 1e6 * correction / points.size(), "%.0f");
    figure(out, "band_fit_spread_ppm", table.spread_ppm, "%.0f");
    if (options.has("--load-hz")) {
        int band = static_cast<int>(options.integer("--load-band"));
        double vctrl = options.number("--load-vctrl");
        double before = band_frequency(table, band, vctrl);
        shift_bands(table, band, vctrl, options.number("--load-hz"));
        figure(out, "band_load_shift_ppm", 1e6 * (options.number("--load-hz") / before - 1.0), "%.0f");
    }

    std::ostringstream text;
    text << "fout_vctrl_v";
    for (double vctrl : table.vctrl)
        text << " " << number_text(vctrl, "%.4g");
    text << "\n";
    for (std::size_t band = 0; band < table.hz.size(); ++band) {
        text << "fout_mhz " << band;
        for (double hz : table.hz[band])
            text << " " << number_text(hz / 2e6, "%.3f");
        text << "\n";
    }
    write_params(options, text.str());
}

void chain(const std::vector<std::string>& args, std::ostream& out)
{
    Options options = parse(args, 2, {"--vdd", "--restart", "--params"});
    Chain result = fit_chain(read_table(input(args)), options.number("--vdd"), options.number("--restart"));
    figure(out, "chain_freq_hz", result.frequency.hz, "%.9g");
    figure(out, "chain_freq_raw_hz", result.frequency.raw_hz, "%.9g");
    figure(out, "fb_delay_ps", result.fb_delay_ps, "%.1f");
    figure(out, "fb_high_ns", result.fb_high_ns, "%.3f");
    out << "fb_high_periods = " << result.fb_high_periods << "\n";
    write_params(options, "fb_delay_ps " + number_text(result.fb_delay_ps, "%.1f") + "\nfb_high_ns " +
                              number_text(result.fb_high_ns, "%.3f") + "\n");
}

void start(const std::vector<std::string>& args, std::ostream& out)
{
    Options options = parse(args, 2, {"--park", "--params"});
    double start_ns = 1e9 * oscillator_start(read_table(input(args)), options.number("--park"));
    figure(out, "osc_start_ns", start_ns, "%.3f");
    write_params(options, "osc_start_ns " + number_text(start_ns, "%.3f") + "\n");
}

void dtc(const std::vector<std::string>& args, std::ostream& out)
{
    Options options = parse(args, 2, {"--vdd", "--first", "--codes", "--params"});
    long first = options.integer("--first");
    long codes = options.has("--codes") ? options.integer("--codes") : 128;
    if (first < 0 || codes < 2)
        throw UsageError("--first must not be negative and --codes at least 2");
    std::vector<double> delays = fit_dtc(read_table(input(args)), options.number("--vdd"),
                                         static_cast<std::size_t>(first), static_cast<std::size_t>(codes));

    double range = delays.back() - delays.front();
    double lsb = range / (delays.size() - 1);
    double inl = 0.0;
    for (std::size_t code = 0; code < delays.size(); ++code)
        inl = std::max(inl, std::fabs(delays[code] - delays.front() - lsb * code));
    figure(out, "dtc_delay0_ps", delays.front() * 1e12, "%.2f");
    figure(out, "dtc_range_ps", range * 1e12, "%.2f");
    figure(out, "dtc_lsb_ps", lsb * 1e12, "%.4f");
    figure(out, "dtc_inl_ps", inl * 1e12, "%.3f");

    std::ostringstream text;
    for (std::size_t code = 0; code < delays.size(); ++code)
        text << (code % 16 ? " " : "dtc_delay_ps ") << number_text(delays[code] * 1e12, "%.2f")
             << (code % 16 == 15 || code + 1 == delays.size() ? "\n" : "");
    write_params(options, text.str());
}

// the runs of a list of "vctrl trim-code file" lines
std::vector<ChargeRun> charge_runs(const std::string& list, double vdd, double period)
{
    std::vector<ChargeRun> runs;
    for (const std::vector<std::string>& row : read_list(list, 3))
        runs.push_back(charge_run(read_table(beside(list, row[2])), vdd, list_number(list, row[0]),
                                  static_cast<int>(list_number(list, row[1])), period));
    return runs;
}

void pump(const std::vector<std::string>& args, std::ostream& out)
{
    const std::string& list = input(args);
    Options options = parse(args, 2, {"--vdd", "--period", "--dc", "--bias", "--release", "--code", "--zero",
                                      "--late", "--early", "--params"});
    double vdd = options.number("--vdd");
    std::size_t zero_first = 2, zero_count = 2, late = 4, early = 5;
    if (options.has("--zero")) {
        const std::string& zero = options.text("--zero");
        double first, count;
        std::size_t comma = zero.find(',');
        if (comma == std::string::npos || !parse_double(zero.substr(0, comma), &first) ||
            !parse_double(zero.substr(comma + 1), &count) || first < 0 || count < 1)
            throw UsageError("--zero takes the first cycle and the number of cycles, as 2,2");
        zero_first = static_cast<std::size_t>(first);
        zero_count = static_cast<std::size_t>(count);
    }
    if (options.has("--late"))
        late = static_cast<std::size_t>(options.integer("--late"));
    if (options.has("--early"))
        early = static_cast<std::size_t>(options.integer("--early"));

    Pump result = fit_pump(charge_runs(list, vdd, options.number("--period")), zero_first, zero_count, late, early);
    if (result.vctrl.size() != 3)
        throw FitError(list + ": the pump needs its base trim code at three control voltages");

    int code = static_cast<int>(options.integer("--code"));
    figure(out, "pump_gain_fc_per_ps", result.gain_fc_per_ps, "%.4f");
    figure(out, "pfd_overlap_ps", result.overlap_ps, "%.1f");
    figure(out, "pump_response_ps", result.response_ps, "%.1f");
    const char* names[] = {"low", "mid", "high"};
    for (std::size_t k = 0; k < 3; ++k)
        figure(out, std::string("zero_charge_") + names[k] + "_fc", result.zero_charge_fc[k], "%.3f");
    figure(out, "trim_step_fc", result.trim_step_fc, "%.3f");

    std::ostringstream text;
    auto list_line = [&](const char* key, const std::vector<double>& values, const char* format) {
        text << key;
        for (double value : values)
            text << " " << number_text(value, format);
        text << "\n";
    };
    text << "pump_code " << code << "\n";
    list_line("pump_vctrl_v", result.vctrl, "%.4g");
    text << "pump_gain_fc_per_ps " << number_text(result.gain_fc_per_ps, "%.4f") << "\n";
    text << "pfd_overlap_ps " << number_text(result.overlap_ps, "%.1f") << "\n";
    text << "trim_code " << result.trim_code << "\n";
    list_line("zero_charge_fc", result.zero_charge_fc, "%.3f");
    text << "trim_step_fc " << number_text(result.trim_step_fc, "%.3f") << "\n";
    if (!options.has("--dc")) {
        write_params(options, text.str());
        return;
    }

    // currents with the switches held, less the idle leakage
    std::map<std::string, double> dc = read_figures(options.text("--dc"));
    auto dc_value = [&](const std::string& name) {
        auto found = dc.find(name);
        if (found == dc.end())
            throw FitError(options.text("--dc") + ": no " + name);
        return found->second;
    };
    std::vector<double> up, dn;
    for (const char* point : {"low", "mid", "high"}) {
        double idle = dc_value(std::string("i_idle_") + point);
        up.push_back(-(dc_value(std::string("i_up_") + point) - idle) * 1e6);
        dn.push_back((dc_value(std::string("i_dn_") + point) - idle) * 1e6);
    }
    double leak_lock = dc_value("i_idle_mid") * 1e9;
    double leak_standby = dc_value("i_standby") * 1e9;

    double bias_on = 0.0;
    std::vector<std::string> bias_files = options.all("--bias");
    if (bias_files.empty())
        throw UsageError("missing option --bias");
    for (const std::string& path : bias_files) {
        Table wave = read_table(path);
        bias_on = std::max(bias_on, settle_time(wave.column("time"), wave.column("current"),
                                                options.number("--release"), 0.01, 50e-9));
    }

    for (std::size_t k = 0; k < 3; ++k) {
        figure(out, std::string("pump_up_") + names[k] + "_ua", up[k], "%.2f");
        figure(out, std::string("pump_dn_") + names[k] + "_ua", dn[k], "%.2f");
    }
    figure(out, "leak_lock_na", leak_lock, "%.3f");
    figure(out, "leak_standby_na", leak_standby, "%.3f");
    figure(out, "bias_on_us", bias_on * 1e6, "%.3f");

    list_line("pump_up_ua", up, "%.2f");
    list_line("pump_dn_ua", dn, "%.2f");
    text << "leak_lock_na " << number_text(leak_lock, "%.3f") << "\n";
    text << "leak_standby_na " << number_text(leak_standby, "%.3f") << "\n";
    text << "bias_on_us " << number_text(bias_on * 1e6, "%.3f") << "\n";
    write_params(options, text.str());
}

void pump_step(const std::vector<std::string>& args, std::ostream& out)
{
    const std::string& list = input(args);
    Options options = parse(args, 2, {"--vdd", "--period", "--filter", "--params"});
    const std::string& filter_path = options.text("--filter");
    std::map<std::string, std::vector<double>> filter = read_params(filter_path);
    double c1 = param(filter, filter_path, "filter_c1_pf", 1)[0] * 1e-12;
    double c2 = param(filter, filter_path, "filter_c2_pf", 1)[0] * 1e-12;

    std::vector<StepRun> runs;
    for (const std::vector<std::string>& row : read_list(list, 2))
        runs.push_back(step_run(read_table(beside(list, row[1])), options.number("--vdd"), list_number(list, row[0]),
                                options.number("--period"), c1, c2));
    StepTable table = fit_step(runs, 2.0);

    std::string text = "pump_step_ps";
    for (double error : table.error_ps)
        text += " " + number_text(error, "%.0f");
    text += "\n";
    for (std::size_t r = 0; r < table.vctrl.size(); ++r) {
        text += "pump_step_fc " + number_text(table.vctrl[r], "%.4g");
        for (double charge : table.charge_fc[r])
            text += " " + number_text(charge, "%.2f");
        text += "\n";

        // slope through zero and the largest late probe, as figures
        const std::vector<double>& e = table.error_ps;
        const std::vector<double>& q = table.charge_fc[r];
        std::size_t z = std::find(e.begin(), e.end(), 0.0) - e.begin();
        std::string name = "pump_step_" + std::to_string(r);
        figure(out, name + "_vctrl_v", table.vctrl[r], "%.4g");
        figure(out, name + "_gain_fc_per_ps", -(q[z + 1] - q[z - 1]) / (e[z + 1] - e[z - 1]), "%.4f");
        figure(out, name + "_late_fc", q.back() - q[z], "%.2f");
    }
    write_params(options, text);
}

void filter(const std::vector<std::string>& args, std::ostream& out)
{
    Options options = parse(args, 2, {"--params"});
    Filter result = fit_filter(read_table(input(args)), 1e4, 3e7);
    if (result.residual > 0.02)
        throw FitError("the filter admittance departs " + number_text(100 * result.residual, "%.1f") +
                       " % from R and C1 beside C2");
    figure(out, "filter_r_kohm", result.r_ohm / 1e3, "%.4f");
    figure(out, "filter_c1_pf", result.c1_f * 1e12, "%.3f");
    figure(out, "filter_c2_pf", result.c2_f * 1e12, "%.4f");
    figure(out, "filter_leak_ns", result.leak_s * 1e9, "%.3f");
    figure(out, "filter_fit_error_pct", 100 * result.residual, "%.3f");
    write_params(options, "filter_r_kohm " + number_text(result.r_ohm / 1e3, "%.4f") + "\nfilter_c1_pf " +
                              number_text(result.c1_f * 1e12, "%.3f") + "\nfilter_c2_pf " +
                              number_text(result.c2_f * 1e12, "%.4f") + "\n");
}

void sampler(const std::vector<std::string>& args, std::ostream& out)
{
    Options options = parse(args, 2, {"--vdd", "--warm", "--sweeps", "--sample", "--params"});
    long sweeps = options.has("--sweeps") ? options.integer("--sweeps") : 2;
    long warm = options.has("--warm") ? options.integer("--warm") : 2;
    double sample = options.has("--sample") ? options.number("--sample") : 6e-9;
    if (warm < 0 || sweeps < 1)
        throw UsageError("--warm must not be negative and --sweeps at least 1");
    Sampler result = fit_sampler(read_table(input(args)), options.number("--vdd"), static_cast<std::size_t>(warm),
                                 static_cast<std::size_t>(sweeps), sample);
    figure(out, "sampler_offset_ps", result.offset_ps, "%.3f");
    figure(out, "sampler_hysteresis_ps", result.hysteresis_ps, "%.3f");
    write_params(options, "sampler_offset_ps " + number_text(result.offset_ps, "%.3f") + "\n");
}

// the PLL sees the oscillator phase through the divider and the DTC, and answers after the
// pump's response to a phase step
void loop_delay(const std::vector<std::string>& args, std::ostream& out)
{
    const std::string& path = input(args);
    Options options = parse(args, 2, {"--response-ps", "--params"});
    std::map<std::string, std::vector<double>> params = read_params(path);
    double fb_delay = param(params, path, "fb_delay_ps", 1)[0];
    const std::vector<double>& dtc = param(params, path, "dtc_delay_ps", 128);
    double delay = (fb_delay + dtc[64] + options.number("--response-ps")) / 1000.0;
    figure(out, "loop_delay_ns", delay, "%.3f");
    write_params(options, "loop_delay_ns " + number_text(delay, "%.3f") + "\n");
}

void trim(const std::vector<std::string>& args, std::ostream& out)
{
    const std::string& path = input(args);
    Options options = parse(args, 2, {"--vctrl"});
    std::map<std::string, std::vector<double>> params = read_params(path);
    const std::vector<double>& vctrl = param(params, path, "pump_vctrl_v", 0);
    double code = trim_null(vctrl, param(params, path, "zero_charge_fc", vctrl.size()),
                            static_cast<int>(param(params, path, "trim_code", 1)[0]),
                            param(params, path, "trim_step_fc", 1)[0], options.number("--vctrl"), 16);
    out << "trim_code = " << std::lround(code) << "\n";
    figure(out, "trim_code_exact", code, "%.2f");
}

// the same charge runs at the loop's own control voltage and pump code, three trim codes
void trim_run(const std::vector<std::string>& args, std::ostream& out)
{
    const std::string& list = input(args);
    Options options = parse(args, 2, {"--vdd", "--period"});
    Pump result = fit_pump(charge_runs(list, options.number("--vdd"), options.number("--period")), 2, 2, 4, 5);
    double code = trim_at_run(result, 16);
    out << "trim_code = " << std::lround(code) << "\n";
    figure(out, "trim_code_exact", code, "%.2f");
    figure(out, "trim_vctrl_v", result.vctrl[0], "%.4f");
    figure(out, "trim_base_charge_fc", result.zero_charge_fc[0], "%.3f");
    figure(out, "trim_step_fc", result.trim_step_fc, "%.3f");
    figure(out, "trim_gain_fc_per_ps", result.gain_fc_per_ps, "%.4f");
}

// "--point VCTRL:HZ" options
std::vector<std::pair<double, double>> point_options(const Options& options)
{
    std::vector<std::pair<double, double>> points;
    for (const std::string& text : options.all("--point")) {
        std::size_t colon = text.find(':');
        double vctrl, hz;
        if (colon == std::string::npos || !parse_double(text.substr(0, colon), &vctrl) ||
            !parse_double(text.substr(colon + 1), &hz))
            throw UsageError("--point takes VCTRL:HZ, not '" + text + "'");
        points.emplace_back(vctrl, hz);
    }
    return points;
}

// control voltage where the oscillator meets the target, between measured points
void preset(const std::vector<std::string>& args, std::ostream& out)
{
    Options options = parse(args, 1, {"--target-hz", "--point"});
    Preset result = preset_vctrl(point_options(options), options.number("--target-hz"));
    figure(out, "preset_vctrl_v", result.vctrl, "%.5f");
    figure(out, "kvco_hz_per_v", result.slope_hz_per_v, "%.6e");
}

// band table's gain against two runs of the oscillator with its real loads
void band_gain_ratio(const std::vector<std::string>& args, std::ostream& out)
{
    const std::string& path = input(args);
    Options options = parse(args, 2, {"--band", "--point"});
    BandGain result =
        band_gain(read_params(path), path, static_cast<int>(options.integer("--band")), point_options(options));
    figure(out, "band_gain_table_mhz_per_v", result.table_hz_per_v / 1e6, "%.2f");
    figure(out, "band_gain_chain_mhz_per_v", result.measured_hz_per_v / 1e6, "%.2f");
    figure(out, "band_gain_ratio", result.ratio, "%.4f");
}

// zero-charge offset of the untrimmed pump from runs with vctrl held, one waveform a line
void spur_offset(const std::vector<std::string>& args, std::ostream& out)
{
    const std::string& list = input(args);
    Options options = parse(args, 2, {"--vdd", "--period", "--skip"});
    long skip = options.has("--skip") ? options.integer("--skip") : 2;
    if (skip < 0)
        throw UsageError("--skip must not be negative");
    std::vector<OffsetCharge> points;
    for (const std::vector<std::string>& row : read_list(list, 1)) {
        std::vector<OffsetCharge> run = settled_charges(read_table(beside(list, row[0])), options.number("--vdd"),
                                                        options.number("--period"), static_cast<std::size_t>(skip));
        points.insert(points.end(), run.begin(), run.end());
    }
    ZeroOffset result = zero_charge_offset(points);
    figure(out, "zero_offset_ps", result.offset_ps, "%.3f");
    figure(out, "zero_charge_fc", result.charge_at_zero_fc, "%.3f");
    figure(out, "charge_slope_fc_per_ps", result.slope_fc_per_ps, "%.4f");
    out << "next_offset_ps = " << result.next_offset_ps << "\n";
    out << "offset_converged = " << (result.converged ? 1 : 0) << "\n";
}

// tone of vctrl at the reference frequency over the settled window, and its sideband at the output
// for the gain of two oscillator runs
void spur(const std::vector<std::string>& args, std::ostream& out)
{
    const std::string& path = input(args);
    Options options = parse(args, 2, {"--column", "--period", "--from", "--cycles", "--oscillator", "--tank-from",
                                      "--divide", "--settle-pct"});
    double period = options.number("--period");
    double from = options.number("--from");
    long cycles = options.integer("--cycles");
    double tank_from = options.number("--tank-from");
    double divide = options.has("--divide") ? options.number("--divide") : 2.0;
    double settle_pct = options.has("--settle-pct") ? options.number("--settle-pct") : 10.0;
    if (cycles < 4 || cycles % 2 != 0)
        throw UsageError("--cycles must be even and at least 4");
    if (!(settle_pct > 0.0))
        throw UsageError("--settle-pct must be positive");

    std::vector<std::pair<double, double>> points;
    for (const std::string& text : options.all("--oscillator")) {
        std::size_t colon = text.find(':');
        double vctrl;
        if (colon == std::string::npos || !parse_double(text.substr(0, colon), &vctrl))
            throw UsageError("--oscillator takes VCTRL:FILE, not '" + text + "'");
        Table tank = read_table(text.substr(colon + 1));
        const std::vector<double>& time = tank.column("time");
        points.emplace_back(vctrl, tank_frequency(time, tank.column("tank"), tank_from, time.back()).hz);
    }
    double gain = output_gain(points, divide);

    Table wave = read_table(path);
    const std::vector<double>& time = wave.column("time");
    const std::vector<double>& value = wave.column(options.text("--column"));
    std::size_t whole = static_cast<std::size_t>(cycles), half = whole / 2;
    Tone tone = reference_tone(time, value, period, from, whole);
    Tone first = reference_tone(time, value, period, from, half);
    Tone last = reference_tone(time, value, period, from + period * static_cast<double>(half), half);

    // the two halves of the window must agree, or the ripple is still moving
    double change = std::fabs(last.amplitude - first.amplitude) / std::max(first.amplitude, last.amplitude) * 100.0;
    if (!(change <= settle_pct))
        throw FitError(path + ": the ripple has not settled, " + number_text(change, "%.1f") +
                       " % apart between the halves of the window");

    std::sort(points.begin(), points.end());
    figure(out, "osc_low_hz", points[0].second, "%.9g");
    figure(out, "osc_high_hz", points[1].second, "%.9g");
    figure(out, "kvco_mhz_per_v", gain / 1e6, "%.3f");
    figure(out, "ripple_mv", tone.amplitude * 1e3, "%.4f");
    figure(out, "spur_dbc", sideband_dbc(gain, tone.amplitude, 1.0 / period), "%.2f");
    figure(out, "ripple_settle_pct", change, "%.2f");
    figure(out, "drift_uv_per_cycle", tone.drift_per_s * period * 1e6, "%.3f");
}

// modulator gain in sixteenths of a code for one output period of residue, from the whole table
// of a parameter file or from the range of codes 0 to 127 alone
void dtc_gain(const std::vector<std::string>& args, std::ostream& out)
{
    bool from_table = args.size() > 1 && args[1].rfind("--", 0) != 0;
    Options options = parse(args, from_table ? 2 : 1, {"--ratio", "--f-ref-mhz", "--range-ps"});
    double range, f_ref;
    std::string source;
    if (from_table) {
        if (options.has("--range-ps"))
            throw UsageError("dtc-gain takes a parameter file or --range-ps, not both");
        source = args[1];
        std::map<std::string, std::vector<double>> params = read_params(source);
        const std::vector<double>& dtc = param(params, source, "dtc_delay_ps", 128);
        range = dtc.back() - dtc.front();
        f_ref = options.has("--f-ref-mhz") ? options.number("--f-ref-mhz") : param(params, source, "f_ref_mhz", 1)[0];
    } else {
        source = "--range-ps";
        range = options.number("--range-ps");
        f_ref = options.number("--f-ref-mhz");
    }
    double ratio = options.number("--ratio");
    double lsb = range / 127.0;
    if (!(lsb > 0.0) || !(ratio > 1.0) || !(f_ref > 0.0))
        throw FitError(source + ": no DTC step, ratio or reference to scale");
    long gain = std::lround(16.0 * 1e6 / f_ref / ratio / lsb);
    if (gain <= 0 || gain >= 4096)
        throw FitError("DTC gain " + std::to_string(gain) + " does not fit 12 bits");
    out << "dtc_gain = " << gain << "\n";
}

}

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    static const std::map<std::string, void (*)(const std::vector<std::string>&, std::ostream&)> commands = {
        {"window", window}, {"bands", bands}, {"chain", chain}, {"start", start}, {"dtc", dtc}, {"pump", pump},
        {"filter", filter}, {"pump-step", pump_step}, {"sampler", sampler}, {"loop-delay", loop_delay}, {"trim", trim},
        {"trim-run", trim_run}, {"dtc-gain", dtc_gain}, {"preset", preset}, {"band-gain", band_gain_ratio},
        {"spur-offset", spur_offset}, {"spur", spur}};
    try {
        if (args.empty())
            throw UsageError("missing subcommand");
        auto command = commands.find(args[0]);
        if (command == commands.end())
            throw UsageError("unknown subcommand '" + args[0] + "'");
        std::ostringstream figures;
        command->second(args, figures);
        out << figures.str();
        return 0;
    } catch (const UsageError& error) {
        err << "dpc_fit: " << error.what() << "\n" << usage;
        return 2;
    } catch (const FitError& error) {
        err << "dpc_fit: " << error.what() << "\n";
        return 1;
    }
}

}
