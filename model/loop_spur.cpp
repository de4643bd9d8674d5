#include "loop_spur.hpp"

#include <array>
#include <cmath>
#include <stdexcept>
#include <string>

namespace dpc {

namespace {

constexpr double pi = 3.14159265358979323846;

}

double tone_amplitude(const std::vector<double>& samples, double cycles_per_sample)
{
    if (!(cycles_per_sample > 0 && cycles_per_sample < 0.5))
        throw std::invalid_argument("tone frequency must lie between 0 and half the sample rate");
    if (samples.size() * cycles_per_sample < 2)
        throw std::invalid_argument("record of " + std::to_string(samples.size()) +
                                    " samples holds fewer than two periods of the tone");

    // least squares on 1, k, cos, sin by the normal equations
    constexpr int n = 4;
    std::array<std::array<double, n + 1>, n> system{};
    double middle = (samples.size() - 1) / 2.0;
    for (std::size_t k = 0; k < samples.size(); ++k) {
        if (!std::isfinite(samples[k]))
            throw std::invalid_argument("sample " + std::to_string(k) + " is not finite");
        double angle = 2 * pi * cycles_per_sample * k;
        std::array<double, n> basis{1, (k - middle) / samples.size(), std::cos(angle), std::sin(angle)};
        for (int i = 0; i < n; ++i) {
            for (int j = 0; j < n; ++j)
                system[i][j] += basis[i] * basis[j];
            system[i][n] += basis[i] * samples[k];
        }
    }
    for (int column = 0; column < n; ++column) {
        int pivot = column;
        for (int row = column + 1; row < n; ++row)
            if (std::fabs(system[row][column]) > std::fabs(system[pivot][column]))
                pivot = row;
        std::swap(system[column], system[pivot]);
        for (int row = 0; row < n; ++row) {
            if (row == column)
                continue;
            double factor = system[row][column] / system[column][column];
            for (int j = column; j <= n; ++j)
                system[row][j] -= factor * system[column][j];
        }
    }
    double c = system[2][n] / system[2][2];
    double s = system[3][n] / system[3][3];
    return std::hypot(c, s);
}

std::vector<double> output_time_error(const std::vector<EdgeRecord>& edges, double ratio, double t_ref)
{
    if (edges.empty())
        throw std::invalid_argument("no recorded edges");
    double f_out = ratio / t_ref;
    std::vector<double> errors;
    for (const EdgeRecord& edge : edges) {
        double periods = std::round((edge.t_ref - edges.front().t_ref) / t_ref);
        double ideal = edges.front().output_phase + ratio * periods;
        errors.push_back((edge.output_phase - ideal) / f_out);
    }
    return errors;
}

double spur_dbc(double amplitude, double carrier)
{
    return 20 * std::log10(pi * carrier * amplitude);
}

}
