// ngspice runs, each in its own folder, a few at a time
#pragma once
#include <functional>
#include <string>
#include <vector>

namespace omber::characterise {

struct Run {
    std::string name;   // for messages
    std::string folder; // holds the deck; ngspice writes run.log and run.err there
    std::string deck;   // file name inside the folder
};

struct RunResult {
    int status = 0; // exit code, or 128 plus the signal
    double seconds = 0;
};

// Fails when the program is not on PATH
std::string findProgram(const std::string &name);

// Starts 'program -b deck' in each folder, at most 'jobs' at once, and calls
// 'finished' with the index of each run as it ends. 'finished' must not throw.
using Finished = std::function<void(size_t index, const RunResult &result)>;
std::vector<RunResult> runAll(const std::string &program, const std::vector<Run> &runs, int jobs,
                              const Finished &finished = {});

} // namespace omber::characterise
