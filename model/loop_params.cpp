#include "loop_params.hpp"
#include "spline.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace dpc {

namespace {

struct Key {
    std::size_t count;
    double scale;
};

// keys, value counts and scale to SI; fout_mhz rows (band, then one value per fout_vctrl_v point)
// are read apart. Phase error is t(fb_dtc) - t(ref), and charges and currents count into vctrl.
const std::map<std::string, Key> keys = {
    {"f_ref_mhz", {1, 1e6}},
    {"vdd_v", {1, 1}},
    {"fout_vctrl_v", {0, 1}},
    {"fb_delay_ps", {1, 1e-12}},
    {"fb_high_ns", {1, 1e-9}},
    {"dtc_delay_ps", {dtc_codes, 1e-12}},
    {"pump_code", {1, 1}},
    {"pump_vctrl_v", {3, 1}},
    {"pump_up_ua", {3, 1e-6}},
    {"pump_dn_ua", {3, 1e-6}},
    {"pump_gain_fc_per_ps", {1, 1e-3}},
    {"pfd_overlap_ps", {1, 1e-12}},
    {"trim_code", {1, 1}},
    {"zero_charge_fc", {3, 1e-15}},
    {"trim_step_fc", {1, 1e-15}},
    {"leak_lock_na", {1, 1e-9}},
    {"leak_standby_na", {1, 1e-9}},
    {"bias_on_us", {1, 1e-6}},
    {"osc_start_ns", {1, 1e-9}},
    {"filter_r_kohm", {1, 1e3}},
    {"filter_c1_pf", {1, 1e-12}},
    {"filter_c2_pf", {1, 1e-12}},
    {"sampler_offset_ps", {1, 1e-12}},
    {"loop_delay_ns", {1, 1e-9}},
};

// present only with pump_step_fc rows (control voltage, then one charge for each error)
const std::map<std::string, Key> optional_keys = {
    {"pump_step_ps", {0, 1e-12}},
};

double parse_value(const std::string& text, const std::string& where)
{
    errno = 0;
    char* stop = nullptr;
    double value = std::strtod(text.c_str(), &stop);
    if (text.empty() || *stop != '\0' || errno == ERANGE || !std::isfinite(value))
        throw ParamError(where + "'" + text + "' is not a number");
    return value;
}

int parse_integer(double value, const std::string& where)
{
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw ParamError(where + "expected an integer, found " + std::to_string(value));
    return static_cast<int>(value);
}

// piecewise linear, held at the ends
double table(const std::array<double, 3>& x, const std::array<double, 3>& y, double at)
{
    if (at <= x[0])
        return y[0];
    if (at >= x[2])
        return y[2];
    std::size_t i = at < x[1] ? 0 : 1;
    return y[i] + (y[i + 1] - y[i]) * (at - x[i]) / (x[i + 1] - x[i]);
}

Spline band_point(const LoopParams& params, int band, double vctrl)
{
    auto above = params.fout.lower_bound(band);
    if (above == params.fout.end() || (above->first != band && above == params.fout.begin()))
        throw ParamError(params.path + ": band " + std::to_string(band) + " is outside the listed bands " +
                         std::to_string(params.fout.begin()->first) + " to " +
                         std::to_string(params.fout.rbegin()->first));
    Spline high = spline(params.fout_vctrl, above->second, vctrl);
    if (above->first == band)
        return high;
    auto below = std::prev(above);
    Spline low = spline(params.fout_vctrl, below->second, vctrl);
    double share = double(band - below->first) / double(above->first - below->first);
    return {low.value + share * (high.value - low.value), low.slope + share * (high.slope - low.slope)};
}

}

double pump_dac(int icp)
{
    return 300e-6 + 20e-6 * icp;
}

double LoopParams::frequency(int band, double vctrl) const
{
    return band_point(*this, band, vctrl).value;
}

double LoopParams::gain(int band, double vctrl) const
{
    return band_point(*this, band, vctrl).slope;
}

double LoopParams::pump_scale(int icp) const
{
    return pump_dac(icp) / pump_dac(pump_code);
}

// outside the measured points the sink loses its headroom towards 0 V and the source towards vdd
double LoopParams::up_current(int icp, double vctrl) const
{
    double current = table(pump_vctrl, pump_up, vctrl);
    if (vctrl < pump_vctrl[0])
        current *= std::max(vctrl, 0.0) / pump_vctrl[0];
    return current * pump_scale(icp);
}

double LoopParams::down_current(int icp, double vctrl) const
{
    double current = table(pump_vctrl, pump_dn, vctrl);
    if (vctrl > pump_vctrl[2])
        current *= std::max(vdd - vctrl, 0.0) / (vdd - pump_vctrl[2]);
    return current * pump_scale(icp);
}

double LoopParams::charge_gain(int icp) const
{
    return pump_gain * pump_scale(icp);
}

double LoopParams::zero_phase_charge(int icp, int trim, double vctrl) const
{
    return (table(pump_vctrl, zero_charge, vctrl) + (trim - trim_code) * trim_step) * pump_scale(icp);
}

