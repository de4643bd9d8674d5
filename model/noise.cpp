#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <map>
#include <sstream>

#include "table.hpp"

namespace dpc {

namespace {

constexpr double pi = 3.14159265358979323846;

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    std::size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    if (i == 0 || i >= time.size())
        throw NoiseError("time " + std::to_string(t) + " outside the run");
    double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + share * (value[i] - value[i - 1]);
}

// mean of shift over the crossings in [from, to)
double mean_shift(const std::vector<double>& at, const std::vector<double>& shift, double from, double to)
{
    double sum = 0;
    int count = 0;
    for (std::size_t i = 0; i < at.size(); ++i) {
        if (at[i] >= from && at[i] < to) {
            sum += shift[i];
            ++count;
        }
    }
    if (count == 0)
        throw NoiseError("no tank crossing between " + std::to_string(from) + " and " + std::to_string(to) + " s");
    return sum / count;
}

void fft(std::vector<std::complex<double>>& data)
{
    std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        std::complex<double> step = std::polar(1.0, -2 * pi / length);
        for (std::size_t start = 0; start < n; start += length) {
            std::complex<double> turn = 1;
            for (std::size_t k = 0; k < length / 2; ++k) {
                std::complex<double> a = data[start + k], b = data[start + k + length / 2] * turn;
                data[start + k] = a + b;
                data[start + k + length / 2] = a - b;
                turn *= step;
            }
        }
    }
}

void check_spectrum(const Spectrum& spectrum, const std::string& name)
{
    if (spectrum.hz.size() < 2 || spectrum.hz.size() != spectrum.psd.size())
        throw NoiseError(name + ": fewer than two points");
    for (std::size_t i = 0; i < spectrum.hz.size(); ++i) {
        if (!(spectrum.hz[i] > 0) || !(spectrum.psd[i] >= 0) || !std::isfinite(spectrum.psd[i]))
            throw NoiseError(name + ": point " + std::to_string(i) + " is not a positive frequency and density");
        if (i > 0 && !(spectrum.hz[i] > spectrum.hz[i - 1]))
            throw NoiseError(name + ": frequencies do not rise at point " + std::to_string(i));
    }
}

}

double spectrum_at(const Spectrum& spectrum, double f)
{
    const std::vector<double>& x = spectrum.hz;
    if (f <= x.front())
        return spectrum.psd.front();
    if (f >= x.back())
        return spectrum.psd.back();
    std::size_t i = std::upper_bound(x.begin(), x.end(), f) - x.begin();
    double a = spectrum.psd[i - 1], b = spectrum.psd[i];
    double share = std::log(f / x[i - 1]) / std::log(x[i] / x[i - 1]);
    if (a <= 0 || b <= 0)
        return a + share * (b - a);
    return a * std::pow(b / a, share);
}

Spectrum read_noise_spectrum(const std::string& path, double ohms)
{
    Columns<NoiseError> table = read_columns<NoiseError>(path);
    Spectrum spectrum;
    spectrum.hz = table.column("frequency");
    for (double value : table.column("onoise_spectrum"))
        spectrum.psd.push_back(value * value / (ohms * ohms));
    check_spectrum(spectrum, path);
    return spectrum;
}

double integrate(const std::function<double(double)>& density, double low, double high, int points)
{
    if (!(low > 0) || !(high > low) || points < 2)
        throw NoiseError("integration needs 0 < low < high");
    double ratio = std::log(high / low) / (points - 1);
    double sum = 0, previous_f = low, previous = density(low);
    for (int i = 1; i < points; ++i) {
        double f = low * std::exp(ratio * i);
        double value = density(f);
        sum += (value + previous) / 2 * (f - previous_f);
        previous_f = f;
        previous = value;
    }
    return sum;
}

std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& value, double level)
{
    std::vector<double> result;
    for (std::size_t i = 1; i < time.size(); ++i)
        if (value[i - 1] < level && value[i] >= level)
            result.push_back(time[i - 1] + (level - value[i - 1]) / (value[i] - value[i - 1]) * (time[i] - time[i - 1]));
    return result;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (time.size() != value.size())
        throw NoiseError("a wave's columns differ in length");
    return interpolate(time, value, t);
}

