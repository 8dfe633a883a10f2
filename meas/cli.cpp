// Tool command lines
#include "cli.hpp"

#include "wave.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>

namespace zq {

Args::Args(int argc, char** argv, const std::set<std::string>& valued, const std::set<std::string>& flags)
{
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg.size() > 2 && arg.compare(0, 2, "--") == 0) {
            std::string name = arg.substr(2);
            if (flags.count(name)) {
                flags_.insert(name);
            } else if (valued.count(name)) {
                if (i + 1 >= argc)
                    throw UsageError{"option " + arg + " needs a value"};
                values_[name] = argv[++i];
            } else {
                throw UsageError{"unknown option " + arg};
            }
        } else {
            positional_.push_back(arg);
        }
    }
}

std::string Args::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw UsageError{"option --" + name + " is required"};
    return found->second;
}

double Args::number(const std::string& name, double fallback) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        return fallback;
    const char* begin = found->second.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw UsageError{"option --" + name + " needs a number, not '" + found->second + "'"};
    return value;
}

std::size_t Args::count(const std::string& name, std::size_t fallback) const
{
    double value = number(name, static_cast<double>(fallback));
    if (value < 0 || value != std::floor(value))
        throw UsageError{"option --" + name + " needs a whole number"};
    return static_cast<std::size_t>(value);
}

void figure(const std::string& name, double value)
{
    std::printf("%s = %.9g\n", name.c_str(), value);
}

int run_tool(const char* name, const char* usage, int argc, char** argv,
             const std::function<void(int, char**)>& body)
{
    try {
        body(argc, argv);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "%s: %s\nusage: %s\n", name, error.message.c_str(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s: %s\n", name, error.what());
        return 1;
    }
    return std::fflush(stdout) == 0 ? 0 : 1;
}

}
