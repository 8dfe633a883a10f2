// Model parameters
#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace zqm {

class ParamError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class Params {
public:
    static Params load(const std::string& path);
    static Params parse(const std::string& text, const std::string& origin);

    double get(const std::string& name) const;
    bool has(const std::string& name) const { return values_.count(name) != 0; }
    // a line names it, whether or not its value reads as a number
    bool listed(const std::string& name) const { return values_.count(name) != 0 || garbled_.count(name) != 0; }
    void set(const std::string& name, double value) { values_[name] = value; }

private:
    std::string origin_;
    std::map<std::string, double> values_;
    std::map<std::string, std::string> garbled_;
};

}