namespace {

bool crosses(const std::vector<double>& value, double level, std::size_t i)
{
    return (value[i - 1] - level) * (value[i] - level) <= 0 && value[i] != value[i - 1];
}

double crossing(const std::vector<double>& time, const std::vector<double>& value, double level, std::size_t i)
{
    return time[i - 1] + (level - value[i - 1]) / (value[i] - value[i - 1]) * (time[i] - time[i - 1]);
}

}

double crossing_after(const std::vector<double>& time, const std::vector<double>& value, double level, double t)
{
    if (time.size() != value.size())
        throw NoiseError("a wave's columns differ in length");
    for (std::size_t i = 1; i < time.size(); ++i)
        if (time[i] > t && crosses(value, level, i))
            return crossing(time, value, level, i);
    throw NoiseError("no crossing after " + std::to_string(t) + " s");
}

StageCrossing stage_crossing(const std::vector<double>& time, const std::vector<double>& input,
                             const std::vector<double>& node, double level, double anchor)
{
    if (time.size() != input.size())
        throw NoiseError("a wave's columns differ in length");
    StageCrossing result{std::nan(""), crossing_after(time, node, level, anchor)};
    for (std::size_t i = 1; i < time.size() && time[i - 1] <= result.node; ++i) {
        if (!crosses(input, level, i))
            continue;
        double at = crossing(time, input, level, i);
        if (at >= anchor && at <= result.node)
            result.input = at;
    }
    if (std::isnan(result.input))
        throw NoiseError("the input does not cross between " + std::to_string(anchor) + " s and the node's crossing at " +
                         std::to_string(result.node) + " s");
    return result;
}

std::vector<IsfPoint> isf_points(const std::vector<double>& kick_time, const std::vector<double>& kick_tank,
                                 const std::vector<double>& still_time, const std::vector<double>& still_tank,
                                 const std::vector<double>& still_p, const std::vector<double>& still_n,
                                 const KickPlan& plan)
{
    if (plan.count < 2 || !(plan.charge != 0) || !(plan.spacing > 0))
        throw NoiseError("a kick plan needs two kicks, a charge and a spacing");
    std::vector<double> kicked = rising_crossings(kick_time, kick_tank, 0.0);
    std::vector<double> still = rising_crossings(still_time, still_tank, 0.0);
    std::size_t pairs = std::min(kicked.size(), still.size());
    double end = plan.first + plan.count * plan.spacing;
    if (pairs < 10 || still[pairs - 1] < end)
        throw NoiseError("the runs end before the last kick has settled");

    // crossings pair by count; a pair further apart than a quarter period means a lost cycle
    double period = (still[pairs - 1] - still[0]) / (pairs - 1);
    std::vector<double> at, shift;
    for (std::size_t i = 0; i < pairs; ++i) {
        if (std::fabs(kicked[i] - still[i]) > period / 4)
            throw NoiseError("kicked and still runs lose their pairing at " + std::to_string(still[i]) + " s");
        at.push_back(still[i]);
        shift.push_back(kicked[i] - still[i]);
    }

    std::vector<IsfPoint> points;
    for (int k = 0; k < plan.count; ++k) {
        double start = plan.first + k * plan.spacing;
        double middle = start + plan.centre;
        double before = mean_shift(at, shift, start - 2 * period, start);
        double after = mean_shift(at, shift, start + plan.spacing - 2 * period, start + plan.spacing);

        std::size_t next = std::upper_bound(still.begin(), still.end(), middle) - still.begin();
        if (next == 0 || next >= still.size())
            throw NoiseError("kick " + std::to_string(k) + " lies outside the still run's cycles");
        IsfPoint point;
        point.phase = (middle - still[next - 1]) / (still[next] - still[next - 1]);
        point.shift_per_charge = (after - before) / plan.charge;
        point.vp = interpolate(still_time, still_p, middle);
        point.vn = interpolate(still_time, still_n, middle);
        points.push_back(point);
    }
    std::sort(points.begin(), points.end(), [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });
    return points;
}

