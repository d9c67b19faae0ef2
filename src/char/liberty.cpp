#include "char/liberty.hpp"
#include "common.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace omber::characterise {

namespace {

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.7g", value);
    return text;
}

std::string list(const std::vector<double> &values) {
    std::string text;
    for (size_t k = 0; k < values.size(); ++k) text += (k ? ", " : "") + number(values[k]);
    return text;
}

std::string gridName(const std::string &kind, const std::vector<double> &rows, const std::vector<double> &columns) {
    return kind + "_" + std::to_string(rows.size()) + (columns.empty() ? "" : "x" + std::to_string(columns.size()));
}

struct Writer {
    std::ostringstream out;
    int depth = 0;

    void line(const std::string &text) { out << std::string(4 * depth, ' ') << text << "\n"; }
    void open(const std::string &text) {
        line(text + " {");
        ++depth;
    }
    void close() {
        --depth;
        line("}");
    }

    void table(const std::string &group, const std::string &kind, const Table &table) {
        open(group + " (" + gridName(kind, table.rows, table.columns) + ")");
        line("index_1 (\"" + list(table.rows) + "\");");
        if (table.twoDimensional()) line("index_2 (\"" + list(table.columns) + "\");");
        std::string rows;
        if (table.twoDimensional()) {
            for (size_t r = 0; r < table.values.size(); ++r)
                rows += std::string(r ? ", \\\n" + std::string(4 * (depth + 1), ' ') : "") + "\"" +
                        list(table.values[r]) + "\"";
        } else {
            std::vector<double> column;
            for (const auto &row : table.values) column.push_back(row.at(0));
            rows = "\"" + list(column) + "\"";
        }
        line("values (" + rows + ");");
        close();
    }

    // Grids of one size share a template name, so each is written once, and two
    // grids that would need one name with different indices are refused.
    std::map<std::string, std::pair<std::vector<double>, std::vector<double>>> written;

    void templates(const std::string &kind, const std::vector<double> &rows, const std::vector<double> &columns) {
        bool power = kind == "power", constraint = kind == "constraint";
        std::string name = gridName(kind, rows, columns);
        auto [found, fresh] = written.emplace(name, std::make_pair(rows, columns));
        if (!fresh) {
            if (found->second != std::make_pair(rows, columns))
                fail("two grids need the template " + name + " with different indices");
            return;
        }
        open(std::string(power ? "power_lut_template" : "lu_table_template") + " (" + name + ")");
        line(std::string("variable_1 : ") + (power        ? "input_transition_time;"
                                             : constraint ? "related_pin_transition;"
                                                          : "input_net_transition;"));
        if (!columns.empty())
            line(std::string("variable_2 : ") +
                 (constraint ? "constrained_pin_transition;" : "total_output_net_capacitance;"));
        line("index_1 (\"" + list(rows) + "\");");
        if (!columns.empty()) line("index_2 (\"" + list(columns) + "\");");
        close();
    }
};

// Both names are formatted as doubles in buffers that hold any finite value,
// so an absurd corner gives an absurd name and not an overflow.
constexpr size_t kFormatted = 400;

std::string temperatureName(double temperature) {
    // the kit's form: 025C, 100C, n40C
    char text[kFormatted];
    double degrees = std::round(std::abs(temperature));
    std::snprintf(text, sizeof text, temperature < 0 ? "n%02.0f" : "%03.0f", degrees);
    return text;
}

} // namespace

std::string libraryName(const std::string &prefix, const Corner &corner) {
    if (!std::isfinite(corner.vdd) || !std::isfinite(corner.temperature))
        fail("the corner " + corner.name + " has no finite supply and temperature to name its library");
    char voltage[kFormatted];
    std::snprintf(voltage, sizeof voltage, "%.2f", corner.vdd);
    std::string vdd = voltage;
    vdd[vdd.find('.')] = 'v';
    return prefix + "__" + corner.process + "_" + temperatureName(corner.temperature) + "C_" + vdd;
}

double readLefArea(const std::string &path, const std::string &cell) {
    std::ifstream file(path);
    if (!file) fail(path + ": cannot read the LEF of " + cell);
    std::string line;
    bool inside = false;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string keyword;
        words >> keyword;
        if (keyword == "MACRO") {
            std::string name;
            words >> name;
            inside = name == cell;
        } else if (inside && keyword == "SIZE") {
            double width = 0, height = 0;
            std::string by;
            if (!(words >> width >> by >> height) || by != "BY" || width <= 0 || height <= 0)
                fail(path + ": garbled SIZE line '" + line + "'");
            return width * height;
        }
    }
    fail(path + ": no SIZE for MACRO " + cell);
}

