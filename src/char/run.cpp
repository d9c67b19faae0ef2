#include "char/run.hpp"
#include "common.hpp"

#include <chrono>
#include <cstdlib>
#include <fcntl.h>
#include <filesystem>
#include <map>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

namespace omber::characterise {

std::string findProgram(const std::string &name) {
    // absolute, because each run starts in its own folder
    if (name.find('/') != std::string::npos) {
        if (access(name.c_str(), X_OK) == 0) return std::filesystem::absolute(name).string();
        fail(name + " is not an executable file");
    }
    const char *path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        std::string candidate = (folder.empty() ? "." : folder) + "/" + name;
        if (access(candidate.c_str(), X_OK) == 0) return std::filesystem::absolute(candidate).string();
    }
    fail(name + " is not on PATH");
}

std::vector<RunResult> runAll(const std::string &program, const std::vector<Run> &runs, int jobs,
                              const Finished &finished) {
    using Clock = std::chrono::steady_clock;
    std::vector<RunResult> results(runs.size());
    std::map<pid_t, std::pair<size_t, Clock::time_point>> running;
    size_t next = 0;

    auto start = [&](size_t index) {
        const Run &run = runs[index];
        pid_t child = fork();
        if (child < 0) fail("cannot start ngspice for " + run.name);
        if (child == 0) {
            if (chdir(run.folder.c_str()) != 0) _exit(126);
            int log = open("run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
            int errors = open("run.err", O_WRONLY | O_CREAT | O_TRUNC, 0644);
            int nothing = open("/dev/null", O_RDONLY);
            if (log < 0 || errors < 0 || nothing < 0) _exit(126);
            dup2(nothing, 0);
            dup2(log, 1);
            dup2(errors, 2);
            execl(program.c_str(), program.c_str(), "-b", run.deck.c_str(), static_cast<char *>(nullptr));
            _exit(127);
        }
        running[child] = {index, Clock::now()};
    };

    while (next < runs.size() || !running.empty()) {
        while (next < runs.size() && static_cast<int>(running.size()) < std::max(jobs, 1)) start(next++);
        int status = 0;
        pid_t child = waitpid(-1, &status, 0);
        if (child < 0) fail("lost track of the ngspice runs");
        auto found = running.find(child);
        if (found == running.end()) continue;
        RunResult &result = results[found->second.first];
        result.seconds = std::chrono::duration<double>(Clock::now() - found->second.second).count();
        result.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
        if (finished) finished(found->second.first, result);
        running.erase(found);
    }
    return results;
}

} // namespace omber::characterise
