#include <algorithm>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "agave/char.hpp"
#include "agave/toml_read.hpp"

namespace agave {

namespace {

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string list(const std::vector<double>& values, double scale = 1)
{
    std::string text;
    for (double v : values)
        text += (text.empty() ? "" : ", ") + number(v * scale);
    return "\"" + text + "\"";
}

void table(std::ostringstream& out, const char* kind, const char* templ, const Table& t, const Grid& g,
           const std::string& indent)
{
    const std::size_t loads = g.loads_ff.size();
    out << indent << kind << " (\"" << templ << "\") {\n"
        << indent << "    index_1 (" << list(g.slews_ns) << ");\n"
        << indent << "    index_2 (" << list(g.loads_ff, 1e-3) << ");\n"
        << indent << "    values (";
    for (std::size_t i = 0; i < g.slews_ns.size(); ++i) {
        std::vector<double> row(t.values.begin() + i * loads, t.values.begin() + (i + 1) * loads);
        out << (i ? ", \\\n" + indent + "        " : "") << list(row);
    }
    out << ");\n" << indent << "}\n";
}

const char* pg_type(const std::string& supply)
{
    if (supply == "VPWR")
        return "primary_power";
    if (supply == "VGND")
        return "primary_ground";
    if (supply == "VPB")
        return "nwell";
    return "pwell";
}

void header(std::ostringstream& out, const CharacterisedLibrary& lib)
{
    const Grid& g = lib.grid;
    const std::string vdd = number(lib.corner.vdd);
    out << "/* " << lib.name << ", written by agave char from " << g.source << " */\n"
        << "library (\"" << lib.name << "\") {\n"
        << "    technology (\"cmos\");\n"
        << "    delay_model : \"table_lookup\";\n"
        << "    time_unit : \"1ns\";\n"
        << "    voltage_unit : \"1V\";\n"
        << "    current_unit : \"1mA\";\n"
        << "    pulling_resistance_unit : \"1kohm\";\n"
        << "    leakage_power_unit : \"1nW\";\n"
        << "    capacitive_load_unit (1.0, \"pf\");\n"
        << "    nom_process : 1.0;\n"
        << "    nom_voltage : " << vdd << ";\n"
        << "    nom_temperature : " << number(lib.corner.temp) << ";\n"
        << "    operating_conditions (\"" << lib.corner.name << "\") {\n"
        << "        process : 1.0;\n"
        << "        voltage : " << vdd << ";\n"
        << "        temperature : " << number(lib.corner.temp) << ";\n"
        << "    }\n"
        << "    default_operating_conditions : \"" << lib.corner.name << "\";\n"
        << "    voltage_map (\"VPWR\", " << vdd << ");\n"
        << "    voltage_map (\"VPB\", " << vdd << ");\n"
        << "    voltage_map (\"VGND\", 0);\n"
        << "    voltage_map (\"VNB\", 0);\n";

    // thresholds and driver of every table
    const std::string delay = number(100 * g.delay_threshold);
    for (const char* edge : {"rise", "fall"})
        out << "    input_threshold_pct_" << edge << " : " << delay << ";\n"
            << "    output_threshold_pct_" << edge << " : " << delay << ";\n"
            << "    slew_lower_threshold_pct_" << edge << " : " << number(100 * g.slew_lower) << ";\n"
            << "    slew_upper_threshold_pct_" << edge << " : " << number(100 * g.slew_upper) << ";\n";
    out << "    slew_derate_from_library : 1.0;\n"
        << "    default_max_transition : " << number(g.slews_ns.back()) << ";\n"
        << "    default_max_capacitance : " << number(g.loads_ff.back() * 1e-3) << ";\n"
        << "    default_fanout_load : 1.0;\n"
        << "    default_cell_leakage_power : 0.0;\n"
        << "    default_inout_pin_cap : 0.0;\n"
        << "    default_input_pin_cap : 0.0;\n"
        << "    default_output_pin_cap : 0.0;\n"
        << "    default_leakage_power_density : 0.0;\n"
        << "    lu_table_template (\"driver_waveform_template\") {\n"
        << "        variable_1 : input_net_transition;\n"
        << "        variable_2 : normalized_voltage;\n"
        << "        index_1 (" << list(g.slews_ns) << ");\n"
        << "        index_2 (\"0, 1\");\n"
        << "    }\n"
        << "    normalized_driver_waveform (\"driver_waveform_template\") {\n"
        << "        index_1 (" << list(g.slews_ns) << ");\n"
        << "        index_2 (\"0, 1\");\n"
        << "        values (";
    for (std::size_t i = 0; i < g.slews_ns.size(); ++i)
        out << (i ? ", " : "") << "\"0, " << number(g.ramp_ns(g.slews_ns[i])) << "\"";
    out << ");\n"
        << "    }\n"
        << "    lu_table_template (\"delay_template\") {\n"
        << "        variable_1 : input_net_transition;\n"
        << "        variable_2 : total_output_net_capacitance;\n"
        << "        index_1 (" << list(g.slews_ns) << ");\n"
        << "        index_2 (" << list(g.loads_ff, 1e-3) << ");\n"
        << "    }\n"
        << "    power_lut_template (\"power_template\") {\n"
        << "        variable_1 : input_transition_time;\n"
        << "        variable_2 : total_output_net_capacitance;\n"
        << "        index_1 (" << list(g.slews_ns) << ");\n"
        << "        index_2 (" << list(g.loads_ff, 1e-3) << ");\n"
        << "    }\n"
        << "    power_lut_template (\"input_power_template\") {\n"
        << "        variable_1 : input_transition_time;\n"
        << "        index_1 (" << list(g.slews_ns) << ");\n"
        << "    }\n";
    if (g.constraint_slews_ns.empty())
        return;
    out << "    lu_table_template (\"constraint_template\") {\n"
        << "        variable_1 : related_pin_transition;\n"
        << "        variable_2 : constrained_pin_transition;\n"
        << "        index_1 (" << list(g.constraint_slews_ns) << ");\n"
        << "        index_2 (" << list(g.constraint_slews_ns) << ");\n"
        << "    }\n"
        << "    lu_table_template (\"width_template\") {\n"
        << "        variable_1 : related_pin_transition;\n"
        << "        index_1 (" << list(g.constraint_slews_ns) << ");\n"
        << "    }\n";
}

void constraint_table(std::ostringstream& out, const char* kind, const Constraint& c, const Table& t, const Grid& g)
{
    const std::string indent = "                ";
    const std::vector<double>& index = g.constraint_slews_ns;
    const bool width = c.type == "min_pulse_width";
    out << indent << kind << " (\"" << (width ? "width_template" : "constraint_template") << "\") {\n"
        << indent << "    index_1 (" << list(index) << ");\n";
    if (width) {
        out << indent << "    values (" << list(t.values) << ");\n";
    } else {
        out << indent << "    index_2 (" << list(index) << ");\n" << indent << "    values (";
        for (std::size_t i = 0; i < index.size(); ++i) {
            std::vector<double> row(t.values.begin() + i * index.size(), t.values.begin() + (i + 1) * index.size());
            out << (i ? ", \\\n" + indent + "        " : "") << list(row);
        }
        out << ");\n";
    }
    out << indent << "}\n";
}

void constraint_groups(std::ostringstream& out, const CellModel& model, const std::string& pin, const Grid& g)
{
    for (const Constraint& c : model.constraints) {
        if (c.pin != pin)
            continue;
        out << "            timing () {\n"
            << "                related_pin : \"" << c.related << "\";\n"
            << "                timing_type : " << c.type << ";\n";
        constraint_table(out, "rise_constraint", c, c.rise, g);
        constraint_table(out, "fall_constraint", c, c.fall, g);
        out << "            }\n";
    }
}

void cell_group(std::ostringstream& out, const CellModel& model, const Grid& g)
{
    const Cell& cell = *model.cell;
    out << "    cell (\"" << cell.name << "\") {\n"
        << "        area : " << number(model.area) << ";\n";
    if (cell.kind != CellKind::logic)
        out << "        dont_touch : true;\n"
            << "        dont_use : true;\n";
    if (cell.kind == CellKind::logic && !model.leakage.empty()) {
        double sum = 0;
        for (const auto& [when, power] : model.leakage)
            sum += power;
        out << "        cell_leakage_power : " << number(sum / model.leakage.size()) << ";\n";
        for (const auto& [when, power] : model.leakage) {
            out << "        leakage_power () {\n";
            if (!when.empty())
                out << "            when : \"" << when << "\";\n";
            out << "            value : " << number(power) << ";\n"
                << "            related_pg_pin : \"VPWR\";\n"
                << "        }\n";
        }
    }
    if (cell.state && cell.state->kind == StateKind::flip_flop)
        out << "        ff (\"IQ\", \"IQN\") {\n"
            << "            clocked_on : \"" << cell.state->clock << "\";\n"
            << "            next_state : \"" << cell.state->data << "\";\n"
            << "        }\n";
    for (const std::string& supply : cell.supplies())
        out << "        pg_pin (\"" << supply << "\") {\n"
            << "            pg_type : \"" << pg_type(supply) << "\";\n"
            << "            voltage_name : \"" << supply << "\";\n"
            << "        }\n";

    for (const Pin& pin : cell.pins) {
        if (pin.direction != Direction::input)
            continue;
        const double rise = model.rise_capacitance.count(pin.name) ? model.rise_capacitance.at(pin.name) : 0;
        const double fall = model.fall_capacitance.count(pin.name) ? model.fall_capacitance.at(pin.name) : 0;
        out << "        pin (\"" << pin.name << "\") {\n"
            << "            direction : \"input\";\n";
        if (cell.state && cell.state->clock == pin.name)
            out << "            clock : true;\n";
        out << "            capacitance : " << number(std::max(rise, fall)) << ";\n"
            << "            rise_capacitance : " << number(rise) << ";\n"
            << "            fall_capacitance : " << number(fall) << ";\n"
            << "            max_transition : " << number(g.slews_ns.back()) << ";\n"
            << "            related_power_pin : \"VPWR\";\n"
            << "            related_ground_pin : \"VGND\";\n";
        if (model.pin_power.count(pin.name)) {
            for (const PinPower& p : model.pin_power.at(pin.name)) {
                out << "            internal_power () {\n";
                if (!p.when.empty())
                    out << "                when : \"" << p.when << "\";\n";
                out << "                rise_power (\"input_power_template\") {\n"
                    << "                    index_1 (" << list(g.slews_ns) << ");\n"
                    << "                    values (" << list(p.rise) << ");\n"
                    << "                }\n"
                    << "                fall_power (\"input_power_template\") {\n"
                    << "                    index_1 (" << list(g.slews_ns) << ");\n"
                    << "                    values (" << list(p.fall) << ");\n"
                    << "                }\n"
                    << "            }\n";
            }
        }
        constraint_groups(out, model, pin.name, g);
        out << "        }\n";
    }

    for (const Pin& pin : cell.pins) {
        if (pin.direction != Direction::output)
            continue;
        out << "        pin (\"" << pin.name << "\") {\n"
            << "            direction : \"output\";\n"
            << "            function : \"" << pin.function << "\";\n"
            << "            max_capacitance : " << number(g.loads_ff.back() * 1e-3) << ";\n"
            << "            max_transition : " << number(g.slews_ns.back()) << ";\n"
            << "            related_power_pin : \"VPWR\";\n"
            << "            related_ground_pin : \"VGND\";\n";
        for (const Arc& arc : model.arcs) {
            if (arc.output != pin.name)
                continue;
            out << "            internal_power () {\n"
                << "                related_pin : \"" << arc.input << "\";\n";
            if (!arc.when.empty())
                out << "                when : \"" << arc.when << "\";\n";
            table(out, "rise_power", "power_template", arc.rise_power, g, "                ");
            table(out, "fall_power", "power_template", arc.fall_power, g, "                ");
            out << "            }\n";
        }
        for (const Arc& arc : model.arcs) {
            if (arc.output != pin.name)
                continue;
            out << "            timing () {\n"
                << "                related_pin : \"" << arc.input << "\";\n"
                << "                timing_sense : "
                << (arc.clocked ? "non_unate" : arc.positive ? "positive_unate" : "negative_unate") << ";\n"
                << "                timing_type : " << (arc.clocked ? "rising_edge" : "combinational") << ";\n";
            if (!arc.when.empty())
                out << "                when : \"" << arc.when << "\";\n";
            table(out, "cell_rise", "delay_template", arc.cell_rise, g, "                ");
            table(out, "rise_transition", "delay_template", arc.rise_transition, g, "                ");
            table(out, "cell_fall", "delay_template", arc.cell_fall, g, "                ");
            table(out, "fall_transition", "delay_template", arc.fall_transition, g, "                ");
            out << "            }\n";
        }
        out << "        }\n";
    }
    out << "    }\n";
}

}  // namespace

std::string write_liberty(const CharacterisedLibrary& library)
{
    const std::vector<std::pair<std::string, std::string>> names = {{"library", library.name},
                                                                     {"corner", library.corner.name}};
    for (const auto& [what, name] : names)
        if (!is_port_name(name))
            throw std::runtime_error(what + " name \"" + name + "\" is not an identifier or is a Verilog keyword");
    std::ostringstream out;
    header(out, library);
    for (const CellModel& model : library.cells)
        cell_group(out, model, library.grid);
    out << "}\n";
    return out.str();
}

}  // namespace agave