std::vector<double> phase_weights(const std::vector<IsfPoint>& points)
{
    std::size_t n = points.size();
    if (n < 2)
        throw NoiseError("the ISF needs two points");
    std::vector<double> weights(n);
    for (std::size_t i = 0; i < n; ++i) {
        double before = i > 0 ? points[i - 1].phase : points[n - 1].phase - 1;
        double after = i + 1 < n ? points[i + 1].phase : points[0].phase + 1;
        weights[i] = (after - before) / 2;
        if (!(weights[i] > 0))
            throw NoiseError("ISF phases are not in order");
    }
    return weights;
}

Spectrum oscillator_timing(const std::vector<IsfPoint>& points, const std::vector<double>& white,
                           const std::vector<Spectrum>& flicker)
{
    if (white.size() != points.size() || flicker.size() != points.size())
        throw NoiseError("the noise runs and the ISF points differ in number");
    std::vector<double> weights = phase_weights(points);
    double white_rate = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        if (!(white[i] >= 0))
            throw NoiseError("negative white noise at point " + std::to_string(i));
        white_rate += weights[i] * points[i].shift_per_charge * points[i].shift_per_charge * white[i];
    }

    Spectrum timing;
    const Spectrum& grid = flicker.front();
    for (std::size_t j = 0; j < grid.hz.size(); ++j) {
        double f = grid.hz[j];
        double mean = 0;
        for (std::size_t i = 0; i < points.size(); ++i) {
            if (flicker[i].hz != grid.hz)
                throw NoiseError("the low-frequency runs differ in their frequencies");
            double excess = std::max(flicker[i].psd[j] - flicker[i].psd.back(), 0.0);
            mean += weights[i] * points[i].shift_per_charge * std::sqrt(excess);
        }
        timing.hz.push_back(f);
        timing.psd.push_back((white_rate + mean * mean) / (4 * pi * pi * f * f));
    }
    return timing;
}

Spectrum common_timing(const std::vector<IsfPoint>& points, double sensitivity, const std::vector<Spectrum>& flicker)
{
    std::vector<IsfPoint> mean = points;
    for (IsfPoint& point : mean)
        point.shift_per_charge = sensitivity;
    return oscillator_timing(mean, std::vector<double>(points.size(), 0.0), flicker);
}

Spectrum switched_current(const Spectrum& on, double share)
{
    check_spectrum(on, "pump noise");
    if (!(share > 0 && share < 1))
        throw NoiseError("the overlap share must lie between 0 and 1");
    Spectrum result = on;
    double white = on.psd.back();
    for (double& value : result.psd)
        value = white * share + std::max(value - white, 0.0) * share * share;
    return result;
}

double edge_jitter(const Spectrum& current_noise, double current, double window)
{
    check_spectrum(current_noise, "edge noise");
    if (!(std::fabs(current) > 0) || !(window > 0))
        throw NoiseError("an edge needs a slewing current and a window");
    double charge = integrate(
        [&](double f) {
            double gate = std::sin(pi * f * window) / (pi * f);
            return spectrum_at(current_noise, f) * gate * gate;
        },
        jitter_low_hz, std::max(current_noise.hz.back(), 100 / window), 20000);
    return std::sqrt(charge) / std::fabs(current);
}

namespace {

// log grid from low to high, ten points a decade and both ends
std::vector<double> decade_grid(double low, double high)
{
    std::vector<double> grid;
    int steps = std::max(1, static_cast<int>(std::ceil(10 * std::log10(high / low))));
    for (int i = 0; i <= steps; ++i)
        grid.push_back(low * std::pow(high / low, static_cast<double>(i) / steps));
    return grid;
}

}