// straight lines between the errors and beyond the ends, held beyond the outer voltages
double LoopParams::cycle_charge(int icp, double vctrl, double error) const
{
    if (!has_step_charge())
        return -error * charge_gain(icp);
    std::size_t n = step_error.size();
    std::size_t i = std::upper_bound(step_error.begin(), step_error.end(), error) - step_error.begin();
    i = std::clamp<std::size_t>(i, 1, n - 1) - 1;
    double share = (error - step_error[i]) / (step_error[i + 1] - step_error[i]);
    auto row = [&](const std::vector<double>& charge) { return charge[i] + share * (charge[i + 1] - charge[i]); };

    auto above = step_charge.lower_bound(vctrl);
    if (above == step_charge.end())
        return row(std::prev(above)->second) * pump_scale(icp);
    if (above == step_charge.begin() || above->first == vctrl)
        return row(above->second) * pump_scale(icp);
    auto below = std::prev(above);
    double part = (vctrl - below->first) / (above->first - below->first);
    return (row(below->second) + part * (row(above->second) - row(below->second))) * pump_scale(icp);
}

// secant between the points nearest zero on either side
double LoopParams::small_signal_gain(int icp, double vctrl) const
{
    if (!has_step_charge())
        return charge_gain(icp);
    std::size_t above = std::upper_bound(step_error.begin(), step_error.end(), 0.0) - step_error.begin();
    std::size_t below = above - 1;
    if (step_error[below] == 0)
        --below;
    double late = step_error[above], early = step_error[below];
    return -(cycle_charge(icp, vctrl, late) - cycle_charge(icp, vctrl, early)) / (late - early);
}

