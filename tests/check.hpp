// Assertions and the case runner of the C++ test programs
#pragma once
#include "common.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <typeinfo>
#include <vector>

namespace check {

inline int failures = 0;
inline std::string program = "tests";   // set by run, names the source file in messages

inline void expect(bool condition, const std::string &what, int line) {
    if (condition) return;
    ++failures;
    std::cerr << program << ".cpp:" << line << ": failed: " << what << "\n";
}

template <typename A, typename B>
void expectEqual(const A &actual, const B &wanted, const std::string &what, int line) {
    if (actual == wanted) return;
    std::ostringstream message;
    message << what << " is " << actual << ", wanted " << wanted;
    expect(false, message.str(), line);
}

inline void expectNear(double actual, double wanted, double tolerance, const std::string &what, int line) {
    if (std::abs(actual - wanted) <= tolerance) return;
    std::ostringstream message;
    message << what << " is " << actual << ", wanted " << wanted;
    expect(false, message.str(), line);
}

// equal but for rounding
inline void expectNear(double actual, double wanted, const std::string &what, int line) {
    expectNear(actual, wanted, 1e-12 * std::max(1.0, std::abs(wanted)), what, line);
}

inline void expectError(const std::function<void()> &action, const std::string &fragment, const std::string &what,
                        int line) {
    try {
        action();
    } catch (const omber::Error &error) {
        std::string message = error.what();
        expect(message.find(fragment) != std::string::npos,
               what + " failed with '" + message + "', wanted a message with '" + fragment + "'", line);
        return;
    } catch (const std::exception &error) {
        expect(false, what + " threw a " + typeid(error).name() + " ('" + error.what() + "'), not omber::Error", line);
        return;
    }
    expect(false, what + " did not fail", line);
}

using Cases = std::map<std::string, std::function<void()>>;

// Runs the cases named on the command line, or every case.
inline int run(const Cases &cases, int argc, char **argv, const std::string &name) {
    program = name;
    std::vector<std::string> names;
    for (int k = 1; k < argc; ++k) names.push_back(argv[k]);
    if (names.empty())
        for (const auto &entry : cases) names.push_back(entry.first);

    for (const auto &each : names) {
        auto found = cases.find(each);
        if (found == cases.end()) {
            std::cerr << program << ": no case " << each << "\n";
            return 2;
        }
        int before = failures;
        try {
            found->second();
        } catch (const std::exception &error) {
            ++failures;
            std::cerr << each << ": threw " << error.what() << "\n";
        }
        std::cout << each << ": " << (failures == before ? "pass" : "FAIL") << "\n";
    }
    return failures == 0 ? 0 : 1;
}

} // namespace check

#define EXPECT(condition) check::expect((condition), #condition, __LINE__)
#define EXPECT_EQ(actual, wanted) check::expectEqual((actual), (wanted), #actual, __LINE__)
#define EXPECT_ERROR(statement, fragment) check::expectError([&]() { statement; }, (fragment), #statement, __LINE__)
