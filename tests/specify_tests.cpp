// Tests of omber-specify, one named case per ctest entry
#include "check.hpp"
#include "liberty.hpp"
#include "specify.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <typeinfo>
#include <vector>

using namespace omber;
namespace fs = std::filesystem;

namespace {

using check::expect;
using check::expectEqual;
using check::expectError;
using check::expectNear;

// fixtures
const std::string kSource = OMBER_SOURCE_DIR;
const std::string kCases = kSource + "/tests/cases/specify";
const std::string kOut = OMBER_TEST_OUT;
const std::string kIverilog = OMBER_IVERILOG;

std::string readText(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

const std::string &casesLib() {
    static const std::string text = readText(kCases + "/cases.lib");
    return text;
}

// the case library with one piece of text changed, which must be there exactly once
std::string edited(const std::string &text, const std::string &from, const std::string &to) {
    size_t at = text.find(from);
    if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
        throw std::runtime_error("edit '" + from + "' does not match exactly once");
    return text.substr(0, at) + to + text.substr(at + from.size());
}

liberty::Library library(const std::string &text) { return liberty::load(text, "cases.lib"); }

std::string model(const std::string &cell) { return readText(kCases + "/" + cell + ".v"); }

std::string block(const std::string &libText, const std::string &cell) {
    specify::Model parsed = specify::parseModel(model(cell), cell + ".v");
    return specify::specifyBlock(library(libText).cell(cell), parsed).text;
}

std::string wrap(const std::vector<std::string> &lines) {
    std::string text = "    specify\n";
    for (const auto &line : lines) text += "        " + line + "\n";
    return text + "    endspecify\n";
}

// one run folder per case
fs::path runFolder(const std::string &name) {
    fs::path folder = fs::path(kOut) / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

int runTool(const std::vector<std::string> &args, std::string *errors = nullptr) {
    std::ostringstream out, err;
    int status = specify::run(args, out, err);
    if (errors) *errors = err.str();
    return status;
}

bool compiles(const fs::path &file, const fs::path &folder) {
    if (kIverilog.empty() || kIverilog.find("NOTFOUND") != std::string::npos) {
        std::cerr << "iverilog was not found when the tests were configured\n";
        return false;
    }
    std::string command = "'" + kIverilog + "' -g2012 -o '" + (folder / "a.out").string() + "' '" + file.string() +
                          "' > '" + (folder / "iverilog.log").string() + "' 2>&1";
    int status = std::system(command.c_str());
    if (status != 0) std::cerr << readText((folder / "iverilog.log").string());
    return status == 0;
}

// which entry each delay is
void middleIndex() {
    EXPECT_EQ(specify::middle(1), 0u);
    EXPECT_EQ(specify::middle(3), 1u);
    EXPECT_EQ(specify::middle(4), 1u);
    EXPECT_EQ(specify::middle(5), 2u);
    EXPECT_EQ(specify::middle(6), 2u);
    EXPECT_EQ(specify::middle(7), 3u);
}

void inverterEntry() {
    EXPECT_EQ(block(casesLib(), "spec_inv"), wrap({"(A -=> Y) = (0.133, 0.233);"}));
}

void ownIndexAndOneDimension() {
    // cell_rise is 3 x 6 by its own indices over a 5 x 5 template, cell_fall has one index of 7
    EXPECT_EQ(block(casesLib(), "spec_xor"), wrap({"(A => Y) = (1.523, 1.604);", "(B => Y) = (1.523, 1.604);"}));
}

void latchArcsAndChecks() {
    EXPECT_EQ(block(casesLib(), "spec_latch"), wrap({
                                                   "(D +=> Q) = (0.333, 0.433);",
                                                   "(posedge GATE => (Q +: D)) = (0.533, 0.633);",
                                                   "(D -=> Q_N) = (0.733, 0.833);",
                                                   "(posedge GATE => (Q_N -: D)) = (1.133, 1.233);",
                                                   "$setuphold(negedge GATE, posedge D, 0.081, -0.031);",
                                                   "$setuphold(negedge GATE, negedge D, 0.082, -0.032);",
                                               }));
}

// a setup or hold table gives its largest entry, wherever it lies
void constraintTables() {
    auto checks = [](const std::string &setup, const std::string &hold) {
        std::string text = edited(casesLib(), "rise_constraint (scalar) { values (\"0.081\"); }",
                                  "rise_constraint (load_7) { values (\"" + setup + "\"); }");
        text = edited(text, "rise_constraint (scalar) { values (\"-0.031\"); }",
                      "rise_constraint (del_5x5) { index_1 (\"0.01, 1\"); index_2 (\"0.01, 1\"); values (" + hold +
                          "); }");
        std::string lines = block(text, "spec_latch");
        return lines.substr(lines.find("$setuphold"));
    };
    std::string wanted = "$setuphold(negedge GATE, posedge D, 0.7, -0.011);\n"
                         "        $setuphold(negedge GATE, negedge D, 0.082, -0.032);\n    endspecify\n";
    EXPECT_EQ(checks("0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7", "\"-0.041, -0.031\", \"-0.021, -0.011\""), wanted);
    EXPECT_EQ(checks("0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1", "\"-0.011, -0.021\", \"-0.031, -0.041\""), wanted);
    EXPECT_EQ(checks("0.1, 0.7, 0.3, 0.4, 0.5, 0.6, 0.2", "\"-0.041, -0.011\", \"-0.021, -0.031\""), wanted);
}

void flipFlopSetupOrHoldAlone() {
    EXPECT_EQ(block(casesLib(), "spec_ff"), wrap({
                                                "(negedge CLK => (Q -: D)) = (1.333, 1.433);",
                                                "$setup(posedge D, posedge CLK, 0.071);",
                                                "$setup(negedge D, posedge CLK, 0.072);",
                                                "$hold(posedge CLK, posedge E, 0.061);",
                                                "$hold(posedge CLK, negedge E, 0.062);",
                                            }));
}

void wholeFile() {
    std::string text = specify::generate(library(casesLib()), model("spec_inv"), "models/spec_inv.v", "cases.lib");
    EXPECT_EQ(text, std::string("// Generated by omber-specify from models/spec_inv.v and cases.lib. Do not edit.\n"
                                "`timescale 1ns / 1ps\n"
                                "module spec_inv (\n"
                                "    input  A,\n"
                                "    output Y\n"
                                ");\n"
                                "    assign Y = ~A;\n"
                                "\n"
                                "    specify\n"
                                "        (A -=> Y) = (0.133, 0.233);\n"
                                "    endspecify\n"
                                "endmodule\n"));
}

// table bounds, one step past each edge
void tableBounds() {
    liberty::Library parsed = library(casesLib());
    const liberty::Table &rise = parsed.cell("spec_inv").pins[1].timings[0].table("cell_rise", "A to Y");
    EXPECT_EQ(rise.at(0, 0), 0.111);
    EXPECT_EQ(rise.at(4, 4), 0.155);
    EXPECT_EQ(rise.at(4, 0), 0.151);
    EXPECT_ERROR(rise.at(5, 2), "has no entry (5, 2), it is 5 x 5");
    EXPECT_ERROR(rise.at(2, 5), "has no entry (2, 5), it is 5 x 5");
}

void valuesAgainstIndex() {
    // one row short, one value short, one row too many
    std::string lastRow = ", \\\n                            \"0.151, 0.152, 0.153, 0.154, 0.155\");";
    EXPECT_ERROR(library(edited(casesLib(), lastRow, ");")), "cell_rise has 4 rows, wanted 5");
    EXPECT_ERROR(library(edited(casesLib(), "0.153, 0.154, 0.155", "0.153, 0.154")), "row 5 has 4 values, wanted 5");
    EXPECT_ERROR(library(edited(casesLib(), lastRow, lastRow.substr(0, lastRow.size() - 2) + ", \"1, 2, 3, 4, 5\");")),
                 "cell_rise has 6 rows, wanted 5");
    EXPECT_ERROR(library(edited(casesLib(), "1.605, 1.606, 1.607", "1.605, 1.606")), "wants one row of 7 values");
}

// bad Liberty
void garbled() {
    EXPECT_ERROR(library(edited(casesLib(), "area : 1.0;", "area : 1.0")), "cases.lib:21: expected ';' after area");
    EXPECT_ERROR(library(casesLib().substr(0, casesLib().rfind('}'))), "group library is not closed");
    EXPECT_ERROR(library(edited(casesLib(), "0.132,", "0.1x2,")), "'0.1x2' is not a number");
    EXPECT_ERROR(library(edited(casesLib(), "0.132,", "0.132 0.132,")), "'0.132 0.132' is not a number");
    EXPECT_ERROR(library(edited(casesLib(), "0.132,", ",")), "'' is not a number");
    EXPECT_ERROR(library(edited(casesLib(), "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, pf)")),
                 "cases.lib:7: expected ';' or '{' after capacitive_load_unit (...), found 'lu_table_template'");
    EXPECT_ERROR(library(edited(casesLib(), "del_5x5) {\n        variable_1", "del_5x5) \n        variable_1")),
                 "expected ';' or '{' after lu_table_template");
    EXPECT_ERROR(library(edited(casesLib(), "/* Test", "/ Test")), "expected ':' or '('");
    EXPECT_ERROR(library(casesLib() + "/* trailing"), "comment is not closed");
    EXPECT_ERROR(library(edited(casesLib(), "\"0.01, 0.02, 0.04", "\"0.01, 0.02\n, 0.04")),
                 "string runs past the end of the line");
    EXPECT_ERROR(library(casesLib() + "}\n"), "'}' with no group open");
    EXPECT_ERROR(library(""), "wanted one library group, found 0");
    EXPECT_ERROR(library("cell (x) { }"), "top group is cell, not library");
    EXPECT_ERROR(library(edited(casesLib(), "cell_fall (load_7)", "cell_fall (load_8)")), "unknown template load_8");
    EXPECT_ERROR(library(edited(casesLib(), "related_pin : \"A\";\n                timing_sense : negative_unate;",
                                "related_pin : \"A\";\n                timing_sense (negative_unate);")),
                 "timing_sense must be 'name : value ;'");
    EXPECT_ERROR(liberty::read(kCases + "/no_such.lib"), "cannot read Liberty file");
}

void missingTable() {
    std::string noFall = edited(casesLib(), "cell_fall (del_5x5) {\n                    values (\"0.211",
                                "cell_other (del_5x5) {\n                    values (\"0.211");
    EXPECT_EQ(block(noFall, "spec_inv"), wrap({"(A -=> Y) = 0.133;"}));
    std::string noDelay = edited(noFall, "cell_rise (del_5x5) {\n                    values (\"0.111",
                                 "cell_other (del_5x5) {\n                    values (\"0.111");
    EXPECT_ERROR(block(noDelay, "spec_inv"), "A to Y has neither a cell_rise nor a cell_fall table");
    std::string noValues = edited(casesLib(), "values (\"0.081\");", "");
    EXPECT_ERROR(block(noValues, "spec_latch"), "rise_constraint has no values");
    std::string noHoldFall = edited(casesLib(), "fall_constraint (scalar) { values (\"-0.032\"); }", "");
    EXPECT_ERROR(block(noHoldFall, "spec_latch"), "D against negedge GATE has a setup but no hold for negedge D");
    std::string noRelated = edited(casesLib(), "related_pin : \"A B\";", "");
    EXPECT_ERROR(library(noRelated), "timing group has no related_pin");
}

void cellNotInLibrary() {
    std::string renamed = edited(model("spec_inv"), "module spec_inv", "module spec_none");
    EXPECT_ERROR(specify::generate(library(casesLib()), renamed, "spec_none.v", "cases.lib"),
                 "cell spec_none is not in cases.lib");
}

void unsupportedTiming() {
    std::string recovery = edited(casesLib(), "timing_type : hold_rising;", "timing_type : recovery_rising;");
    EXPECT_ERROR(block(recovery, "spec_ff"), "timing_type recovery_rising of CLK to E is not supported");
    std::string sense = edited(casesLib(), "timing_sense : negative_unate;\n                cell_rise (del_5x5) {\n"
                                           "                    values (\"0.111",
                               "timing_sense : sideways;\n                cell_rise (del_5x5) {\n"
                               "                    values (\"0.111");
    EXPECT_ERROR(block(sense, "spec_inv"), "timing_sense sideways is not known");
    std::string twice = edited(casesLib(), "timing_type : hold_falling;", "timing_type : setup_falling;");
    EXPECT_ERROR(block(twice, "spec_latch"), "second setup_falling of D against GATE");
    std::string clocked = edited(casesLib(), "related_pin : \"A\";\n                timing_sense : negative_unate;",
                                 "related_pin : \"A\";\n                timing_sense : negative_unate;\n"
                                 "                timing_type : falling_edge;");
    EXPECT_EQ(block(clocked, "spec_inv"), wrap({"(negedge A => (Y -: A)) = (0.133, 0.233);"}));
    std::string noState = edited(casesLib(), "function : \"IQN\";", "function : \"D\";");
    EXPECT_ERROR(block(noState, "spec_latch"), "function 'D' of pin Q_N names no latch or ff state");
    std::string wideData = edited(casesLib(), "data_in : \"D\";", "data_in : \"D & GATE\";");
    EXPECT_ERROR(block(wideData, "spec_latch"), "is 'D & GATE', not one pin");
    std::string when = edited(casesLib(), "related_pin : \"A B\";", "related_pin : \"A B\";\n                when : \"!A\";");
    EXPECT_ERROR(block(when, "spec_xor"), "A to Y has a when condition, which is not supported");
    std::string doubled = edited(casesLib(), "related_pin : \"A B\";", "related_pin : \"A B A\";");
    EXPECT_ERROR(block(doubled, "spec_xor"), "second combinational arc A to Y");
    std::string bus = edited(casesLib(), "pin (A, B) {", "bus (A) {");
    EXPECT_ERROR(library(bus), "bus groups are not supported");
}

// bad models
void badModels() {
    auto generate = [&](const std::string &text) {
        return specify::generate(library(casesLib()), text, "spec_inv.v", "cases.lib");
    };
    EXPECT_ERROR(generate(edited(model("spec_inv"), "endmodule\n", "")), "spec_inv.v: no endmodule");
    EXPECT_ERROR(generate(edited(model("spec_inv"), "endmodule\n", "// endmodule\n")), "spec_inv.v: no endmodule");
    EXPECT_ERROR(generate(edited(model("spec_inv"), "`timescale 1ns / 1ps\n", "")), "no `timescale");
    EXPECT_ERROR(generate(edited(model("spec_inv"), "`timescale 1ns", "`timescale 1ps")),
                 "`timescale unit 1ps differs from the time_unit 1ns of cases.lib");
    EXPECT_ERROR(generate(edited(model("spec_inv"), "output Y", "output Z")), "pin Y is not a port of module spec_inv");
    EXPECT_ERROR(generate(edited(model("spec_inv"), "endmodule", "specify endspecify\nendmodule")),
                 "already has a specify block");
    EXPECT_ERROR(generate(model("spec_inv") + model("spec_inv")), "more than one module");
    EXPECT_ERROR(generate(model("spec_inv") + "/* open"), "comment is not closed");
}

void commentsInModel() {
    // the latch model names endmodule and specify in a comment
    specify::Model parsed = specify::parseModel(model("spec_latch"), "spec_latch.v");
    EXPECT_EQ(parsed.module, std::string("spec_latch"));
    EXPECT_EQ(parsed.text.substr(parsed.insertAt), std::string("endmodule\n"));
    EXPECT(parsed.ports.count("Q_N") == 1);
}

// pulse widths
const std::string &pulseLib() {
    static const std::string text = readText(kCases + "/pulse.lib");
    return text;
}

std::string pulseBlock(const std::string &libText) {
    specify::Model parsed = specify::parseModel(model("spec_latch"), "spec_latch.v");
    return specify::specifyBlock(liberty::load(libText, "pulse.lib").cell("spec_latch"), parsed).text;
}

void pulseWidth() {
    EXPECT_EQ(pulseBlock(pulseLib()), wrap({"$width(posedge GATE, 0.143);", "$width(negedge GATE, 0.257);"}));
    std::string highOnly = edited(pulseLib(), "fall_constraint (scalar) { values (\"0.257\"); }", "");
    EXPECT_EQ(pulseBlock(highOnly), wrap({"$width(posedge GATE, 0.143);"}));
    std::string lowOnly = edited(pulseLib(), "rise_constraint (scalar) { values (\"0.143\"); }", "");
    EXPECT_EQ(pulseBlock(lowOnly), wrap({"$width(negedge GATE, 0.257);"}));

    fs::path folder = runFolder("pulse_width");
    fs::path out = folder / "spec_latch.v";
    EXPECT_EQ(runTool({"--lib", kCases + "/pulse.lib", "--model", kCases + "/spec_latch.v", "--out", out.string()}), 0);
    EXPECT(compiles(out, folder));
}

void badPulseWidth() {
    std::string table = edited(pulseLib(), "rise_constraint (scalar) { values (\"0.143\"); }",
                               "rise_constraint (slew_3) { values (\"0.143, 0.5, 1.5\"); }");
    EXPECT_ERROR(pulseBlock(table), "rise_constraint of min_pulse_width of GATE must be scalar, it is 3 x 1");
    std::string empty = edited(edited(pulseLib(), "rise_constraint (scalar) { values (\"0.143\"); }", ""),
                               "fall_constraint (scalar) { values (\"0.257\"); }", "");
    EXPECT_ERROR(pulseBlock(empty), "min_pulse_width of GATE has neither a rise_constraint nor a fall_constraint");
    std::string other = edited(pulseLib(), "related_pin : \"GATE\";", "related_pin : \"D\";");
    EXPECT_ERROR(pulseBlock(other), "min_pulse_width of GATE is related to D, not to the pin itself");
    std::string twice = edited(pulseLib(), "related_pin : \"GATE\";", "related_pin : \"GATE GATE\";");
    EXPECT_ERROR(pulseBlock(twice), "second min_pulse_width of GATE");
}

// the command line
void commandLine() {
    fs::path folder = runFolder("command_line");
    fs::path out = folder / "verilog" / "spec_latch.v";
    std::string errors;
    int status = runTool({"--lib", kCases + "/cases.lib", "--model", kCases + "/spec_latch.v", "--out", out.string()},
                         &errors);
    EXPECT_EQ(status, 0);
    EXPECT_EQ(errors, std::string(""));
    EXPECT(fs::exists(out));
    EXPECT(!fs::exists(out.string() + ".tmp"));
    std::string text = readText(out.string());
    EXPECT_EQ(text.substr(0, text.find('\n')),
              "// Generated by omber-specify from " + kCases + "/spec_latch.v and " + kCases + "/cases.lib. Do not edit.");
    EXPECT(compiles(out, folder));
}

void nothingWrittenOnError() {
    fs::path folder = runFolder("nothing_written");
    fs::path model = folder / "spec_none.v";
    std::ofstream(model) << edited(readText(kCases + "/spec_inv.v"), "module spec_inv", "module spec_none");
    fs::path out = folder / "verilog" / "spec_none.v";
    std::string errors;
    int status = runTool({"--lib", kCases + "/cases.lib", "--model", model.string(), "--out", out.string()}, &errors);
    EXPECT_EQ(status, 1);
    EXPECT(errors.find("cell spec_none is not in") != std::string::npos);
    EXPECT(!fs::exists(out));
    EXPECT(!fs::exists(out.string() + ".tmp"));

    fs::path garbled = folder / "garbled.lib";
    std::ofstream(garbled) << edited(casesLib(), "area : 1.0;", "area : 1.0");
    status = runTool({"--lib", garbled.string(), "--model", kCases + "/spec_inv.v", "--out", out.string()}, &errors);
    EXPECT_EQ(status, 1);
    EXPECT(errors.find("expected ';' after area") != std::string::npos);
    EXPECT(!fs::exists(out));

    EXPECT_EQ(runTool({"--lib", kCases + "/cases.lib", "--model", kCases + "/spec_inv.v"}, &errors), 2);
    EXPECT(errors.find("--out is required") != std::string::npos);
    EXPECT_EQ(runTool({"--lib", kCases + "/cases.lib", "--model"}, &errors), 2);
    EXPECT_EQ(runTool({"--library", "x"}, &errors), 2);
}

void helpText() {
    for (const std::vector<std::string> &args : std::vector<std::vector<std::string>>{
             {"--help"}, {"-h"}, {"--lib", kCases + "/cases.lib", "--help"}}) {
        std::ostringstream out, err;
        EXPECT_EQ(specify::run(args, out, err), 0);
        EXPECT_EQ(err.str(), std::string(""));
        EXPECT(out.str().rfind("usage: omber-specify --lib LIB --model", 0) == 0);
        EXPECT(out.str().find("Every option is required and has\nno default.") != std::string::npos);
        for (const char *option : {"--lib LIB", "--model FILE", "--out FILE", "--help, -h"})
            EXPECT(out.str().find(option) != std::string::npos);
    }

    std::ostringstream out, err;
    EXPECT_EQ(specify::run({"--helps"}, out, err), 2);
    EXPECT_EQ(out.str(), std::string(""));
    EXPECT(err.str().find("unknown option --helps") != std::string::npos);
}

void everyCaseCompiles() {
    fs::path folder = runFolder("every_case_compiles");
    for (const char *cell : {"spec_inv", "spec_xor", "spec_latch", "spec_ff"}) {
        fs::path out = folder / (std::string(cell) + ".v");
        EXPECT_EQ(runTool({"--lib", kCases + "/cases.lib", "--model", kCases + "/" + cell + ".v", "--out", out.string()}),
                  0);
        EXPECT(compiles(out, folder));
    }
}

// the committed Liberty of omber-char
void realLibrary() {
    fs::path folder = runFolder("real_library");
    std::string lib = kSource + "/lib/omber12t__tt_025C_1v80.lib";
    std::map<std::string, std::vector<std::string>> wanted = {
        {"omber12t__inv_1", {"(A -=> Y) = ("}},
        {"omber12t__cfglatch_1",
         {"(D +=> Q) = (", "(posedge GATE => (Q +: D)) = (", "(D -=> Q_N) = (", "(posedge GATE => (Q_N -: D)) = (",
          "$setuphold(negedge GATE, posedge D, ", "$setuphold(negedge GATE, negedge D, ", "$width(posedge GATE, "}},
    };
    for (const auto &[cell, lines] : wanted) {
        fs::path out = folder / (cell + ".v");
        std::string errors;
        int status = runTool({"--lib", lib, "--model", kSource + "/verilog/models/" + cell + ".v", "--out", out.string()},
                             &errors);
        EXPECT_EQ(status, 0);
        if (status != 0) {
            std::cerr << errors;
            continue;
        }
        std::string text = readText(out.string());
        for (const auto &line : lines)
            expect(text.find("        " + line) != std::string::npos, cell + " has a line starting " + line, __LINE__);
        liberty::Library parsed = liberty::read(lib);
        for (const auto &pin : parsed.cell(cell).pins)
            for (const auto &timing : pin.timings) {
                for (const auto &[kind, table] : timing.tables)
                    if (kind == "cell_rise" || kind == "cell_fall")
                        expect(table.rows() == 5 && table.columns() == 5, table.where + ": " + kind + " is 5 x 5",
                               __LINE__);
                if (timing.type != "min_pulse_width") continue;
                std::string start = "$width(posedge " + pin.name + ", ";
                size_t at = text.find(start);
                EXPECT(at != std::string::npos);
                if (at == std::string::npos) continue;
                double written = std::stod(text.substr(at + start.size()));
                EXPECT_EQ(written, timing.table("rise_constraint", "pulse").at(0, 0));
            }
        EXPECT(compiles(out, folder));
    }
}

const check::Cases kCasesByName = {
    {"specify_middle_index", middleIndex},
    {"specify_inverter_entry", inverterEntry},
    {"specify_own_index", ownIndexAndOneDimension},
    {"specify_latch", latchArcsAndChecks},
    {"specify_flip_flop", flipFlopSetupOrHoldAlone},
    {"specify_constraint_tables", constraintTables},
    {"specify_whole_file", wholeFile},
    {"specify_table_bounds", tableBounds},
    {"specify_values_against_index", valuesAgainstIndex},
    {"specify_garbled", garbled},
    {"specify_missing_table", missingTable},
    {"specify_cell_not_in_library", cellNotInLibrary},
    {"specify_unsupported_timing", unsupportedTiming},
    {"specify_pulse_width", pulseWidth},
    {"specify_bad_pulse_width", badPulseWidth},
    {"specify_bad_models", badModels},
    {"specify_comments_in_model", commentsInModel},
    {"specify_command_line", commandLine},
    {"specify_nothing_written", nothingWrittenOnError},
    {"specify_help", helpText},
    {"specify_cases_compile", everyCaseCompiles},
    {"specify_real_library", realLibrary},
};

} // namespace

int main(int argc, char **argv) { return check::run(kCasesByName, argc, argv, "specify_tests"); }
