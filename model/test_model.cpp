#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <memory>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

#include <verilated.h>

#include "Vdpc_modulator.h"
#include "loop_linear.hpp"
#include "loop_model.hpp"
#include "loop_params.hpp"
#include "loop_spur.hpp"
#include "noise.hpp"

using namespace dpc;

namespace {

constexpr double pi = 3.14159265358979323846;

int passed = 0;
int failed = 0;

void check(const std::string& name, bool ok, const std::string& detail = "")
{
    std::cout << (ok ? "pass " : "FAIL ") << name;
    if (!ok && !detail.empty())
        std::cout << ": " << detail;
    std::cout << "\n";
    ++(ok ? passed : failed);
}

void near(const std::string& name, double value, double expected, double tolerance)
{
    char detail[160];
    std::snprintf(detail, sizeof detail, "%.9g, expected %.9g within %.3g", value, expected, tolerance);
    check(name, std::fabs(value - expected) <= tolerance, detail);
}

void refused(const std::string& name, const std::function<void()>& action)
{
    try {
        action();
        check(name, false, "accepted");
    } catch (const std::exception& error) {
        check(name, true);
    }
}

// nominal loop of the frequency plan: 580 uA, 9.1 kOhm, 57 pF, 3.0 pF, -50 MHz/V, N = 30
LinearLoop nominal_loop()
{
    LinearLoop loop;
    loop.charge_gain = 580e-6;
    loop.kvco = -50e6;
    loop.ratio = 30;
    loop.t_ref = 8e-9;
    loop.delay = 1.5e-9;
    loop.filter = {9.1e3, 57e-12, 3e-12};
    return loop;
}

// filter

void test_filter()
{
    Filter filter{10e3, 90e-12, 10e-12};
    double current = 100e-6;
    double tau = 90e-9;

    // from rest, one time constant: v = (I t + C1 d) / (C1 + C2), d = I R C1 / (C1 + C2) (1 - 1/e)
    FilterAdvance one = advance_filter(filter, {}, current, tau);
    double across = current * 10e3 * 0.9 * (1 - std::exp(-1.0));
    near("filter vctrl after one time constant", one.end.vctrl, (current * tau + 90e-12 * across) / 100e-12, 1e-12);
    near("filter zero node after one time constant", one.end.zero, (current * tau - 10e-12 * across) / 100e-12, 1e-12);

    // integral against a fine sum of exact steps
    FilterState state;
    double integral = 0;
    const int steps = 20000;
    for (int i = 0; i < steps; ++i) {
        FilterAdvance part = advance_filter(filter, state, current, tau / steps);
        integral += part.vctrl_integral;
        state = part.end;
    }
    near("filter split into 20000 steps ends alike", state.vctrl, one.end.vctrl, 1e-12);
    near("filter integral split alike", integral, one.vctrl_integral, 1e-18);
    double analytic = (current * tau * tau / 2 + 90e-12 * current * 10e3 * 0.9 * (tau - tau * (1 - std::exp(-1.0)))) / 100e-12;
    near("filter integral against the closed form", one.vctrl_integral, analytic, 1e-18);

    // with no current the charge is shared and held
    FilterAdvance later = advance_filter(filter, one.end, 0, 100 * tau);
    near("filter shares its charge", later.end.vctrl, current * tau / 100e-12, 1e-9);
    near("filter holds its charge", later.end.zero, later.end.vctrl, 1e-9);

    FilterAdvance sunk = advance_filter(filter, {}, -current, tau);
    near("filter sink current mirrors the source", sunk.end.vctrl, -one.end.vctrl, 1e-15);
}

// bandwidth and margin

void test_loop_figures()
{
    // second-order type-II loop without pole or delay: L = K (1 + s tz) / s^2. With tz wc = sqrt(3)
    // the margin is atan(sqrt(3)) = 60 deg and wc^2 = 2 K; -3 dB from the textbook closed loop
    double wc = 2 * pi * 1e6;
    LinearLoop ideal;
    ideal.charge_gain = 1e-3;
    ideal.kvco = -1e8;
    ideal.ratio = 30;
    ideal.t_ref = 1e-15;
    ideal.delay = 0;
    double c1 = ideal.charge_gain * 1e8 / (ideal.ratio * wc * wc / 2);
    ideal.filter = {std::sqrt(3.0) / wc / c1, c1, c1 * 1e-9};
    LoopFigures figures = loop_figures(ideal);
    near("ideal loop unity gain (Hz)", figures.unity_hz, 1e6, 1e3);
    near("ideal loop phase margin (deg)", figures.phase_margin_deg, 60, 0.05);

    double wn = wc / std::sqrt(2.0);
    double zeta = std::sqrt(3.0) / wc * wn / 2;
    double a = 1 + 2 * zeta * zeta;
    double w3db = wn * std::sqrt(a + std::sqrt(a * a + 1));
    near("ideal loop -3 dB (Hz)", figures.bandwidth_hz, w3db / (2 * pi), 2e3);

    // nominal loop
    LoopFigures plan = loop_figures(nominal_loop());
    near("nominal loop unity gain (MHz)", plan.unity_hz / 1e6, 1.33, 0.01);
    near("nominal loop -3 dB (MHz)", plan.bandwidth_hz / 1e6, 2.09, 0.02);
    near("nominal loop peaking (dB)", plan.peaking_db, 1.5, 0.05);
    near("nominal loop phase margin (deg)", plan.phase_margin_deg, 62, 0.5);

    // twice the pump current: the crossing moves up, past the zero, by close to a factor of 2
    LinearLoop doubled = nominal_loop();
    doubled.charge_gain *= 2;
    LoopFigures twice = loop_figures(doubled);
    check("doubled pump raises unity gain by 1.6 to 2.1", twice.unity_hz > 1.6 * plan.unity_hz && twice.unity_hz < 2.1 * plan.unity_hz);

    // delay eats margin: 1.5 ns more at 1.33 MHz is 0.72 deg
    LinearLoop delayed = nominal_loop();
    delayed.delay += 1.5e-9;
    near("1.5 ns more loop delay (deg lost)", plan.phase_margin_deg - loop_figures(delayed).phase_margin_deg, 0.72, 0.05);
}

// step predictor

void test_step()
{
    // no delay, 100 ps: the 58 fC kick on C2 shares into C1 with tau = R C1 C2 / (C1 + C2), so
    // over one period the mean vctrl integral is q (T / (C1 + C2) + (1 / C2 - 1 / (C1 + C2)) tau (1 - exp(-T / tau))).
    // At 50 MHz/V and 3.765625 GHz that takes 1.78 ps off the first edge
    LinearLoop loop = nominal_loop();
    loop.delay = 0;
    loop.ratio = 30.125;
    std::vector<double> errors = step_response(loop, 100e-12, 12);
    near("predictor edge 0 holds the step (ps)", errors[0] * 1e12, 100, 1e-9);
    near("predictor edge 1 against the hand case (ps)", errors[1] * 1e12, 100 - 1.78, 0.02);

    LinearLoop plan = nominal_loop();
    plan.ratio = 30.125;
    std::vector<double> plan_errors = step_response(plan, 100e-12, 12);
    near("predictor edge 10 of the nominal loop (ps)", plan_errors[10] * 1e12, 55.4, 1.0);

    std::vector<double> negative = step_response(plan, -100e-12, 12);
    near("predictor is odd in the step", negative[10], -plan_errors[10], 1e-18);

    LinearLoop reversed = plan;
    reversed.kvco = -reversed.kvco;
    check("reversed oscillator gain grows the error", step_response(reversed, 100e-12, 12)[10] > 150e-12);

    LinearLoop dead = plan;
    dead.charge_gain = 0;
    near("dead pump holds the step (ps)", step_response(dead, 100e-12, 12)[10] * 1e12, 100, 1e-9);
}

// band curve in the step predictor

LinearLoop with_line(const LinearLoop& loop, double low_slope, double high_slope)
{
    LinearLoop curved = loop;
    for (int i = -40; i <= 40; ++i) {
        double dv = i * 0.005;
        curved.curve_dv.push_back(dv);
        curved.curve_df.push_back(dv * (dv < 0 ? low_slope : high_slope));
    }
    return curved;
}

void test_step_curve()
{
    LinearLoop plan = nominal_loop();
    plan.ratio = 30.125;
    double straight = step_response(plan, 100e-12, 12)[10];

    LinearLoop line = with_line(plan, plan.kvco, plan.kvco);
    near("a straight curve gives the kvco predictor (ps)", step_response(line, 100e-12, 12)[10] * 1e12,
         straight * 1e12, 0.01);

    LinearLoop doubled = plan;
    doubled.kvco *= 2;
    near("a curve of twice the slope gives twice kvco (ps)",
         step_response(with_line(plan, 2 * plan.kvco, 2 * plan.kvco), 100e-12, 12)[10] * 1e12,
         step_response(doubled, 100e-12, 12)[10] * 1e12, 0.01);

    // gain halved below the lock point: a positive step drives vctrl down and is corrected less,
    // a negative step drives it up and is corrected as on the line
    LinearLoop bent = with_line(plan, plan.kvco / 2, plan.kvco);
    check("a curve halved below lock corrects a positive step less",
          step_response(bent, 100e-12, 12)[10] > straight + 5e-12);
    near("a curve halved below lock leaves a negative step as the line (ps)",
         step_response(bent, -100e-12, 12)[10] * 1e12, -straight * 1e12, 0.01);
    LinearLoop raised = with_line(plan, plan.kvco, plan.kvco / 2);
    check("a curve halved above lock corrects a negative step less",
          step_response(raised, -100e-12, 12)[10] < -straight - 5e-12);
}

// cycle charge table

// 580 uA over the error with the ends compressed, C against s
void compressed_table(LinearLoop& loop)
{
    loop.step_error = {-200e-12, -100e-12, -10e-12, 0, 10e-12, 100e-12, 200e-12};
    loop.step_charge = {80e-15, 50e-15, 5.8e-15, 0, -5.8e-15, -50e-15, -80e-15};
}

// the typed file with lines added, in a file of its own
std::string with_lines(const std::string& cases, const std::string& name, const std::string& lines)
{
    std::ifstream in(cases + "/typed_typ.params");
    std::stringstream text;
    text << in.rdbuf() << lines;
    std::filesystem::path path =
        std::filesystem::temp_directory_path() / ("test_model_" + std::to_string(getpid()) + "_" + name + ".params");
    std::ofstream(path) << text.str();
    return path.string();
}

void test_step_table(const std::string& cases)
{
    // a table on the held gain's line gives the linear trajectory
    LinearLoop plan = nominal_loop();
    plan.ratio = 30.125;
    LinearLoop straight = plan;
    straight.step_error = {-100e-12, 0, 100e-12};
    straight.step_charge = {58e-15, 0, -58e-15};
    std::vector<double> linear = step_response(plan, 100e-12, 12);
    std::vector<double> tabled = step_response(straight, 100e-12, 12);
    near("table on the linear gain, edge 10 (ps)", tabled[10] * 1e12, linear[10] * 1e12, 1e-6);

    // 50 fC at 100 ps in place of 58 fC scales the hand case of 1.78 ps on edge 1
    LinearLoop compressed = plan;
    compressed.delay = 0;
    compressed_table(compressed);
    std::vector<double> errors = step_response(compressed, 100e-12, 2);
    near("compressed table, edge 1 (ps)", errors[1] * 1e12, 100 - 1.78 * 50 / 58, 0.02);
    std::vector<double> early = step_response(compressed, -100e-12, 2);
    near("compressed table is odd in the step (ps)", early[1] * 1e12, -errors[1] * 1e12, 1e-6);

    // a lopsided table takes the side of the error
    LinearLoop lopsided = compressed;
    lopsided.step_charge[1] = 25e-15;
    near("early side at half the charge, edge 1 (ps)", step_response(lopsided, -100e-12, 2)[1] * 1e12,
         -(100 - 1.78 * 25 / 58), 0.02);
    near("late side unchanged, edge 1 (ps)", step_response(lopsided, 100e-12, 2)[1] * 1e12, errors[1] * 1e12, 1e-6);

    // charge at zero error leaves the step alone and comes back as the offset
    LinearLoop shifted = compressed;
    for (double& charge : shifted.step_charge)
        charge += 5e-15;
    near("table shifted by its zero charge, edge 1 (ps)", step_response(shifted, 100e-12, 2)[1] * 1e12,
         errors[1] * 1e12, 1e-6);
    LinearLoop offset = plan;
    offset.delay = 0;
    offset.charge_gain = 0;
    offset.overlap = 1e-12;
    offset.offset_charge = 5.8e-15;
    near("5.8 fC a cycle and no step, edge 1 (ps)", step_response(offset, 0, 2)[1] * 1e12, 0.178, 0.002);
    offset.offset_charge = -5.8e-15;
    near("-5.8 fC a cycle and no step, edge 1 (ps)", step_response(offset, 0, 2)[1] * 1e12, -0.178, 0.002);

    // parameter file, with the 0.3 V row at half the charge of the 0.6 V row
    const std::string table = "pump_step_ps -200 -100 -10 0 10 100 200\n"
                              "pump_step_fc 0.6 80 50 6 0 -6 -50 -80\n"
                              "pump_step_fc 0.3 40 25 3 0 -3 -25 -40\n";
    LoopParams typ = load_params(with_lines(cases, "table", table));
    near("table gain through zero at 0.6 V (fC/ps)", typ.small_signal_gain(14, 0.6) * 1e3, 0.6, 1e-9);
    near("table gain through zero at 0.3 V (fC/ps)", typ.small_signal_gain(14, 0.3) * 1e3, 0.3, 1e-9);
    near("table charge at 50 ps (fC)", typ.cycle_charge(14, 0.6, 50e-12) * 1e15, -6 - 44.0 * 40 / 90, 1e-9);
    near("table charge beyond the end (fC)", typ.cycle_charge(14, 0.6, 300e-12) * 1e15, -110, 1e-9);
    near("table charge between the rows (fC)", typ.cycle_charge(14, 0.4, -100e-12) * 1e15, 25 + 25.0 / 3, 1e-9);
    near("table charge held below the rows (fC)", typ.cycle_charge(14, 0.2, 100e-12) * 1e15, -25, 1e-9);
    near("table charge held above the rows (fC)", typ.cycle_charge(14, 0.9, 100e-12) * 1e15, -50, 1e-9);
    near("table charge scales with the code (fC)", typ.cycle_charge(24, 0.6, -100e-12) * 1e15, 50 * 780.0 / 580.0,
         1e-9);
    near("offset at the table's trim code (fC)", offset_charge(typ, 14, typ.trim_code, 0.6) * 1e15, 0, 1e-9);
    near("offset two trim codes up (fC)", offset_charge(typ, 14, typ.trim_code + 2, 0.6) * 1e15,
         2 * typ.trim_step * 1e15, 1e-9);
    LoopParams held = load_params(cases + "/typed_typ.params");
    near("offset without a table is the held zero charge (fC)", offset_charge(held, 14, 10, 0.6) * 1e15,
         held.zero_phase_charge(14, 10, 0.6) * 1e15, 1e-9);
    near("no table keeps the held gain", held.small_signal_gain(14, 0.6), held.charge_gain(14), 1e-18);
    LinearLoop tabled_loop = linear_loop(typ, 32, 14, 30.125, 0.45);
    near("linear loop takes the table's gain at its vctrl (fC/ps)", tabled_loop.charge_gain * 1e3, 0.45, 1e-9);

    const std::pair<const char*, const char*> broken[] = {
        {"alone", "pump_step_ps -100 0 100\n"},
        {"rows_only", "pump_step_fc 0.6 50 0 -50\n"},
        {"uneven", "pump_step_ps -100 0 100\npump_step_fc 0.6 50 0\n"},
        {"one_sided", "pump_step_ps 10 50 100\npump_step_fc 0.6 -6 -30 -50\n"},
        {"reversed_sign", "pump_step_ps -100 0 100\npump_step_fc 0.6 -50 0 50\n"},
        {"unsorted", "pump_step_ps -100 100 0\npump_step_fc 0.6 50 -50 0\n"},
        {"garbled", "pump_step_ps -100 0 100\npump_step_fc 0.6 50 0 -5O\n"},
        {"short", "pump_step_ps -100 100\npump_step_fc 0.6 50 -50\n"},
        {"twice", "pump_step_ps -100 0 100\npump_step_fc 0.6 50 0 -50\npump_step_fc 0.6 40 0 -40\n"},
        {"outside", "pump_step_ps -100 0 100\npump_step_fc 1.5 50 0 -50\n"},
    };
    for (const auto& [name, lines] : broken)
        refused(std::string("step table case ") + name, [&] { load_params(with_lines(cases, name, lines)); });
    std::filesystem::remove(with_lines(cases, "table", ""));
    for (const auto& [name, lines] : broken)
        std::filesystem::remove(with_lines(cases, name, ""));
}

// spur

void test_spur()
{
    // 0.85 ps at 1/64 of the reference on a 3.75 GHz carrier is -40 dBc
    const double carrier = 3.75e9;
    std::vector<double> tone(64 * 32);
    for (std::size_t k = 0; k < tone.size(); ++k)
        tone[k] = 3e-12 + 1e-15 * k + 0.85e-12 * std::sin(2 * pi * k / 64 + 0.4);
    double amplitude = tone_amplitude(tone, 1.0 / 64);
    near("tone amplitude (ps)", amplitude * 1e12, 0.85, 1e-6);
    near("spur of 0.85 ps (dBc)", spur_dbc(amplitude, carrier), -40.0, 0.02);

    std::vector<double> louder(tone.size());
    for (std::size_t k = 0; k < tone.size(); ++k)
        louder[k] = 1.7e-12 * std::cos(2 * pi * k / 64);
    near("spur of 1.7 ps (dBc)", spur_dbc(tone_amplitude(louder, 1.0 / 64), carrier), -40.0 + 20 * std::log10(2.0), 0.02);

    std::vector<double> elsewhere(tone.size());
    for (std::size_t k = 0; k < tone.size(); ++k)
        elsewhere[k] = 1e-12 * std::sin(2 * pi * k / 16);
    check("a tone at 1/16 does not read at 1/64", tone_amplitude(elsewhere, 1.0 / 64) < 1e-15);

    refused("a record shorter than two periods is refused", [] { tone_amplitude(std::vector<double>(100, 0.0), 1.0 / 64); });
    refused("a record with a gap is refused", [&] {
        std::vector<double> broken = tone;
        broken[7] = std::nan("");
        tone_amplitude(broken, 1.0 / 64);
    });

    // output phase of a clock running 1 ppm fast reads as drift, not as a tone
    std::vector<EdgeRecord> edges;
    for (int k = 0; k < 640; ++k)
        edges.push_back({k * 8e-9, 0, 30.015625 * k * (1 + 1e-6) + 1e-3 * std::sin(2 * pi * k / 64)});
    std::vector<double> errors = output_time_error(edges, 30.015625, 8e-9);
    near("output phase tone (ps)", tone_amplitude(errors, 1.0 / 64) * 1e12, 1e-3 / (30.015625 / 8e-9) * 1e12, 1e-4);
}

// parameter file

void test_params(const std::string& cases)
{
    LoopParams typ = load_params(cases + "/typed_typ.params");
    near("typed band 32 at 0.6 V (MHz)", typ.frequency(32, 0.6) / 1e6, 3762.0, 1e-6);
    near("typed band 16 lies between 0 and 32 (MHz)", typ.frequency(16, 0.6) / 1e6, (4034.0 + 3762.0) / 2, 1e-6);
    check("typed gain is negative at 0.75 V", typ.gain(32, 0.75) < -50e6);
    LoopParams straight = load_params(cases + "/straight.params");
    near("straight oscillator gain, twice the output's -50 MHz/V (MHz/V)", straight.oscillator_gain(20, 0.6) / 1e6,
         -100, 1e-9);
    near("typed DTC code 127 (ps)", typ.dtc_delay[127] * 1e12, 428, 1e-9);
    near("typed pump code 24 against 14", typ.charge_gain(24) / typ.charge_gain(14), 780.0 / 580.0, 1e-12);
    near("typed zero-phase charge two trim codes up (fC)", typ.zero_phase_charge(14, 10, 0.6) * 1e15, 4.7 - 3.8, 1e-9);
    near("typed sink current at 0.15 V (uA)", typ.up_current(14, 0.15) * 1e6, 290, 1e-6);

    refused("missing file", [&] { load_params(cases + "/no_such.params"); });
    for (const char* name : {"empty", "missing_key", "garbled_number", "short_dtc", "unknown_key", "short_band"})
        refused(std::string("parameter case ") + name, [&] { load_params(cases + "/" + name + ".params"); });
    refused("a band outside the listed ones", [&] {
        LoopParams two = typ;
        two.fout.erase(0);
        two.frequency(10, 0.6);
    });

    // the oscillator's lines alone place the lock, and nothing else accepts them
    std::ifstream whole(cases + "/typed_typ.params");
    std::string oscillator, header, line;
    while (std::getline(whole, line)) {
        if (line.rfind("corner", 0) == 0 || line.rfind("f_ref_mhz", 0) == 0 || line.rfind("vdd_v", 0) == 0)
            header += line + "\n";
        else if (line.rfind("fout_", 0) == 0)
            oscillator += line + "\n";
    }
    auto written = [&](const std::string& name, const std::string& text) {
        std::filesystem::path path = std::filesystem::temp_directory_path() /
                                     ("test_model_" + std::to_string(getpid()) + "_" + name + ".params");
        std::ofstream(path) << text;
        return path.string();
    };
    LoopParams bands = load_params(written("bands", header + oscillator), ParamScope::bands);
    near("oscillator lines alone, band 32 at 0.6 V (MHz)", bands.frequency(32, 0.6) / 1e6, 3762.0, 1e-6);
    double v_whole, v_bands;
    int band_whole = band_nearest_preset(typ, 30.125 * 125e6, &v_whole);
    int band_bands = band_nearest_preset(bands, 30.125 * 125e6, &v_bands);
    check("oscillator lines alone give the same lock band", band_whole == band_bands,
          std::to_string(band_bands) + " against " + std::to_string(band_whole));
    near("oscillator lines alone give the same lock vctrl (V)", v_bands, v_whole, 1e-12);
    refused("oscillator lines as a whole file", [&] { load_params(written("bands_whole", header + oscillator)); });
    refused("no band rows", [&] { load_params(written("bands_none", header), ParamScope::bands); });
    refused("no supply", [&] {
        load_params(written("bands_no_vdd", "corner typ\nf_ref_mhz 125\n" + oscillator), ParamScope::bands);
    });
    refused("a garbled band row", [&] {
        load_params(written("bands_garbled", header + oscillator + "fout_mhz 40 3.7e3x 1 1 1 1\n"), ParamScope::bands);
    });
}

// pump table

void test_pump_table(const std::string& cases)
{
    // one corner of straight bands centres the bandwidth on the geometric middle of 1.5 and 3 MHz
    LoopParams straight = load_params(cases + "/straight.params");
    PumpEntry nominal = pump_entry({straight}, 28, 8192);
    check("straight band 28 takes code 14", nominal.code == 14, "code " + std::to_string(nominal.code));
    near("straight band 28, middle of its bandwidth (MHz)",
         std::sqrt(nominal.least_bandwidth * nominal.greatest_bandwidth) / 1e6, std::sqrt(4.5), 0.05);
    check("straight band 28 meets both rows", nominal.least_bandwidth >= 1.5e6 && nominal.greatest_bandwidth <= 3e6 &&
                                                   nominal.least_margin >= 55);

    // half the oscillator gain wants about twice the current (code 40 is out of reach, so 31)
    LoopParams halved = straight;
    for (auto& [band, row] : halved.fout)
        row = {row[0], row[0] - (row[0] - row[1]) / 2};
    for (int band : {28, 40})
        check("halved gain takes a higher code at band " + std::to_string(band),
              pump_entry({halved}, band, 8192).code > 24);

    // a cycle charge table at half the held gain asks for more current the same way
    LoopParams tabled = straight;
    tabled.step_error = {-10e-12, 0, 10e-12};
    tabled.step_charge[0.6] = {straight.pump_gain * 5e-12, 0, -straight.pump_gain * 5e-12};
    check("table at half the gain takes a higher code", pump_entry({tabled}, 28, 8192).code > 24,
          "code " + std::to_string(pump_entry({tabled}, 28, 8192).code));

    // two corners either way round give one entry, centred between them
    LoopParams strong = straight;
    strong.pump_gain *= 1.5;
    PumpEntry forward = pump_entry({straight, strong}, 28, 8192);
    PumpEntry backward = pump_entry({strong, straight}, 28, 8192);
    check("corner order does not change the entry",
          forward.code == backward.code && forward.least_bandwidth == backward.least_bandwidth);
    near("spread is centred between the corners", std::log(forward.least_bandwidth / 1.5e6),
         std::log(3e6 / forward.greatest_bandwidth), 0.06);

    // lock points over the channels the band serves, and over its own range where it serves none
    std::vector<LockSample> points = band_lock_points({straight}, 28, 8192);
    double count = 3750e6 / 8192;
    check("band 28 has seven lock points", points.size() == 7);
    if (points.size() == 7) {
        near("band 28, lowest target (ratio)", points.front().ratio, (3745e6 - count) / 125e6, 1e-9);
        near("band 28, highest target (ratio)", points.back().ratio, (3755e6 + count) / 125e6, 1e-9);
        near("band 28, lock point of the highest target (V)", points.back().vctrl, 0.6 - (5e6 + count) / 50e6, 1e-6);
    }
    std::vector<LockSample> unused = band_lock_points({straight}, 5, 8192);
    check("band 5 serves no channel and still has lock points", unused.size() == 7);
    refused("a pump entry without a corner", [] { pump_entry({}, 28, 8192); });
}

// band step rule, channel sweep and its worst cases

void test_band_rule(const std::string& cases)
{
    // straight bands 10 MHz apart at -50 MHz/V: 5 MHz and one count of 3.75 GHz over 8192
    LoopParams straight = load_params(cases + "/straight.params");
    double count = 3750e6 / 8192;
    BandReach reach = band_reach(straight, 28, 8192);
    near("band 28 offset (MHz)", reach.offset_hz / 1e6, 5 + count / 1e6, 1e-6);
    near("band 28 least gain (MHz/V)", reach.least_gain / 1e6, 50, 1e-6);
    near("band 28 reach (V)", reach.volts, (5e6 + count) / 50e6, 1e-9);
    near("a shorter count adds its residual (V)", band_reach(straight, 28, 2048).volts, (5e6 + 4 * count) / 50e6, 1e-9);

    // a carry step of 14 MHz between bands 31 and 32, and a band whose gain sags above mid-window
    LoopParams carry = straight;
    carry.fout[31] = {straight.frequency(31, 0.3) + 2e6, straight.frequency(31, 0.9) + 2e6};
    carry.fout[32] = {straight.frequency(32, 0.3) - 2e6, straight.frequency(32, 0.9) - 2e6};
    for (int band : {30, 33})
        carry.fout[band] = {straight.frequency(band, 0.3), straight.frequency(band, 0.9)};
    near("carry band 31 reach (V)", band_reach(carry, 31, 8192).volts, (7e6 + 3722e6 / 8192) / 50e6, 1e-9);
    BandReach forward = worst_band_reach(carry, {28, 31, 29}, 8192);
    BandReach backward = worst_band_reach(carry, {31, 29, 28}, 8192);
    check("worst band is 31 in either order", forward.band == 31 && backward.band == 31,
          std::to_string(forward.band) + " and " + std::to_string(backward.band));

    LoopParams sagging = straight;
    sagging.fout_vctrl = {0.3, 0.6, 0.9};
    for (auto& [band, row] : sagging.fout)
        row = {row[0], row[0] - 0.3 * 50e6, row[0] - 0.3 * 50e6 - 0.3 * 25e6};
    check("a gain that sags on one side sets the reach", band_reach(sagging, 28, 8192).least_gain < 40e6);

    // the channels, the bands they can take and the boundaries between them
    std::vector<long> words = channel_words();
    check("145 channels", words.size() == 145);
    check("sweep starts at 29.28 and ends at 30.72",
          words.front() == 29 * 65536 + 18351 && words.back() == 30 * 65536 + 47185);
    check("sweep passes through 30.00", words.size() > 72 && words[72] == 30 * 65536);
    bool rising = true;
    for (std::size_t i = 1; i < words.size(); ++i)
        rising = rising && words[i] > words[i - 1];
    check("sweep words rise", rising);

    std::vector<int> bands = bands_in_use(straight, 8192);
    check("straight bands 19 to 37 serve the channels", bands.size() == 19 && bands.front() == 19 && bands.back() == 37);
    std::vector<BoundaryChannel> boundaries = boundary_channels(straight);
    check("18 band boundaries inside the channel range", boundaries.size() == 18);
    if (!boundaries.empty()) {
        check("first boundary between bands 19 and 20", boundaries.front().band == 19 && boundaries.front().next_band == 20);
        check("first boundary channel at 3835 MHz", boundaries.front().word == std::lround(30.68 * 65536),
              std::to_string(boundaries.front().word));
    }

    refused("no band to hold to the rule", [&] { worst_band_reach(straight, {}, 8192); });
    refused("a count over no periods", [&] { band_reach(straight, 28, 0); });
    refused("a band outside the listed ones", [&] {
        LoopParams two = straight;
        two.fout.erase(0);
        band_reach(two, 10, 8192);
    });
    LoopParams rising_band = straight;
    for (auto& [band, row] : rising_band.fout)
        std::swap(row[0], row[1]);
    refused("a band that rises in vctrl", [&] { band_reach(rising_band, 28, 8192); });
}

SweepCase sweep_case(long word, double bandwidth, double margin, double vctrl)
{
    SweepCase one;
    one.word = word;
    one.vctrl = vctrl;
    one.figures.unity_hz = bandwidth / 1.5;
    one.figures.bandwidth_hz = bandwidth;
    one.figures.phase_margin_deg = margin;
    return one;
}

// lock points of the channel sweep placed from the parameters, with the codes of a table built
// from another set of parameters
std::vector<SweepCase> linear_sweep(const LoopParams& params, const LoopParams& table)
{
    std::vector<SweepCase> cases;
    for (long word : channel_words()) {
        SweepCase one;
        one.word = word;
        one.band = band_nearest_preset(params, channel_ratio(word) * params.f_ref, &one.vctrl);
        one.icp = pump_entry({table}, one.band, 8192).code;
        one.figures = loop_figures(linear_loop(params, one.band, one.icp, channel_ratio(word), one.vctrl));
        cases.push_back(one);
    }
    return cases;
}

void test_sweep(const std::string& cases)
{
    std::vector<SweepCase> three = {sweep_case(1, 2.0e6, 60, 0.6), sweep_case(2, 1.6e6, 57, 0.75),
                                    sweep_case(3, 2.9e6, 62, 0.5)};
    std::vector<SweepCase> reversed(three.rbegin(), three.rend());
    for (const auto& [name, list] : {std::pair{"in order", three}, std::pair{"reversed", reversed}}) {
        SweepWorst worst = sweep_worst(list, 0.6);
        check(std::string("least bandwidth, ") + name, worst.least_bandwidth.word == 2);
        check(std::string("greatest bandwidth, ") + name, worst.greatest_bandwidth.word == 3);
        check(std::string("least margin, ") + name, worst.least_margin.word == 2);
        check(std::string("farthest lock point, ") + name, worst.farthest.word == 2);
    }
    refused("an empty sweep", [] { sweep_worst({}, 0.6); });
    refused("a sweep with a missing bandwidth", [&] {
        std::vector<SweepCase> broken = three;
        broken[1].figures.bandwidth_hz = std::nan("");
        sweep_worst(broken, 0.6);
    });
    refused("a sweep with a loop that never crosses unity", [&] {
        std::vector<SweepCase> broken = three;
        broken[2].figures = LoopFigures{};
        sweep_worst(broken, 0.6);
    });

    // the straight oscillator meets both rows on its own table, and a table built on half its
    // gain or on twice its pump gain pushes the sweep out of the window
    LoopParams straight = load_params(cases + "/straight.params");
    SweepWorst good = sweep_worst(linear_sweep(straight, straight), straight.preset());
    check("own table meets the bandwidth rows", good.least_bandwidth.figures.bandwidth_hz >= 1.5e6 &&
                                                     good.greatest_bandwidth.figures.bandwidth_hz <= 3e6);
    check("own table meets the margin row", good.least_margin.figures.phase_margin_deg >= 55);

    LoopParams halved = straight;
    for (auto& [band, row] : halved.fout)
        row = {row[0], row[0] - (row[0] - row[1]) / 2};
    SweepWorst high = sweep_worst(linear_sweep(straight, halved), straight.preset());
    check("a table for half the oscillator gain fails the greatest bandwidth",
          high.greatest_bandwidth.figures.bandwidth_hz > 3e6,
          std::to_string(high.greatest_bandwidth.figures.bandwidth_hz / 1e6) + " MHz");

    LoopParams doubled = straight;
    doubled.pump_gain *= 2;
    SweepWorst low = sweep_worst(linear_sweep(straight, doubled), straight.preset());
    check("a table for twice the pump gain fails the least bandwidth", low.least_bandwidth.figures.bandwidth_hz < 1.5e6,
          std::to_string(low.least_bandwidth.figures.bandwidth_hz / 1e6) + " MHz");
}

// event model with the modulator alone, codes tied as in the loop benches

class ModulatorBench : public Logic {
public:
    int band = 0;
    int icp = 14;
    int trim = 8;
    int fraction = 0;
    int gain = 0;