std::string writeLiberty(const std::string &name, const Corner &corner, const std::vector<CellSpec> &cells,
                         const std::vector<CellResult> &results, const std::vector<std::string> &netlists) {
    Writer w;
    w.line("/* Generated by omber-char at " + corner.name + ", " + number(corner.vdd) + " V, " +
           number(corner.temperature) + " C, from");
    for (const auto &netlist : netlists) w.line("     " + netlist);
    w.line("   Rebuild it with make lib and make lib-update rather than editing it.");
    w.line("   Delays 50% to 50%, slews 20% to 80% on straight input ramps, every output loaded alike.");
    w.line("   Energies in pJ are drawn from VPWR less leakage and less C V^2 of each load that rises.");
    w.line("   cell_leakage_power is the mean of the named states. */");

    w.open("library (" + name + ")");
    w.line("technology (cmos);");
    w.line("delay_model : table_lookup;");
    w.line("time_unit : \"1ns\";");
    w.line("voltage_unit : \"1V\";");
    w.line("current_unit : \"1mA\";");
    w.line("pulling_resistance_unit : \"1kohm\";");
    w.line("leakage_power_unit : \"1nW\";");
    w.line("capacitive_load_unit (1, pf);");
    w.line("nom_process : 1.0;");
    w.line("nom_temperature : " + number(corner.temperature) + ";");
    w.line("nom_voltage : " + number(corner.vdd) + ";");
    std::string conditions = name.substr(name.find("__") + 2);
    w.line("default_operating_conditions : " + conditions + ";");
    w.open("operating_conditions (" + conditions + ")");
    w.line("process : 1.0;");
    w.line("temperature : " + number(corner.temperature) + ";");
    w.line("voltage : " + number(corner.vdd) + ";");
    w.close();
    w.line("voltage_map (VPWR, " + number(corner.vdd) + ");");
    w.line("voltage_map (VGND, 0);");
    for (const char *edge : {"rise", "fall"}) {
        w.line(std::string("input_threshold_pct_") + edge + " : 50;");
        w.line(std::string("output_threshold_pct_") + edge + " : 50;");
        w.line(std::string("slew_lower_threshold_pct_") + edge + " : 20;");
        w.line(std::string("slew_upper_threshold_pct_") + edge + " : 80;");
    }
    w.line("slew_derate_from_library : 1.0;");

    std::set<std::string> grids;
    double largestSlew = 0;
    for (const auto &cell : cells)
        for (const auto &pin : cell.pins)
            if (pin.input) {
                grids.insert(pin.grid);
                for (double slew : gridFor(pin.grid).slews) largestSlew = std::max(largestSlew, slew);
            }
    w.line("default_max_transition : " + number(largestSlew) + ";");
    for (const auto &kind : grids) {
        const Grid &grid = gridFor(kind);
        w.templates("delay", grid.slews, grid.loads);
        w.templates("power", grid.slews, grid.loads);
        w.templates("power", grid.slews, {});
    }
    for (const auto &result : results)
        for (const auto &constraint : result.constraints)
            if (constraint.tabled)
                for (const Table *table : {&constraint.rise, &constraint.fall})
                    if (!table->values.empty()) w.templates("constraint", table->rows, table->columns);

    for (size_t k = 0; k < cells.size(); ++k) {
        const CellSpec &cell = cells[k];
        const CellResult &result = results[k];
        w.open("cell (" + cell.name + ")");
        w.line("area : " + number(result.area) + ";");
        w.line("cell_leakage_power : " + number(result.leakage) + ";");
        for (const auto &[when, power] : result.leakages) {
            w.open("leakage_power ()");
            w.line("when : \"" + when + "\";");
            w.line("value : " + number(power) + ";");
            w.close();
        }
        for (const char *supply : {"VPWR", "VGND"}) {
            w.open(std::string("pg_pin (") + supply + ")");
            w.line(std::string("pg_type : ") + (supply[1] == 'P' ? "primary_power;" : "primary_ground;"));
            w.line(std::string("voltage_name : ") + supply + ";");
            w.close();
        }
        for (const auto &latch : cell.latches) {
            w.open("latch (" + latch.state + ", " + latch.stateInverted + ")");
            w.line("data_in : \"" + latch.data + "\";");
            w.line("enable : \"" + latch.enable + "\";");
            w.close();
        }

        for (const auto &pin : result.pins) {
            const Pin &spec = cell.pin(pin.pin);
            const Grid &grid = gridFor(spec.grid);
            w.open("pin (" + pin.pin + ")");
            w.line("direction : input;");
            if (spec.grid == "clock") w.line("clock : true;");
            w.line("related_power_pin : VPWR;");
            w.line("related_ground_pin : VGND;");
            w.line("capacitance : " + number(std::max(pin.riseCapacitance, pin.fallCapacitance)) + ";");
            w.line("rise_capacitance : " + number(pin.riseCapacitance) + ";");
            w.line("fall_capacitance : " + number(pin.fallCapacitance) + ";");
            w.line("max_transition : " + number(grid.slews.back()) + ";");
            if (pin.hasPower) {
                w.open("internal_power ()");
                w.table("rise_power", "power", pin.risePower);
                w.table("fall_power", "power", pin.fallPower);
                w.close();
            }
            for (const auto &constraint : result.constraints) {
                if (constraint.pin != pin.pin) continue;
                w.open("timing ()");
                w.line("related_pin : \"" + constraint.related + "\";");
                w.line("timing_type : " + constraint.kind +
                       (constraint.relatedEdge == Edge::Rise ? "_rising;" : "_falling;"));
                for (Edge edge : {Edge::Rise, Edge::Fall}) {
                    if (!constraint.constrains(edge)) continue;
                    const Table &table = edge == Edge::Rise ? constraint.rise : constraint.fall;
                    std::string group = std::string(edgeName(edge)) + "_constraint";
                    if (constraint.tabled) {
                        w.table(group, "constraint", table);
                        continue;
                    }
                    w.open(group + " (scalar)");
                    w.line("values (\"" + number(table.values.at(0).at(0)) + "\");");
                    w.close();
                }
                w.close();
            }
            bool pulsed = false;
            for (const auto &pulse : result.pulses) {
                if (pulse.pin != pin.pin) continue;
                if (!pulsed) {
                    w.open("timing ()");
                    w.line("related_pin : \"" + pin.pin + "\";");
                    w.line("timing_type : min_pulse_width;");
                    pulsed = true;
                }
                w.open(std::string(pulse.edge == Edge::Rise ? "rise" : "fall") + "_constraint (scalar)");
                w.line("values (\"" + number(pulse.width) + "\");");
                w.close();
            }
            if (pulsed) w.close();
            w.close();
        }

        for (const auto &output : cell.outputs()) {
            const Pin &spec = cell.pin(output);
            double largestLoad = 0;
            for (const auto &arc : result.arcs)
                if (arc.arc.output == output)
                    largestLoad = std::max(largestLoad, (arc.arc.rise ? arc.cellRise : arc.cellFall).columns.back());
            w.open("pin (" + output + ")");
            w.line("direction : output;");
            w.line("function : \"" + spec.function + "\";");
            w.line("related_power_pin : VPWR;");
            w.line("related_ground_pin : VGND;");
            if (largestLoad > 0) w.line("max_capacitance : " + number(largestLoad) + ";");
            for (const auto &arc : result.arcs) {
                if (arc.arc.output != output) continue;
                w.open("timing ()");
                w.line("related_pin : \"" + arc.arc.related + "\";");
                w.line("timing_sense : " + arc.arc.sense + ";");
                w.line("timing_type : " + arc.arc.type + ";");
                if (arc.arc.rise) {
                    w.table("cell_rise", "delay", arc.cellRise);
                    w.table("rise_transition", "delay", arc.riseTransition);
                }
                if (arc.arc.fall) {
                    w.table("cell_fall", "delay", arc.cellFall);
                    w.table("fall_transition", "delay", arc.fallTransition);
                }
                w.close();
            }
            for (const auto &arc : result.arcs) {
                if (arc.arc.output != output) continue;
                w.open("internal_power ()");
                w.line("related_pin : \"" + arc.arc.related + "\";");
                if (arc.arc.rise) w.table("rise_power", "power", arc.risePower);
                if (arc.arc.fall) w.table("fall_power", "power", arc.fallPower);
                w.close();
            }
            w.close();
        }
        w.close();
    }
    w.close();
    return w.out.str();
}

} // namespace omber::characterise