Spectrum charge_timing(const Spectrum& current_noise, double current, double window)
{
    check_spectrum(current_noise, "edge noise");
    if (!(std::fabs(current) > 0) || !(window > 0))
        throw NoiseError("an edge needs a slewing current and a window");

    // fine enough to follow the window's nulls up to a hundred times its rate
    double high = std::max(current_noise.hz.back(), 100 / window);
    Spectrum timing;
    int points = 20000;
    for (int i = 0; i < points; ++i) {
        double f = 1e3 * std::pow(high / 1e3, static_cast<double>(i) / (points - 1));
        double gate = std::sin(pi * f * window) / (pi * f);
        timing.hz.push_back(f);
        timing.psd.push_back(spectrum_at(current_noise, f) * gate * gate / (current * current));
    }
    return timing;
}

Spectrum pair_timing(const Spectrum& voltage_noise, double slew_rate)
{
    check_spectrum(voltage_noise, "pair noise");
    if (!(std::fabs(slew_rate) > 0) || !std::isfinite(slew_rate))
        throw NoiseError("a pair needs a slew rate at its crossing");
    Spectrum timing = voltage_noise;
    for (double& value : timing.psd)
        value /= slew_rate * slew_rate;
    return timing;
}

Spectrum sampled_timing(const Spectrum& timing, double rate)
{
    check_spectrum(timing, "stage timing");
    double nyquist = rate / 2;
    if (!(nyquist > 1e4))
        throw NoiseError("an edge rate of " + std::to_string(rate) + " Hz is too low");
    double folded = 0;
    if (timing.hz.back() > nyquist) {
        std::size_t first = std::upper_bound(timing.hz.begin(), timing.hz.end(), nyquist) - timing.hz.begin();
        double previous_f = nyquist, previous = spectrum_at(timing, nyquist);
        for (std::size_t i = first; i < timing.hz.size(); ++i) {
            folded += (timing.psd[i] + previous) / 2 * (timing.hz[i] - previous_f);
            previous_f = timing.hz[i];
            previous = timing.psd[i];
        }
    }
    Spectrum result;
    for (double f : decade_grid(1e3, nyquist)) {
        result.hz.push_back(f);
        result.psd.push_back(spectrum_at(timing, f) + folded / nyquist);
    }
    return result;
}

double timing_rms(const Spectrum& timing)
{
    check_spectrum(timing, "stage timing");
    double sum = 0;
    for (std::size_t i = 1; i < timing.hz.size(); ++i) {
        double low = std::max(timing.hz[i - 1], jitter_low_hz);
        if (timing.hz[i] <= low)
            continue;
        sum += (spectrum_at(timing, low) + timing.psd[i]) / 2 * (timing.hz[i] - low);
    }
    return std::sqrt(sum);
}

Spectrum add_spectra(const Spectrum& a, const Spectrum& b)
{
    check_spectrum(a, "first density");
    check_spectrum(b, "second density");
    Spectrum sum = a;
    for (std::size_t i = 0; i < sum.hz.size(); ++i)
        sum.psd[i] += spectrum_at(b, sum.hz[i]);
    return sum;
}

std::vector<double> chain_crossings(const std::vector<double>& time, const std::vector<std::vector<double>>& nodes,
                                    const std::vector<double>& levels, double end)
{
    if (nodes.empty() || nodes.size() != levels.size())
        throw NoiseError("a chain needs a level for each of its nodes");
    std::vector<double> result(nodes.size());
    double before = end;
    for (std::size_t k = nodes.size(); k-- > 0;) {
        const std::vector<double>& value = nodes[k];
        if (value.size() != time.size())
            throw NoiseError("a wave's columns differ in length");
        double found = std::nan("");
        for (std::size_t i = 1; i < time.size() && time[i - 1] <= before; ++i) {
            if (!crosses(value, levels[k], i))
                continue;
            double at = crossing(time, value, levels[k], i);
            if (at <= before)
                found = at;
        }
        if (std::isnan(found))
            throw NoiseError("stage " + std::to_string(k) + " of the chain does not cross before " +
                             std::to_string(before) + " s");
        result[k] = found;
        before = found;
    }
    return result;
}

