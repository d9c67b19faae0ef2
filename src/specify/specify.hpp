#pragma once
#include "liberty.hpp"
#include <iosfwd>
#include <set>
#include <string>
#include <vector>

namespace omber::specify {

// a hand-written functional model
struct Model {
    std::string text;
    std::string module;
    std::string timeUnit;              // unit of `timescale, as "1ns"
    std::set<std::string> ports;
    size_t insertAt = 0;               // where the specify block goes
};

Model parseModel(const std::string &text, const std::string &where);

// index of the table entry that a delay is taken from
size_t middle(size_t count);

struct Block {
    std::string text;
    int paths = 0;
    int checks = 0;
};

Block specifyBlock(const liberty::Cell &cell, const Model &model);

// the full model, with its header line; modelPath and libPath are named in the header
std::string generate(const liberty::Library &library, const std::string &modelText, const std::string &modelPath,
                     const std::string &libPath, Block *block = nullptr);

// the command line, returning the exit status
int run(const std::vector<std::string> &args, std::ostream &out, std::ostream &err);

} // namespace omber::specify