    // sampler decisions seen at fb rises, and ref rises between toggle edges
    int early = 0;
    int late = 0;
    std::vector<int> toggle_spacing;

    LogicOutputs evaluate(const LogicInputs& inputs) override
    {
        if (inputs.fb && !last_.fb)
            ++(inputs.bbpd_q ? early : late);
        if (inputs.ref_clk && !last_.ref_clk)
            ++ref_rises_;
        if (inputs.tog != last_.tog) {
            toggle_spacing.push_back(ref_rises_);
            ref_rises_ = 0;
        }
        last_ = inputs;

        top_.fb = inputs.fb;
        top_.rst = inputs.por;
        top_.int30 = 1;
        top_.frac = fraction;
        top_.gain = gain;
        top_.eval();

        LogicOutputs outputs;
        outputs.band = band;
        outputs.icp = icp;
        outputs.trim = trim;
        outputs.ratio_sel = top_.ratio_sel;
        outputs.dtc_code = top_.dtc_code;
        outputs.park = false;
        outputs.cp_hiz = inputs.por;
        outputs.iso = false;
        outputs.mmd_restart = inputs.por;
        outputs.refdiv_rst = false;
        return outputs;
    }

private:
    LogicInputs last_;
    int ref_rises_ = 0;
    VerilatedContext context_;
    Vdpc_modulator top_{&context_};
};

struct Trajectory {
    std::vector<double> errors;
    double settled = 0;
    double vctrl = 0;
    int early = 0;
    int late = 0;
    std::vector<int> toggle_spacing;
};

// settles from a phase near lock, then the trajectory after a 100 ps step; the sampler is
// counted over the last 5 us before the step
Trajectory event_step(const LoopParams& params, int fraction)
{
    Trajectory result;
    double ratio = 30 + fraction / 65536.0;
    int band = band_nearest_preset(params, ratio * params.f_ref, &result.vctrl);
    auto bench = std::make_unique<ModulatorBench>();
    bench->band = band;
    bench->fraction = fraction;
    bench->gain = static_cast<int>(16 * params.t_ref() / ratio / (params.dtc_delay[1] - params.dtc_delay[0]) + 0.5);
    const ModulatorBench& watch = *bench;

    LoopModel model(params, std::move(bench));
    model.force_vctrl(result.vctrl);
    model.run(40e-9);
    model.step_reference(model.phase_error());
    model.run(5e-6);
    int early_before = watch.early, late_before = watch.late;
    model.run(5e-6);
    result.settled = model.phase_error();
    result.early = watch.early - early_before;
    result.late = watch.late - late_before;
    result.toggle_spacing = watch.toggle_spacing;

    model.record_edges(true);
    model.step_reference(-100e-12);
    model.run(13 * params.t_ref());
    for (const EdgeRecord& edge : model.edges())
        result.errors.push_back(edge.error - result.settled);
    return result;
}

void test_event_model(const std::string& cases)
{
    LoopParams straight = load_params(cases + "/straight.params");
    Trajectory integer = event_step(straight, 0);
    near("event model settles on an integer channel (ps)", integer.settled * 1e12, 0, 0.05);

    LinearLoop linear = linear_loop(straight, 26, 14, 30, integer.vctrl);
    std::vector<double> predicted = step_response(linear, 100e-12, 12);
    double worst = 0;
    for (std::size_t k = 0; k < predicted.size() && k < integer.errors.size(); ++k)
        worst = std::max(worst, std::fabs(integer.errors[k] - predicted[k]));
    check("event model records 13 edges after the step", integer.errors.size() >= 13);
    near("event model against the predictor, worst edge (ps)", worst * 1e12, 0, 0.5);

    // a compressed cycle charge table reaches the event model's pulses as it reaches the predictor
    LoopParams tabled = straight;
    tabled.step_error = {-200e-12, -100e-12, -10e-12, 0, 10e-12, 100e-12, 200e-12};
    tabled.step_charge[0.6] = {70e-15, 40e-15, 5e-15, 0, -5e-15, -40e-15, -70e-15};
    Trajectory compressed = event_step(tabled, 0);
    std::vector<double> compressed_predicted =
        step_response(linear_loop(tabled, 26, 14, 30, compressed.vctrl), 100e-12, 12);
    double compressed_worst = 0;
    for (std::size_t k = 0; k < compressed_predicted.size() && k < compressed.errors.size(); ++k)
        compressed_worst = std::max(compressed_worst, std::fabs(compressed.errors[k] - compressed_predicted[k]));
    near("compressed table, event model against the predictor (ps)", compressed_worst * 1e12, 0, 0.5);
    check("compressed table corrects less than the held gain by edge 10",
          compressed.errors.size() > 10 && compressed.errors[10] > integer.errors[10] + 5e-12);

    bool every_four = integer.toggle_spacing.size() > 100;
    for (std::size_t i = 1; i < integer.toggle_spacing.size(); ++i)
        every_four = every_four && integer.toggle_spacing[i] == 4;
    check("tog changes every 4 reference periods", every_four);

    // the DTC takes the sawtooth out of a fractional channel
    Trajectory fractional = event_step(straight, 8192);
    near("event model settles on 30.125 (ps)", fractional.settled * 1e12, 0, 3);
    check("fractional step follows the predictor at edge 10",
          fractional.errors.size() > 10 && std::fabs(fractional.errors[10] - predicted[10]) < 5e-12);

    // charge into the filter with the oscillator falling in vctrl must push fb late
    LoopParams charged = straight;
    charged.zero_charge = {10e-15, 10e-15, 10e-15};
    Trajectory late = event_step(charged, 0);
    near("10 fC a cycle against 0.58 fC/ps (ps)", late.settled * 1e12, 10 / 0.58, 0.5);
    check("late fb reads late at the sampler", late.late > 500 && late.early == 0,
          std::to_string(late.early) + " early, " + std::to_string(late.late) + " late");

    charged.zero_charge = {-10e-15, -10e-15, -10e-15};
    Trajectory early = event_step(charged, 0);
    near("-10 fC a cycle (ps)", early.settled * 1e12, -10 / 0.58, 0.5);
    check("early fb reads early at the sampler", early.early > 500 && early.late == 0);

    // an oscillator that rises in vctrl makes the loop run away
    LoopParams rising = straight;
    for (auto& [band, row] : rising.fout)
        std::swap(row[0], row[1]);
    check("rising oscillator gain does not lock", !(std::fabs(event_step(rising, 0).settled) < 10e-12));
}

}

