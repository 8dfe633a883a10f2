// Test context
#pragma once

#include <string>
#include <vector>

namespace context {

struct Result {
    int status = 0;
    std::string out;
    std::string err;
};

extern std::string bin;
extern std::string cases;
extern std::string scratch;

Result run(const std::string& tool, const std::string& arguments);
double figure(const Result& result, const std::string& name);
std::string write_wave(const std::string& name, const std::vector<std::string>& names,
                       const std::vector<std::vector<double>>& columns);

}
