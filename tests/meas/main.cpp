// Measurement test runner
#include "context.hpp"
#include "harness.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sys/stat.h>
#include <sys/wait.h>

namespace context {

std::string bin;
std::string cases;
std::string scratch;

Result run(const std::string& tool, const std::string& arguments)
{
    Result result;
    std::string errors = scratch + "/stderr.txt";
    std::string command = bin + "/" + tool + " " + arguments + " 2>" + errors;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw check::Failure{"cannot start " + tool};
    char buffer[4096];
    std::size_t length = 0;
    while ((length = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        result.out.append(buffer, length);
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::ifstream file(errors);
    result.err.assign(std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>());
    return result;
}

double figure(const Result& result, const std::string& name)
{
    std::string key = name + " = ";
    std::size_t at = 0;
    while ((at = result.out.find(key, at)) != std::string::npos) {
        if (at == 0 || result.out[at - 1] == '\n')
            return std::strtod(result.out.c_str() + at + key.size(), nullptr);
        at += key.size();
    }
    throw check::Failure{"no figure '" + name + "' in output:\n" + result.out + result.err};
}

std::string write_wave(const std::string& name, const std::vector<std::string>& names,
                       const std::vector<std::vector<double>>& columns)
{
    std::string path = scratch + "/" + name;
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw check::Failure{"cannot write " + path};
    for (const auto& n : names)
        std::fprintf(file, " %-15s", n.c_str());
    std::fprintf(file, "\n");
    for (std::size_t row = 0; row < columns[0].size(); ++row) {
        for (const auto& column : columns)
            std::fprintf(file, " %.15e", column[row]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
    return path;
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: zq_meas_tests BIN_DIR CASES_DIR SCRATCH_DIR\n");
        return 2;
    }
    context::bin = argv[1];
    context::cases = argv[2];
    context::scratch = argv[3];
    mkdir(context::scratch.c_str(), 0755);

    return check::run_all();
}