LoopParams load_params(const std::string& path, ParamScope scope)
{
    std::ifstream file(path);
    if (!file)
        throw ParamError(path + ": cannot open the parameter file");

    LoopParams params;
    params.path = path;
    std::map<std::string, std::vector<double>> values;
    std::string line;
    std::size_t number = 0;

    while (std::getline(file, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number) + ": ";
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        std::string name;
        if (!(fields >> name))
            continue;

        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty())
            throw ParamError(where + name + " has no value");

        if (name == "corner") {
            if (words.size() != 1 || !params.corner.empty())
                throw ParamError(where + "corner takes one word, once");
            params.corner = words[0];
            continue;
        }
        if (name == "fout_mhz") {
            int band = parse_integer(parse_value(words[0], where), where);
            if (band < 0 || band >= band_count || params.fout.count(band))
                throw ParamError(where + "band " + words[0] + " is out of range or listed twice");
            std::vector<double> row;
            for (std::size_t i = 1; i < words.size(); ++i)
                row.push_back(parse_value(words[i], where) * 1e6);
            params.fout[band] = row;
            continue;
        }

        if (name == "pump_step_fc") {
            double vctrl = parse_value(words[0], where);
            if (params.step_charge.count(vctrl))
                throw ParamError(where + "pump_step_fc at " + words[0] + " V is listed twice");
            std::vector<double>& row = params.step_charge[vctrl];
            for (std::size_t i = 1; i < words.size(); ++i)
                row.push_back(parse_value(words[i], where) * 1e-15);
            continue;
        }

        auto key = keys.find(name);
        if (key == keys.end()) {
            key = optional_keys.find(name);
            if (key == optional_keys.end())
                throw ParamError(where + "unknown name '" + name + "'");
        }
        std::vector<double>& list = values[name];
        for (const std::string& word : words)
            list.push_back(parse_value(word, where) * key->second.scale);
        if (key->second.count == 1 && list.size() > 1)
            throw ParamError(where + name + " takes one value, once");
        if (key->second.count > 1 && list.size() > key->second.count)
            throw ParamError(where + name + " has more than " + std::to_string(key->second.count) + " values");
    }

    // completeness
    std::string where = path + ": ";
    if (params.corner.empty())
        throw ParamError(where + "missing corner");
    const std::set<std::string> band_keys = {"f_ref_mhz", "vdd_v", "fout_vctrl_v"};
    for (const auto& [name, key] : keys) {
        auto found = values.find(name);
        if (found == values.end() && scope == ParamScope::bands && !band_keys.count(name))
            continue;
        if (found == values.end())
            throw ParamError(where + "missing " + name);
        if (key.count > 0 && found->second.size() != key.count)
            throw ParamError(where + name + " has " + std::to_string(found->second.size()) + " values, expected " +
                             std::to_string(key.count));
    }

    auto one = [&](const char* name) { return values[name][0]; };
    auto three = [&](const char* name) {
        const std::vector<double>& v = values[name];
        return std::array<double, 3>{v[0], v[1], v[2]};
    };

    auto require = [&](bool ok, const std::string& text) {
        if (!ok)
            throw ParamError(where + text);
    };

    // oscillator
    params.f_ref = one("f_ref_mhz");
    params.vdd = one("vdd_v");
    params.fout_vctrl = values["fout_vctrl_v"];
    require(params.f_ref > 1e6 && params.f_ref < 1e9, "f_ref_mhz out of range");
    require(params.vdd > 0.9 && params.vdd < 1.5, "vdd_v out of range");
    require(params.fout_vctrl.size() >= 2, "fout_vctrl_v needs at least two points");
    for (std::size_t i = 1; i < params.fout_vctrl.size(); ++i)
        require(params.fout_vctrl[i] > params.fout_vctrl[i - 1], "fout_vctrl_v must rise");
    require(params.fout.size() >= 2, "fout_mhz needs at least two bands");
    for (const auto& [band, row] : params.fout) {
        require(row.size() == params.fout_vctrl.size(),
                "fout_mhz band " + std::to_string(band) + " has " + std::to_string(row.size()) + " values, expected " +
                    std::to_string(params.fout_vctrl.size()));
        for (double f : row)
            require(f > 1e9 && f < 10e9, "fout_mhz band " + std::to_string(band) + " is not an output frequency");
    }
    if (scope == ParamScope::bands)
        return params;

    // the rest of the loop
    params.fb_delay = one("fb_delay_ps");
    params.fb_high = one("fb_high_ns");
    std::copy(values["dtc_delay_ps"].begin(), values["dtc_delay_ps"].end(), params.dtc_delay.begin());
    params.pump_code = parse_integer(one("pump_code"), where + "pump_code: ");
    params.pump_vctrl = three("pump_vctrl_v");
    params.pump_up = three("pump_up_ua");
    params.pump_dn = three("pump_dn_ua");
    params.pump_gain = one("pump_gain_fc_per_ps");
    params.pfd_overlap = one("pfd_overlap_ps");
    params.trim_code = parse_integer(one("trim_code"), where + "trim_code: ");
    params.zero_charge = three("zero_charge_fc");
    params.trim_step = one("trim_step_fc");
    params.leak_lock = one("leak_lock_na");
    params.leak_standby = one("leak_standby_na");
    params.bias_on = one("bias_on_us");
    params.osc_start = one("osc_start_ns");
    params.r = one("filter_r_kohm");
    params.c1 = one("filter_c1_pf");
    params.c2 = one("filter_c2_pf");
    params.sampler_offset = one("sampler_offset_ps");
    params.loop_delay = one("loop_delay_ns");
    if (values.count("pump_step_ps") != (params.step_charge.empty() ? 0u : 1u))
        throw ParamError(where + "pump_step_ps and pump_step_fc come together");
    if (values.count("pump_step_ps"))
        params.step_error = values["pump_step_ps"];

    // ranges
    for (int code = 1; code < dtc_codes; ++code)
        require(params.dtc_delay[code] >= params.dtc_delay[code - 1], "dtc_delay_ps must not fall with the code");
    require(params.pump_code >= 0 && params.pump_code < 32, "pump_code out of range");
    require(params.trim_code >= 0 && params.trim_code < 16, "trim_code out of range");
    require(params.pump_vctrl[0] < params.pump_vctrl[1] && params.pump_vctrl[1] < params.pump_vctrl[2],
            "pump_vctrl_v must rise");
    require(params.pump_vctrl[0] > 0 && params.pump_vctrl[2] < params.vdd, "pump_vctrl_v must lie inside the supply");
    for (int i = 0; i < 3; ++i)
        require(params.pump_up[i] > 0 && params.pump_dn[i] > 0, "pump currents must be positive");
    require(params.pump_gain > 0, "pump_gain_fc_per_ps must be positive");
    require(params.pfd_overlap >= 0 && params.pfd_overlap < 2e-9, "pfd_overlap_ps out of range");
    require(params.fb_delay >= 0 && params.fb_delay < 4e-9, "fb_delay_ps out of range");
    require(params.fb_high > 0, "fb_high_ns must be positive");
    require(params.bias_on >= 0 && params.osc_start >= 0, "turn-on times must not be negative");
    require(params.r > 0 && params.c1 > 0 && params.c2 > 0, "filter values must be positive");
    require(params.loop_delay >= 0 && params.loop_delay < params.t_ref(), "loop_delay_ns out of range");
    if (params.has_step_charge()) {
        const std::vector<double>& error = params.step_error;
        require(error.size() >= 3, "pump_step_ps needs at least three points");
        require(error.front() < 0 && error.back() > 0, "pump_step_ps must span both signs of the error");
        for (std::size_t i = 1; i < error.size(); ++i)
            require(error[i] > error[i - 1], "pump_step_ps must rise");
        for (const auto& [vctrl, charge] : params.step_charge) {
            std::string row = "pump_step_fc at " + std::to_string(vctrl) + " V ";
            require(vctrl > 0 && vctrl < params.vdd, row + "lies outside the supply");
            require(charge.size() == error.size(), row + "differs in length from pump_step_ps");
            for (std::size_t i = 1; i < charge.size(); ++i)
                require(charge[i] < charge[i - 1], row + "must fall as the error rises");
        }
    }
    return params;
}

}