double slope_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (time.size() != value.size())
        throw NoiseError("a wave's columns differ in length");
    std::size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    if (i == 0 || i >= time.size())
        throw NoiseError("time " + std::to_string(t) + " outside the run");
    return (value[i] - value[i - 1]) / (time[i] - time[i - 1]);
}

double node_capacitance(double frequency, double imaginary_admittance)
{
    if (!(frequency > 0) || !std::isfinite(imaginary_admittance) || imaginary_admittance == 0)
        throw NoiseError("no capacitance from an admittance of " + std::to_string(imaginary_admittance) + " S");
    return std::fabs(imaginary_admittance) / (2 * pi * frequency);
}

double slew_window(double capacitance, double swing, double current)
{
    if (!(capacitance > 0) || !(swing > 0) || !(std::fabs(current) > 0))
        throw NoiseError("a slew needs a capacitance, a swing and a current");
    return capacitance * swing / std::fabs(current);
}

double mean_period(const std::vector<double>& time, const std::vector<double>& tank, double from)
{
    if (time.size() != tank.size())
        throw NoiseError("a wave's columns differ in length");
    std::vector<double> all = rising_crossings(time, tank, 0.0), after;
    for (double t : all)
        if (t >= from)
            after.push_back(t);
    std::size_t n = after.size();
    if (n < 10)
        throw NoiseError("fewer than ten cycles after " + std::to_string(from) + " s");
    double middle = (n - 1) / 2.0, mean = 0, slope = 0, spread = 0;
    for (double t : after)
        mean += t / n;
    for (std::size_t k = 0; k < n; ++k) {
        slope += (k - middle) * (after[k] - mean);
        spread += (k - middle) * (k - middle);
    }
    return slope / spread;
}

double fractional_pushing(double period_high, double period_low, double step)
{
    if (!(period_high > 0) || !(period_low > 0) || !(step > 0))
        throw NoiseError("pushing needs two positive periods and a positive step");
    double high = 1 / period_high, low = 1 / period_low;
    return (high - low) / ((high + low) / 2) / step;
}

double band_power(const std::vector<double>& record, double rate, double low, double high)
{
    std::size_t n = 1;
    while (n * 2 <= record.size())
        n *= 2;
    if (n < 64)
        throw NoiseError("a record of " + std::to_string(record.size()) + " samples is too short");
    std::vector<double> x(record.end() - n, record.end());
    for (double value : x)
        if (!std::isfinite(value))
            throw NoiseError("the record holds a value that is not finite");

    // straight line by least squares
    double middle = (n - 1) / 2.0, mean = 0, slope = 0, spread = 0;
    for (std::size_t k = 0; k < n; ++k)
        mean += x[k] / n;
    for (std::size_t k = 0; k < n; ++k) {
        slope += (k - middle) * (x[k] - mean);
        spread += (k - middle) * (k - middle);
    }
    slope /= spread;

    std::vector<std::complex<double>> data(n);
    double window_power = 0;
    for (std::size_t k = 0; k < n; ++k) {
        double w = 0.5 - 0.5 * std::cos(2 * pi * k / n);
        data[k] = (x[k] - mean - slope * (k - middle)) * w;
        window_power += w * w;
    }
    fft(data);
    double step = rate / n, power = 0;
    for (std::size_t m = 1; m <= n / 2; ++m) {
        double f = m * step;
        if (f < low || f > high)
            continue;
        double scale = m == n / 2 ? 1.0 : 2.0;
        power += scale * std::norm(data[m]) / window_power / n;
    }
    return power;
}

