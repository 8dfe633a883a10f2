// Sequence statistics
#include "stats.hpp"

#include "wave.hpp"

#include <algorithm>
#include <cmath>

namespace zq {

Summary summarize(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("no values to summarize");
    Summary result;
    result.count = values.size();
    result.min = *std::min_element(values.begin(), values.end());
    result.max = *std::max_element(values.begin(), values.end());

    double sum = 0;
    for (double v : values)
        sum += v;
    result.mean = sum / static_cast<double>(values.size());

    double square = 0;
    for (double v : values)
        square += (v - result.mean) * (v - result.mean);
    result.std = std::sqrt(square / static_cast<double>(values.size()));
    return result;
}

std::vector<double> moving_average(const std::vector<double>& values, std::size_t length)
{
    std::vector<double> result;
    if (length == 0 || values.size() < length)
        return result;
    double sum = 0;
    for (std::size_t i = 0; i < values.size(); ++i) {
        sum += values[i];
        if (i >= length)
            sum -= values[i - length];
        if (i + 1 >= length)
            result.push_back(sum / static_cast<double>(length));
    }
    return result;
}

Settle settle(const std::vector<double>& values, std::size_t length, double window, std::size_t hold)
{
    if (length == 0 || hold == 0)
        throw Error("average length and hold must be at least 1");
    auto average = moving_average(values, length);
    if (average.empty())
        throw Error("fewer values than the average length");

    // Find the first held run
    Settle result;
    std::size_t run = 0;
    std::size_t first = 0;
    for (std::size_t i = 0; i < average.size(); ++i) {
        if (std::fabs(average[i]) > window) {
            run = 0;
            continue;
        }
        if (run++ == 0)
            first = i;
        if (run == hold) {
            result.held = true;
            break;
        }
    }

    // Report the row that completes its first average
    std::size_t from = 0;
    if (result.held) {
        result.cycle = static_cast<long>(first + length - 1);
        from = first;
    }
    for (std::size_t i = from; i < average.size(); ++i)
        if (std::fabs(average[i]) > std::fabs(result.worst_avg))
            result.worst_avg = average[i];
    return result;
}

}
