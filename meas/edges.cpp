// Edge timing
#include "edges.hpp"

#include "wave.hpp"

#include <algorithm>
#include <cmath>

namespace zq {

double midpoint(const std::vector<double>& v)
{
    if (v.empty())
        throw Error("empty signal");
    auto [low, high] = std::minmax_element(v.begin(), v.end());
    return 0.5 * (*low + *high);
}

double value_at(const std::vector<double>& t, const std::vector<double>& v, double time)
{
    if (t.empty() || time < t.front() || time > t.back())
        throw Error("time outside the waveform");
    auto upper = std::lower_bound(t.begin(), t.end(), time);
    std::size_t i = static_cast<std::size_t>(upper - t.begin());
    if (i == 0)
        return v[0];
    double span = t[i] - t[i - 1];
    if (span <= 0)
        return v[i];
    return v[i - 1] + (v[i] - v[i - 1]) * (time - t[i - 1]) / span;
}

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level, Slope slope)
{
    std::vector<double> times;
    for (std::size_t i = 1; i < v.size(); ++i) {
        bool hit = slope == Slope::rising ? (v[i - 1] < level && v[i] >= level)
                                          : (v[i - 1] > level && v[i] <= level);
        if (!hit)
            continue;
        double fraction = (level - v[i - 1]) / (v[i] - v[i - 1]);
        times.push_back(t[i - 1] + fraction * (t[i] - t[i - 1]));
    }
    return times;
}

Frequency frequency(const std::vector<double>& edges, std::size_t skip)
{
    if (edges.size() < skip + 2)
        throw Error("fewer than two edges after skipping " + std::to_string(skip));

    // Average the whole periods
    Frequency result;
    result.edges = edges.size() - skip;
    std::size_t periods = result.edges - 1;
    result.period_s = (edges.back() - edges[skip]) / static_cast<double>(periods);
    result.freq_hz = 1.0 / result.period_s;

    // Measure jitter about the mean
    double sum = 0;
    for (std::size_t i = skip + 1; i < edges.size(); ++i) {
        double deviation = edges[i] - edges[i - 1] - result.period_s;
        sum += deviation * deviation;
    }
    result.jitter_s = std::sqrt(sum / static_cast<double>(periods));
    return result;
}

std::vector<double> intervals(const std::vector<double>& start, const std::vector<double>& stop)
{
    std::vector<double> result;
    for (double edge : start) {
        auto next = std::lower_bound(stop.begin(), stop.end(), edge);
        if (next != stop.end())
            result.push_back(*next - edge);
    }
    return result;
}

Quadrature quadrature(const std::array<std::vector<double>, 4>& edges, std::size_t skip)
{
    const auto& reference = edges[0];
    Quadrature result;
    std::array<double, 4> sum{};

    for (std::size_t k = skip; k + 1 < reference.size(); ++k) {
        double begin = reference[k];
        double period = reference[k + 1] - begin;

        // Place each first edge in this cycle
        std::array<double, 4> phase{};
        bool complete = true;
        for (std::size_t s = 1; s < 4; ++s) {
            auto next = std::lower_bound(edges[s].begin(), edges[s].end(), begin);
            if (next == edges[s].end() || *next >= reference[k + 1]) {
                complete = false;
                break;
            }
            phase[s] = 360.0 * (*next - begin) / period;
        }
        if (!complete)
            continue;

        for (std::size_t s = 0; s < 3; ++s)
            sum[s] += phase[s + 1] - phase[s];
        sum[3] += 360.0 - phase[3];
        ++result.cycles;
    }
    if (result.cycles == 0)
        throw Error("no reference cycle holds an edge of every phase");

    // Pick the worst averaged pair
    for (std::size_t s = 0; s < 4; ++s) {
        result.pair_deg[s] = sum[s] / static_cast<double>(result.cycles);
        double deviation = std::fabs(result.pair_deg[s] - 90.0);
        if (deviation > result.error_deg) {
            result.error_deg = deviation;
            result.worst_pair = static_cast<int>(s);
        }
    }
    return result;
}

}