namespace {

Spectrum table_spectrum(const std::map<std::string, std::vector<std::vector<double>>>& rows, const std::string& key,
                        const std::string& path)
{
    auto found = rows.find(key);
    if (found == rows.end())
        throw NoiseError(path + ": no " + key);
    Spectrum spectrum;
    for (const std::vector<double>& row : found->second) {
        if (row.size() != 2)
            throw NoiseError(path + ": " + key + " needs a frequency and a density");
        spectrum.hz.push_back(row[0]);
        spectrum.psd.push_back(row[1]);
    }
    check_spectrum(spectrum, path + ": " + key);
    return spectrum;
}

double single(const std::map<std::string, std::vector<std::vector<double>>>& rows, const std::string& key,
              const std::string& path)
{
    auto found = rows.find(key);
    if (found == rows.end() || found->second.size() != 1 || found->second[0].size() != 1)
        throw NoiseError(path + ": " + key + " must be given once, with one value");
    double value = found->second[0][0];
    if (!std::isfinite(value))
        throw NoiseError(path + ": " + key + " is not finite");
    return value;
}

}

NoiseInputs read_noise_inputs(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw NoiseError("cannot read " + path);
    std::map<std::string, std::vector<std::vector<double>>> rows;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key[0] == '#')
            continue;
        std::vector<double> values;
        std::string word;
        while (words >> word) {
            const char* end = nullptr;
            double value;
            if (!table_text::parse_number(word.c_str(), &end, &value))
                throw NoiseError(path + ":" + std::to_string(number) + ": '" + word + "' is not a number");
            values.push_back(value);
        }
        if (values.empty())
            throw NoiseError(path + ":" + std::to_string(number) + ": " + key + " has no value");
        rows[key].push_back(values);
    }
    NoiseInputs inputs;
    inputs.oscillator = table_spectrum(rows, "osc_timing_psd", path);
    inputs.oscillator_common = table_spectrum(rows, "osc_common_timing_psd", path);
    inputs.pump = table_spectrum(rows, "pump_current_psd", path);
    inputs.filter = table_spectrum(rows, "filter_voltage_psd", path);
    for (const std::string& name : reference_edge_sources)
        inputs.reference_edges[name] = table_spectrum(rows, name + "_edge_psd", path);
    for (const std::string& name : output_edge_sources)
        inputs.output_edges[name] = table_spectrum(rows, name + "_output_psd", path);
    inputs.supply_sensitivity = single(rows, "dtc_supply_s_per_v", path);
    inputs.supply_window = single(rows, "dtc_supply_window_s", path);
    inputs.pushing = single(rows, "osc_pushing_per_v", path);
    if (!(inputs.supply_window > 0))
        throw NoiseError(path + ": the supply window must be positive");
    return inputs;
}

double reference_phase_dbc(double f)
{
    double slope = std::pow(10.0, reference_1khz_dbc / 10) * 1e6 / (f * f);
    return 10 * std::log10(slope + std::pow(10.0, reference_floor_dbc / 10));
}

double filter_impedance_magnitude(const Filter& filter, double f)
{
    std::complex<double> s(0, 2 * pi * f);
    double total = filter.c1 + filter.c2;
    double tau_pole = filter.r * filter.c1 * filter.c2 / total;
    return std::abs((1.0 + s * filter.r * filter.c1) / (s * total * (1.0 + s * tau_pole)));
}

