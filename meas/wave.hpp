// Waveform tables
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace zq {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
    std::size_t index(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const { return columns.at(0); }
};

Table parse_table(std::istream& in, const std::string& source);
Table read_table(const std::string& path);

}
