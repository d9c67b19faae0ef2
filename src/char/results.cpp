#include "char/results.hpp"
#include "common.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>

namespace omber::characterise {

double Record::at(const std::string &key) const {
    auto found = values.find(key);
    if (found == values.end()) fail(id + " " + where() + ": no figure " + key);
    return found->second;
}

std::string Record::where() const {
    return "point " + std::to_string(first) + "," + std::to_string(second);
}

namespace {

bool wholeNumber(const std::string &text, int &value) {
    static const std::regex pattern("-?[0-9]+");
    if (!std::regex_match(text, pattern)) return false;
    value = std::stoi(text);
    return true;
}

} // namespace

std::vector<Record> parseOutput(const std::string &text, const std::string &cell, const Describe &describe) {
    static const std::regex idPattern("[a-z]+\\.[0-9]+");
    static const std::regex keyPattern("[A-Za-z0-9_.]+");
    std::vector<Record> records;
    bool done = false;

    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (line.rfind("omber-char ", 0) != 0) continue;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::istringstream words(line);
        std::vector<std::string> tokens;
        std::string token;
        while (words >> token) tokens.push_back(token);
        if (tokens.size() == 2 && tokens[1] == "done") {
            done = true;
            continue;
        }

        std::string prefix = cell + ": output line " + std::to_string(number);
        Record record;
        if (tokens.size() < 4 || !std::regex_match(tokens[1], idPattern) || !wholeNumber(tokens[2], record.first) ||
            !wholeNumber(tokens[3], record.second))
            fail(prefix + " is garbled: '" + line + "'");
        record.id = tokens[1];
        std::string context = prefix + ", " + describe(record.id) + " at " + record.where();

        for (size_t k = 4; k < tokens.size(); ++k) {
            size_t equals = tokens[k].find('=');
            if (equals == std::string::npos || equals == 0)
                fail(context + ": garbled figure '" + tokens[k] + "'");
            std::string key = tokens[k].substr(0, equals);
            std::string value = tokens[k].substr(equals + 1);
            if (!std::regex_match(key, keyPattern)) fail(context + ": garbled figure '" + tokens[k] + "'");
            if (value.empty()) fail(context + ": measurement " + key + " is missing (its meas failed)");
            if (record.values.count(key)) fail(context + ": figure " + key + " is given twice");
            errno = 0;
            char *end = nullptr;
            double parsed = std::strtod(value.c_str(), &end);
            std::string folded = value;
            for (char &letter : folded) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
            if (std::isnan(parsed) || folded.find("nan") != std::string::npos)
                fail(context + ": measurement " + key + " is NaN");
            if (end == value.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(parsed))
                fail(context + ": measurement " + key + " is not a number: '" + value + "'");
            record.values[key] = parsed;
        }
        records.push_back(record);
    }
    if (!done) fail(cell + ": the ngspice output ends before 'omber-char done'");
    return records;
}

} // namespace omber::characterise