std::vector<NoiseDensity> output_densities(const LinearLoop& loop, const NoiseInputs& inputs, double dtc_step)
{
    double f_ref = 1 / loop.t_ref;
    double f_out = loop.ratio / loop.t_ref;
    double high = f_ref / 2;
    auto low_pass = [loop](double f) {
        std::complex<double> gain = open_loop(loop, f);
        return std::norm(gain / (1.0 + gain));
    };
    auto high_pass = [loop](double f) {
        std::complex<double> gain = open_loop(loop, f);
        return std::norm(1.0 / (1.0 + gain));
    };

    // vctrl noise to output timing, in s^2 per V^2
    double kvco = loop.kvco;
    auto tuning = [kvco, f_out](double f) {
        double scale = kvco / (2 * pi * f * f_out);
        return scale * scale;
    };

    // white timing of every edge over the first Nyquist zone
    auto per_edge = [low_pass, high](double rms) {
        return [low_pass, high, rms](double f) { return rms * rms / high * low_pass(f); };
    };

    double supply_edge = inputs.supply_sensitivity * supply_noise / std::sqrt(2 * inputs.supply_window);
    double pushing = inputs.pushing;
    Filter filter = loop.filter;
    std::vector<NoiseDensity> densities = {
        {"oscillator", [inputs, high_pass](double f) { return spectrum_at(inputs.oscillator, f) * high_pass(f); }},
        {"oscillator_common",
         [inputs, high_pass](double f) { return spectrum_at(inputs.oscillator_common, f) * high_pass(f); }},
        {"oscillator_supply", [pushing, high_pass](double f) {
             double timing = pushing * supply_noise / (2 * pi * f);
             return timing * timing * high_pass(f);
         }},
        {"pump", [inputs, filter, tuning, high_pass](double f) {
             double z = filter_impedance_magnitude(filter, f);
             return spectrum_at(inputs.pump, f) * z * z * tuning(f) * high_pass(f);
         }},
        {"filter", [inputs, tuning, high_pass](double f) { return spectrum_at(inputs.filter, f) * tuning(f) * high_pass(f); }},

        {"quantisation", [dtc_step, f_ref, high, low_pass](double f) {
             double shaping = 2 * std::sin(pi * f / f_ref);
             return dtc_step * dtc_step / 12 / high * shaping * shaping * low_pass(f);
         }},
        {"supply", per_edge(supply_edge)},
        {"reference", [f_ref, low_pass](double f) {
             double phase = 2 * std::pow(10.0, reference_phase_dbc(f) / 10);
             return phase / (4 * pi * pi * f_ref * f_ref) * low_pass(f);
         }},
    };

    // a stage can feed both the output and the retimer, and is one source
    std::map<std::string, std::pair<const Spectrum*, const Spectrum*>> edges;
    for (const auto& [name, density] : inputs.reference_edges)
        edges[name].first = &density;
    for (const auto& [name, density] : inputs.output_edges)
        edges[name].second = &density;
    for (const auto& [name, both] : edges) {
        Spectrum reference = both.first ? *both.first : Spectrum{};
        Spectrum output = both.second ? *both.second : Spectrum{};
        densities.push_back({name, [reference, output, low_pass](double f) {
                                 double sum = 0;
                                 if (!reference.hz.empty())
                                     sum += spectrum_at(reference, f) * low_pass(f);
                                 if (!output.hz.empty())
                                     sum += spectrum_at(output, f);
                                 return sum;
                             }});
    }
    return densities;
}

std::vector<JitterSource> jitter_sources(const LinearLoop& loop, const NoiseInputs& inputs, double dtc_step,
                                         const std::vector<double>& fractional_record)
{
    double f_ref = 1 / loop.t_ref;
    std::vector<JitterSource> result;
    for (const NoiseDensity& source : output_densities(loop, inputs, dtc_step))
        result.push_back({source.name, std::sqrt(integrate(source.density, jitter_low_hz, f_ref / 2))});
    result.push_back({"fractional", std::sqrt(band_power(fractional_record, f_ref, jitter_low_hz, f_ref / 2))});
    return result;
}

void write_phase_noise(const std::string& path, const std::vector<NoiseDensity>& densities, double f_out,
                       double low, double high)
{
    std::ofstream file(path);
    file << "offset_hz";
    for (const NoiseDensity& source : densities)
        file << " " << source.name;
    file << " total\n";
    const int points = 161;
    for (int i = 0; i < points; ++i) {
        double f = low * std::pow(high / low, i / (points - 1.0));
        double total = 0;
        file << f;
        for (const NoiseDensity& source : densities) {
            double density = source.density(f);
            total += density;
            file << " " << 10 * std::log10(2 * pi * pi * f_out * f_out * density);
        }
        file << " " << 10 * std::log10(2 * pi * pi * f_out * f_out * total) << "\n";
    }
    file.close();
    if (!file)
        throw NoiseError("cannot write " + path);
}

}
