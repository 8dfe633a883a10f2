// Waveform tables
#include "wave.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace zq {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

bool to_number(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}

std::size_t Table::index(const std::string& name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return i;
    for (std::size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == lower(name))
            return i;

    // Accept a 1-based column number where no name matches
    double number = 0;
    if (to_number(name, number) && number >= 1 && number <= names.size() && number == std::floor(number))
        return static_cast<std::size_t>(number) - 1;

    std::string known;
    for (const auto& n : names)
        known += " " + n;
    throw Error(source + ": no signal '" + name + "' (columns:" + known + ")");
}

const std::vector<double>& Table::column(const std::string& name) const
{
    return columns[index(name)];
}

Table parse_table(std::istream& in, const std::string& source)
{
    Table table;
    table.source = source;
    std::string line;
    std::size_t number = 0;
    bool first = true;

    while (std::getline(in, line)) {
        ++number;
        auto fields = split(line);
        if (fields.empty() || fields[0][0] == '#')
            continue;

        std::vector<double> values(fields.size());
        std::size_t numeric = 0;
        for (std::size_t i = 0; i < fields.size(); ++i)
            numeric += to_number(fields[i], values[i]) ? 1 : 0;

        // Take a line without numbers as header
        if (first) {
            first = false;
            table.columns.resize(fields.size());
            if (numeric == 0) {
                table.names = fields;
                continue;
            }
            for (std::size_t i = 0; i < fields.size(); ++i)
                table.names.push_back(std::to_string(i + 1));
        }

        const std::string where = source + ":" + std::to_string(number) + ": ";
        if (fields.size() != table.names.size())
            throw Error(where + "expected " + std::to_string(table.names.size()) + " fields, found " +
                        std::to_string(fields.size()));
        if (numeric != fields.size()) {
            for (std::size_t i = 0; i < fields.size(); ++i) {
                double dummy = 0;
                if (!to_number(fields[i], dummy))
                    throw Error(where + "field " + std::to_string(i + 1) + " is not a number: '" + fields[i] + "'");
            }
        }
        for (std::size_t i = 0; i < fields.size(); ++i)
            table.columns[i].push_back(values[i]);
    }

    if (table.rows() == 0)
        throw Error(source + ": no data rows");
    return table;
}

Table read_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open file");
    return parse_table(file, path);
}

}
