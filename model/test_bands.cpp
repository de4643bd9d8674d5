#include "bands.hpp"

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

int passed = 0;
int failed = 0;
std::string cases;

void check(const std::string& name, bool ok, const std::string& detail = "")
{
    std::cout << (ok ? "pass " : "FAIL ") << name;
    if (!ok && !detail.empty())
        std::cout << ": " << detail;
    std::cout << "\n";
    ++(ok ? passed : failed);
}

struct Result {
    int status;
    std::string out;
    std::string err;
};

Result run_case(const std::string& file, bool ends = false)
{
    std::ostringstream out;
    std::ostringstream err;
    std::vector<std::string> args;
    if (ends)
        args.push_back("--ends");
    args.push_back(cases + "/" + file);
    int status = dpc::run_bands(args, out, err);
    return {status, out.str(), err.str()};
}

double figure(const Result& result, const std::string& name)
{
    std::istringstream lines(result.out);
    std::string line;
    std::string prefix = name + " = ";
    while (std::getline(lines, line))
        if (line.rfind(prefix, 0) == 0)
            return std::strtod(line.c_str() + prefix.size(), nullptr);
    return std::nan("");
}

void expect(const std::string& file, const std::string& name, double want, double tolerance,
            bool ends = false)
{
    Result result = run_case(file, ends);
    double got = figure(result, name);
    std::ostringstream detail;
    detail << "want " << want << ", got " << got << " (status " << result.status << ", "
           << result.err << ")";
    check(file + (ends ? " --ends " : " ") + name, result.status == 0 && std::fabs(got - want) <= tolerance,
          detail.str());
}

void expect_failure(const std::string& file, bool ends = false)
{
    Result result = run_case(file, ends);
    check(file + (ends ? " --ends" : "") + " fails", result.status != 0 && result.out.empty(),
          "status " + std::to_string(result.status) + ", stdout [" + result.out + "]");
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_bands CASE_FOLDER\n";
        return 2;
    }
    cases = argv[1];

    // known table
    expect("good.txt", "f_low_ghz", 7.83, 1e-4);
    expect("good.txt", "f_high_ghz", 8.00, 1e-4);
    expect("good.txt", "overlap_pct", 33.33, 0.01);
    expect("good.txt", "overlap_band", 0, 0);
    expect("good.txt", "band_step_mhz", 36.67, 0.01);

    // worst pair at the other end, extremes inside the bank
    expect("worst_last.txt", "overlap_pct", 25.0, 0.01);
    expect("worst_last.txt", "overlap_band", 2, 0);
    expect("worst_last.txt", "f_low_ghz", 7.80, 1e-4);
    expect("low_inside.txt", "f_low_ghz", 7.80, 1e-4);
    expect("low_inside.txt", "f_high_ghz", 8.02, 1e-4);
    expect("low_inside.txt", "overlap_pct", 9.09, 0.01);

    // bands that do not meet, or barely
    expect("gap.txt", "overlap_pct", -25.0, 0.01);
    expect("gap.txt", "overlap_band", 1, 0);
    expect("thin.txt", "overlap_pct", 12.5, 0.01);

    // the window end, not the last point written
    expect("slow_window.txt", "overlap_pct", 20.0, 0.01);
    expect("slow_window.txt", "f_low_ghz", 7.91, 1e-4);

    // inputs that must fail
    expect_failure("no_such_file.txt");
    expect_failure("empty.txt");
    expect_failure("garbled.txt");
    expect_failure("nan.txt");
    expect_failure("short_row.txt");
    expect_failure("no_window.txt");
    expect_failure("missing_band.txt");
    expect_failure("missing_point.txt");

    // outer bands alone
    expect("ends_top.txt", "f_low_ghz", 7.24899, 1e-4, true);
    expect("ends_top.txt", "f_high_ghz", 7.29103, 1e-4, true);
    expect("ends_rising.txt", "f_high_ghz", 7.64, 1e-4, true);
    expect("ends_rising.txt", "f_low_ghz", 7.50, 1e-4, true);
    expect("ends_apart.txt", "f_high_ghz", 7.70, 1e-4, true);
    expect("ends_apart.txt", "f_low_ghz", 7.25, 1e-4, true);
    expect("good.txt", "f_high_ghz", 8.00, 1e-4, true);
    expect_failure("ends_top.txt");
    expect_failure("window_only.txt", true);
    expect_failure("empty.txt", true);
    expect_failure("garbled.txt", true);
    expect_failure("nan.txt", true);
    expect_failure("missing_point.txt", true);
    expect_failure("no_window.txt", true);

    std::istringstream repeated("window 0.3 0.9\n0 0.3 8\n0 0.3 7.9\n0 0.9 7.9\n1 0.3 7.9\n1 0.9 7.8\n");
    bool thrown = false;
    try {
        dpc::read_band_table(repeated, "repeated");
    } catch (const dpc::BandError&) {
        thrown = true;
    }
    check("repeated point fails", thrown);

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
