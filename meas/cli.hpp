// Tool command lines
#pragma once

#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace zq {

class Args {
public:
    Args(int argc, char** argv, const std::set<std::string>& valued, const std::set<std::string>& flags);

    const std::vector<std::string>& positional() const { return positional_; }
    bool flag(const std::string& name) const { return flags_.count(name) > 0; }
    bool has(const std::string& name) const { return values_.count(name) > 0; }
    std::string text(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    std::size_t count(const std::string& name, std::size_t fallback) const;

private:
    std::vector<std::string> positional_;
    std::map<std::string, std::string> values_;
    std::set<std::string> flags_;
};

struct UsageError {
    std::string message;
};

void figure(const std::string& name, double value);
int run_tool(const char* name, const char* usage, int argc, char** argv,
             const std::function<void(int, char**)>& body);

}
