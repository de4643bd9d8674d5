#pragma once

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <string>
#include <vector>

namespace dpc {

// columns of a wrdata file with vector names, the first column never going back; Error is
// the exception type of the tool that reads it
template <class Error>
struct Columns {
    std::string kind = "column";
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const
    {
        auto found = std::find(names.begin(), names.end(), name);
        if (found == names.end())
            throw Error(path + ": no " + kind + " '" + name + "'");
        if (std::find(found + 1, names.end(), name) != names.end())
            throw Error(path + ": " + kind + " '" + name + "' appears more than once");
        return columns[static_cast<std::size_t>(found - names.begin())];
    }

    const std::vector<double>& column(std::size_t index) const
    {
        if (index >= columns.size())
            throw Error(path + ": no column " + std::to_string(index + 1));
        return columns[index];
    }
};

namespace table_text {

inline const char* skip_blanks(const char* text)
{
    while (*text == ' ' || *text == '\t' || *text == '\r')
        ++text;
    return text;
}

// whole-token strtod, so that "1.2e-9x" or "0.6.0" is refused instead of truncated
inline bool parse_number(const char* text, const char** end, double* value)
{
    errno = 0;
    char* stop = nullptr;
    *value = std::strtod(text, &stop);
    if (stop == text || errno == ERANGE || !std::isfinite(*value))
        return false;
    if (*stop != '\0' && *stop != ' ' && *stop != '\t' && *stop != '\r')
        return false;
    *end = stop;
    return true;
}

inline std::string location(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line) + ": ";
}

}

template <class Error>
Columns<Error> read_columns(const std::string& path)
{
    using namespace table_text;
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);

    Columns<Error> table;
    table.path = path;
    std::string line;
    std::size_t number = 0;

    while (table.names.empty() && std::getline(file, line)) {
        ++number;
        const char* cursor = skip_blanks(line.c_str());
        while (*cursor != '\0') {
            const char* end = cursor;
            while (*end != '\0' && *end != ' ' && *end != '\t' && *end != '\r')
                ++end;
            table.names.emplace_back(cursor, end);
            cursor = skip_blanks(end);
        }
    }
    if (table.names.empty())
        throw Error(path + ": empty file");
    double probe;
    const char* probe_end = nullptr;
    if (parse_number(table.names.front().c_str(), &probe_end, &probe))
        throw Error(location(path, number) + "no header of column names");

    std::size_t width = table.names.size();
    table.columns.assign(width, {});
    while (std::getline(file, line)) {
        ++number;
        const char* cursor = skip_blanks(line.c_str());
        if (*cursor == '\0')
            continue;

        std::size_t index = 0;
        while (*cursor != '\0') {
            double value = 0.0;
            const char* end = nullptr;
            if (index >= width)
                throw Error(location(path, number) + "more than " + std::to_string(width) + " values");
            if (!parse_number(cursor, &end, &value))
                throw Error(location(path, number) + "cannot read a number in column " + table.names[index]);
            table.columns[index++].push_back(value);
            cursor = skip_blanks(end);
        }
        if (index != width)
            throw Error(location(path, number) + std::to_string(index) + " values, expected " +
                        std::to_string(width));

        const std::vector<double>& first = table.columns.front();
        if (first.size() > 1 && first.back() < first[first.size() - 2])
            throw Error(location(path, number) + table.names.front() + " goes back from " +
                        std::to_string(first[first.size() - 2]) + " to " + std::to_string(first.back()));
    }
    if (table.columns.front().size() < 2)
        throw Error(path + ": fewer than 2 rows of data");
    return table;
}

}
