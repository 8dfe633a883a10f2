// Model parameters
#include "params.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace zqm {

namespace {

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

}

Params Params::load(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParamError("cannot read parameter file " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

Params Params::parse(const std::string& text, const std::string& origin)
{
    Params params;
    params.origin_ = origin;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;

        // skip comments and blank lines
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line = line.substr(0, hash);
        line = trim(line);
        if (line.empty())
            continue;

        const auto equals = line.find('=');
        if (equals == std::string::npos)
            throw ParamError(origin + ":" + std::to_string(number) + ": no '=' in \"" + line + "\"");
        const std::string name = trim(line.substr(0, equals));
        const std::string value = trim(line.substr(equals + 1));
        if (name.empty())
            throw ParamError(origin + ":" + std::to_string(number) + ": no name before '='");

        // keep a bad value aside, so only a figure that is used fails
        char* end = nullptr;
        const double parsed = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(parsed))
            params.garbled_[name] = value;
        else
            params.values_[name] = parsed;
    }
    return params;
}

double Params::get(const std::string& name) const
{
    const auto bad = garbled_.find(name);
    if (bad != garbled_.end())
        throw ParamError("parameter " + name + " is garbled in " + origin_ + ": \"" + bad->second + "\"");
    const auto found = values_.find(name);
    if (found == values_.end())
        throw ParamError("parameter " + name + " is missing from " + origin_);
    return found->second;
}

}
