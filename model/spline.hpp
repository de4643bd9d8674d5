#pragma once

#include <algorithm>
#include <cstddef>
#include <vector>

namespace dpc {

// natural cubic spline through (x, y), straight beyond the ends
struct Spline {
    double value;
    double slope;
};

inline Spline spline(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    std::size_t n = x.size();
    if (n == 2) {
        double slope = (y[1] - y[0]) / (x[1] - x[0]);
        return {y[0] + slope * (at - x[0]), slope};
    }

    // second derivatives by the tridiagonal sweep
    std::vector<double> m(n, 0.0), c(n, 0.0), d(n, 0.0);
    for (std::size_t i = 1; i + 1 < n; ++i) {
        double h0 = x[i] - x[i - 1], h1 = x[i + 1] - x[i];
        double a = h0 / 6, b = (h0 + h1) / 3, e = h1 / 6;
        double rhs = (y[i + 1] - y[i]) / h1 - (y[i] - y[i - 1]) / h0;
        double denominator = b - a * c[i - 1];
        c[i] = e / denominator;
        d[i] = (rhs - a * d[i - 1]) / denominator;
    }
    for (std::size_t i = n - 2; i >= 1; --i)
        m[i] = d[i] - c[i] * m[i + 1];

    auto segment = [&](std::size_t i, double t) {
        double h = x[i + 1] - x[i];
        double a = (x[i + 1] - t) / h, b = (t - x[i]) / h;
        double value = a * y[i] + b * y[i + 1] + ((a * a * a - a) * m[i] + (b * b * b - b) * m[i + 1]) * h * h / 6;
        double slope = (y[i + 1] - y[i]) / h + ((1 - 3 * a * a) * m[i] + (3 * b * b - 1) * m[i + 1]) * h / 6;
        return Spline{value, slope};
    };

    if (at <= x[0]) {
        Spline end = segment(0, x[0]);
        return {end.value + end.slope * (at - x[0]), end.slope};
    }
    if (at >= x[n - 1]) {
        Spline end = segment(n - 2, x[n - 1]);
        return {end.value + end.slope * (at - x[n - 1]), end.slope};
    }
    std::size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin() - 1;
    return segment(i, at);
}

}