// a clock of period p whose crossings move by shifts[k] after kick k
std::vector<double> shifted_wave(const std::vector<double>& time, double period, const KickPlan& plan,
                                 const std::vector<double>& shifts)
{
    std::vector<double> wave;
    for (double t : time) {
        double moved = 0;
        for (int k = 0; k < plan.count; ++k)
            if (t > plan.first + k * plan.spacing + plan.centre)
                moved += shifts[k];
        wave.push_back(std::sin(2 * pi * (t - moved) / period));
    }
    return wave;
}

void test_noise(const std::string& cases)
{
    near("white density over a band", integrate([](double) { return 2.0; }, 1e3, 1e6), 2 * (1e6 - 1e3), 1e-3);
    Spectrum slope{{1, 100}, {1, 1e-4}};
    near("log-log interpolation", spectrum_at(slope, 10), 1e-2, 1e-12);
    near("held beyond the last point", spectrum_at(slope, 1e3), 1e-4, 1e-15);
    near("reference at 1 kHz (dBc/Hz)", reference_phase_dbc(1e3), -130, 0.05);
    near("reference floor (dBc/Hz)", reference_phase_dbc(10e6), -150, 0.01);

    // a tone of 1 ps amplitude inside the band has 0.5 ps^2, outside it none
    std::vector<double> tone(8192);
    double rate = 125e6, bin = 256 * rate / tone.size();
    for (std::size_t k = 0; k < tone.size(); ++k)
        tone[k] = 2e-12 + 1e-16 * k + 1e-12 * std::sin(2 * pi * bin * k / rate);
    near("tone power in band (ps^2)", band_power(tone, rate, 1e6, 62.5e6) * 1e24, 0.5, 0.01);
    check("tone power out of band", band_power(tone, rate, 5e6, 62.5e6) * 1e24 < 1e-3);
    refused("a record with a gap is refused", [&] {
        std::vector<double> broken = tone;
        broken[100] = std::nan("");
        band_power(broken, rate, 1e6, 62.5e6);
    });

    // kicks that move the crossings later read as positive shifts, earlier as negative
    const double period = 133e-12;
    KickPlan plan{1e-9, 5 * period + period / 4, 4, 10e-15, 3e-12};
    std::vector<double> time;
    for (double t = 0; t < plan.first + 6 * plan.spacing; t += 0.5e-12)
        time.push_back(t);
    std::vector<double> shifts{200e-15, -100e-15, 50e-15, 0};
    std::vector<double> still = shifted_wave(time, period, plan, {0, 0, 0, 0});
    std::vector<double> kicked = shifted_wave(time, period, plan, shifts);
    std::vector<double> rail(time.size(), 0.6);
    std::vector<IsfPoint> points = isf_points(time, kicked, time, still, rail, rail, plan);
    // each kick found by its phase in the cycle
    auto shift_of = [&](int k) {
        double phase = std::fmod((plan.first + k * plan.spacing + plan.centre) / period, 1.0);
        for (const IsfPoint& point : points)
            if (std::fabs(point.phase - phase) < 0.02)
                return point.shift_per_charge * plan.charge;
        return std::nan("");
    };
    near("later crossings, shift of kick 0 (fs)", shift_of(0) * 1e15, 200, 0.5);
    near("earlier crossings, shift of kick 1 (fs)", shift_of(1) * 1e15, -100, 0.5);
    near("shift of kick 2 (fs)", shift_of(2) * 1e15, 50, 0.5);
    std::vector<IsfPoint> swapped = isf_points(time, still, time, kicked, rail, rail, plan);
    double sum = 0;
    for (const IsfPoint& point : swapped)
        sum += point.shift_per_charge * plan.charge;
    near("swapped runs reverse the sign (fs)", sum * 1e15, -150, 1.0);
    refused("a run that ends before the last kick is refused", [&] {
        std::vector<double> short_time(time.begin(), time.begin() + time.size() / 2);
        std::vector<double> short_wave(still.begin(), still.begin() + time.size() / 2);
        isf_points(short_time, short_wave, short_time, short_wave, rail, rail, plan);
    });

    // constant sensitivity h on white current W gives h^2 W / (2 pi f)^2, in either order of points
    std::vector<IsfPoint> flat{{0.1, 20, 0, 0}, {0.6, 20, 0, 0}};
    Spectrum quiet{{1e3, 1e9}, {1e-22, 1e-22}};
    Spectrum timing = oscillator_timing(flat, {4e-22, 4e-22}, {quiet, quiet});
    near("oscillator timing density at 1 kHz", timing.psd[0], 400 * 4e-22 / (4 * pi * pi * 1e6), 1e-30);
    std::vector<IsfPoint> unequal{{0.1, 30, 0, 0}, {0.6, 10, 0, 0}};
    std::vector<IsfPoint> reversed{{0.1, 10, 0, 0}, {0.6, 30, 0, 0}};
    Spectrum louder{{1e3, 1e9}, {9e-22, 1e-22}};
    double one = oscillator_timing(unequal, {4e-22, 1e-22}, {louder, quiet}).psd[0];
    double other = oscillator_timing(reversed, {1e-22, 4e-22}, {quiet, louder}).psd[0];
    double white = (0.5 * 900 * 4e-22 + 0.5 * 100 * 1e-22);
    double flicker = 0.5 * 30 * std::sqrt(8e-22);
    near("unequal points, one order", one, (white + flicker * flicker) / (4 * pi * pi * 1e6), 1e-32);
    near("unequal points, other order", other, one, 1e-32);

    // common-mode flicker through the cycle's mean sensitivity, the white part left out, in either order
    double common_one = common_timing(unequal, 20, {louder, quiet}).psd[0];
    near("common-mode timing density at 1 kHz", common_one,
         std::pow(0.5 * 20 * std::sqrt(8e-22), 2) / (4 * pi * pi * 1e6), 1e-34);
    near("common-mode, the other order", common_timing(reversed, 20, {quiet, louder}).psd[0], common_one, 1e-34);

    // the on state's white part scales with the share, its flicker excess with the share squared
    Spectrum on{{1e3, 1e9}, {5e-22, 1e-22}};
    Spectrum mean = switched_current(on, 0.02);
    near("switched white", mean.psd[1], 0.02 * 1e-22, 1e-30);
    near("switched flicker", mean.psd[0], 0.02 * 1e-22 + 0.0004 * 4e-22, 1e-30);
    refused("a share of one is refused", [&] { switched_current(on, 1.0); });

    // white charge noise S over a window T is S T / 2
    Spectrum current{{1e3, 1e12}, {1e-23, 1e-23}};
    near("edge jitter of white noise (fs)", edge_jitter(current, 100e-6, 50e-12) * 1e15,
         std::sqrt(1e-23 * 50e-12 / 2) / 100e-6 * 1e15, 0.5);
    refused("an edge without current is refused", [&] { edge_jitter(current, 0, 50e-12); });
    near("capacitance from admittance (fF)", node_capacitance(100e6, -2 * pi * 100e6 * 50e-15) * 1e15, 50, 1e-9);
    near("slew window (ps)", slew_window(50e-15, 0.6, -300e-6) * 1e12, 100, 1e-9);
    refused("a node without capacitance is refused", [&] { node_capacitance(100e6, 0); });

    // the stage timing of the same edge as a density, and a pair's voltage over its slew rate
    near("charge timing against the edge jitter (fs)", timing_rms(charge_timing(current, 100e-6, 50e-12)) * 1e15,
         edge_jitter(current, 100e-6, 50e-12) * 1e15, 0.5);
    Spectrum voltage{{1e3, 1e9}, {4e-16, 4e-16}};
    near("pair timing of 20 nV/rtHz over 1 GHz at 10 V/ns (fs)", timing_rms(pair_timing(voltage, -1e10)) * 1e15,
         std::sqrt(4e-16 * (1e9 - 1e4)) / 1e10 * 1e15, 0.05);
    refused("a pair without a slew rate is refused", [&] { pair_timing(voltage, 0); });

    // a flat 1e-36 s^2/Hz to 10 GHz sampled at 125 MHz keeps its own level and gains the rest folded
    Spectrum flat_timing{{1e3, 1e10}, {1e-36, 1e-36}};
    Spectrum sampled = sampled_timing(flat_timing, 125e6);
    near("sampled density at 1 MHz (s^2/Hz)", spectrum_at(sampled, 1e6), 1e-36 * (1 + (1e10 - 62.5e6) / 62.5e6),
         1e-3 * 1.6e-34);
    near("sampled band ends at half the rate (Hz)", sampled.hz.back(), 62.5e6, 1);
    refused("a rate below 20 kHz is refused", [&] { sampled_timing(flat_timing, 1e4); });
    Spectrum louder_timing{{1e3, 1e10}, {3e-36, 1e-36}};
    near("sum of unequal densities, one order", spectrum_at(add_spectra(sampled, sampled_timing(louder_timing, 125e6)), 1e3),
         spectrum_at(add_spectra(sampled_timing(louder_timing, 125e6), sampled), 1e3), 1e-40);

    // a chain walked back from 900 ps: the second node crosses at 420 and 820 ps, the first at 300 and 700 ps
    std::vector<double> chain_time, first_node, second_node;
    for (int k = 0; k <= 1000; ++k) {
        double t = k * 1e-12;
        chain_time.push_back(t);
        first_node.push_back(std::sin(2 * pi * (t - 300e-12) / 800e-12));
        second_node.push_back(-std::sin(2 * pi * (t - 420e-12) / 800e-12));
    }
    std::vector<double> chain = chain_crossings(chain_time, {first_node, second_node}, {0, 0}, 900e-12);
    near("chain, second node (ps)", chain[1] * 1e12, 820, 1e-3);
    near("chain, first node before it (ps)", chain[0] * 1e12, 700, 1e-3);
    near("slope of the first node falling at 700 ps (1/ns)", slope_at(chain_time, first_node, 700.5e-12) * 1e-9,
         -2 * pi / 0.8, 1e-3);
    refused("a chain node that never crosses is refused",
            [&] { chain_crossings(chain_time, {std::vector<double>(chain_time.size(), 0.3), second_node}, {0, 0}, 900e-12); });

    // a 7.5 GHz sine and the same 1% slower give -1% over a 10 mV step, -1 per volt; either order
    std::vector<double> sine_time, fast_sine, slow_sine;
    for (int k = 0; k < 20000; ++k) {
        double t = k * 0.5e-12;
        sine_time.push_back(t);
        fast_sine.push_back(std::sin(2 * pi * 7.5e9 * t + 0.3));
        slow_sine.push_back(std::sin(2 * pi * 7.5e9 * 0.99 * t + 0.3));
    }
    double fast_period = mean_period(sine_time, fast_sine, 1e-9), slow_period = mean_period(sine_time, slow_sine, 1e-9);
    near("mean period of a 7.5 GHz sine (fs)", fast_period * 1e15, 1e6 / 7.5, 0.05);
    near("pushing, lower supply slower (1/V)", fractional_pushing(fast_period, slow_period, 0.01), 1 / 0.995, 2e-3);
    near("pushing, the other order (1/V)", fractional_pushing(slow_period, fast_period, 0.01), -1.0 / 0.995, 2e-3);
    refused("a zero period is refused", [&] { fractional_pushing(0, slow_period, 0.01); });
    refused("a run of fewer than ten cycles is refused", [&] { mean_period(sine_time, fast_sine, 9.9e-9); });

    // stage windows on straight edges: an earlier input and node edge come before the anchor at
    // 210 ps, then the input falls through 0.5 at 300 ps and the node rises through it at 420 ps
    auto piece = [](double t, std::vector<std::pair<double, double>> corners) {
        for (std::size_t i = 1; i < corners.size(); ++i)
            if (t < corners[i].first)
                return corners[i - 1].second + (t - corners[i - 1].first) / (corners[i].first - corners[i - 1].first) *
                                                   (corners[i].second - corners[i - 1].second);
        return corners.back().second;
    };
    std::vector<double> wave_time, falling, rising, anchor_wave;
    for (int k = 0; k <= 600; ++k) {
        double t = k * 1e-12;
        wave_time.push_back(t);
        falling.push_back(piece(t, {{0, 0}, {100e-12, 0}, {120e-12, 1}, {250e-12, 1}, {350e-12, 0}, {1, 0}}));
        rising.push_back(piece(t, {{0, 1}, {130e-12, 1}, {150e-12, 0}, {370e-12, 0}, {470e-12, 1}, {1, 1}}));
        anchor_wave.push_back(piece(t, {{0, 0}, {200e-12, 0}, {220e-12, 1}, {1, 1}}));
    }
    double anchor = rising_crossings(wave_time, anchor_wave, 0.5).back();
    StageCrossing stage = stage_crossing(wave_time, falling, rising, 0.5, anchor);
    near("stage input crossing (ps)", stage.input * 1e12, 300, 1e-6);
    near("stage window (ps)", (stage.node - stage.input) * 1e12, 120, 1e-6);
    near("input level at the node's crossing", value_at(wave_time, falling, stage.node), 0.0, 1e-9);
    near("input level 140 ps before it", value_at(wave_time, falling, stage.node - 140e-12), 0.7, 1e-9);
    StageCrossing own = stage_crossing(wave_time, anchor_wave, rising, 0.5, anchor);
    near("an input that is its own anchor starts the window", own.input * 1e12, 210, 1e-6);
    refused("an input that crosses only before the anchor is refused",
            [&] { stage_crossing(wave_time, falling, rising, 0.5, 330e-12); });
    refused("a node that never crosses is refused",
            [&] { stage_crossing(wave_time, falling, std::vector<double>(wave_time.size(), 0.2), 0.5, anchor); });
    refused("columns of unequal length are refused",
            [&] { stage_crossing(wave_time, falling, std::vector<double>(10, 0.2), 0.5, anchor); });

    // the estimate on the slow corner's inputs, and the same with the oscillator 200 times noisier
    LoopParams params = load_params(cases + "/slow.params");
    LinearLoop loop = linear_loop(params, 27, 10, 30.015625, 0.6253);
    NoiseInputs inputs = read_noise_inputs(cases + "/noise_slow.params");
    std::vector<double> record(8192, 0.0);
    auto total = [&](const NoiseInputs& in) {
        double sum = 0;
        for (const JitterSource& source : jitter_sources(loop, in, 4.7e-12, record))
            sum += source.rms * source.rms;
        return std::sqrt(sum);
    };
    double nominal = total(inputs);
    check("slow corner inputs stay under 1.5 ps", nominal < 1.5e-12 && nominal > 0.1e-12);
    NoiseInputs noisy = inputs;
    for (double& value : noisy.oscillator.psd)
        value *= 4e4;
    check("an oscillator 200 times noisier fails 1.5 ps", total(noisy) > 1.5e-12);
    auto share = [&](const NoiseInputs& in, const std::string& name) {
        for (const JitterSource& source : jitter_sources(loop, in, 4.7e-12, record))
            if (source.name == name)
                return source.rms;
        return std::nan("");
    };
    NoiseInputs doubled = inputs;
    for (double& value : doubled.reference_edges["dtc"].psd)
        value *= 4;
    doubled.supply_sensitivity *= 2;
    double dtc = share(inputs, "dtc"), supply = share(inputs, "supply");
    near("twice the DTC edge noise doubles its share", share(doubled, "dtc"), 2 * dtc, 1e-6 * dtc);
    near("twice the supply sensitivity doubles its share", share(doubled, "supply"), 2 * supply, 1e-6 * supply);
    near("the other sources stay", share(doubled, "pfd"), share(inputs, "pfd"), 1e-9 * share(inputs, "pfd"));
    NoiseInputs gated = inputs;
    gated.output_edges["gate"] = Spectrum{{1e3, 1.9e9}, {1e-36, 1e-36}};
    near("an output edge density is added unfiltered (fs)", share(gated, "gate") * 1e15,
         std::sqrt(1e-36 * (62.5e6 - 1e4)) * 1e15, 0.01);
    NoiseInputs pushed = inputs;
    pushed.pushing = -0.1;
    for (const NoiseDensity& source : output_densities(loop, pushed, 4.7e-12)) {
        if (source.name != "oscillator_supply")
            continue;
        std::complex<double> gain = open_loop(loop, 1e6);
        double expected = std::pow(0.1 * supply_noise / (2 * pi * 1e6), 2) * std::norm(1.0 / (1.0 + gain));
        near("pushing density at 1 MHz (s^2/Hz)", source.density(1e6), expected, 1e-6 * expected);
    }
    double once = share(pushed, "oscillator_supply");
    pushed.pushing *= 2;
    near("twice the pushing doubles its share", share(pushed, "oscillator_supply"), 2 * once, 1e-6 * once);
    refused("a garbled noise file is refused", [&] { read_noise_inputs(cases + "/noise_garbled.params"); });
    refused("a noise file without the supply window is refused", [&] { read_noise_inputs(cases + "/noise_missing.params"); });
    refused("a garbled spectrum is refused", [&] { read_noise_spectrum(cases + "/../noise/garbled_spectrum.dat"); });
}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_model CASES_DIR\n";
        return 2;
    }
    std::string cases = argv[1];
    try {
        test_filter();
        test_loop_figures();
        test_step();
        test_step_curve();
        test_spur();
        test_params(cases);
        test_step_table(cases);
        test_pump_table(cases);
        test_band_rule(cases);
        test_sweep(cases);
        test_event_model(cases);
        test_noise(cases);
    } catch (const std::exception& error) {
        check("no exception", false, error.what());
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
