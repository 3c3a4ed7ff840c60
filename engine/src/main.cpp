#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "agave/build.hpp"
#include "agave/liberty.hpp"
#include "agave/char.hpp"
#include "agave/sweep.hpp"
#include "agave/template.hpp"
#include "agave/toml_read.hpp"
#include "agave/writers.hpp"

namespace fs = std::filesystem;
using namespace agave;

namespace {

const char* const kUsage =
    "usage: agave cdl [--template FILE] --out DIR CELL.toml ...\n"
    "       agave layout [--template FILE] [--time] --mag DIR --lef DIR CELL.toml ...\n"
    "       agave template [--template FILE] --lef FILE --tracks FILE --make-tracks FILE --tapcell FILE --pdn FILE\n"
    "       agave sweep --out DIR NGSPICE.out\n"
    "       agave verilog --lib FILE --out DIR [CELL.toml ...]\n"
    "       agave char --corner NAME --out FILE [--limits FILE] [--grid FILE] [--netlists DIR] CELL.toml ...\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Options {
    std::string template_path = "spec/template.toml";
    std::string out;
    std::string mag;
    std::string lef;
    std::string tracks;
    std::string make_tracks;
    std::string tapcell;
    std::string pdn;
    std::string lib;
    std::string corner;
    std::string limits = "signoff/agave.limits.toml";
    std::string grid = "spec/characterisation.toml";
    std::string netlists = "build/extracted";
    bool timing = false;
    std::vector<std::string> cells;
};

Options parse(int argc, char** argv)
{
    Options o;
    for (int i = 2; i < argc; ++i)
        if (std::string(argv[i]).find_first_of("\n\r") != std::string::npos)
            throw UsageError("argument " + std::to_string(i) +
                             " holds a line break, which the first line of a view cannot record");
    for (int i = 2; i < argc; ++i) {
        const std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                throw UsageError(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--template")
            o.template_path = value();
        else if (arg == "--out")
            o.out = value();
        else if (arg == "--mag")
            o.mag = value();
        else if (arg == "--lef")
            o.lef = value();
        else if (arg == "--tracks")
            o.tracks = value();
        else if (arg == "--make-tracks")
            o.make_tracks = value();
        else if (arg == "--tapcell")
            o.tapcell = value();
        else if (arg == "--pdn")
            o.pdn = value();
        else if (arg == "--lib")
            o.lib = value();
        else if (arg == "--corner")
            o.corner = value();
        else if (arg == "--limits")
            o.limits = value();
        else if (arg == "--grid")
            o.grid = value();
        else if (arg == "--netlists")
            o.netlists = value();
        else if (arg == "--time")
            o.timing = true;
        else if (!arg.empty() && arg[0] == '-')
            throw UsageError("unknown option " + arg);
        else
            o.cells.push_back(arg);
    }
    return o;
}

struct View {
    fs::path path;
    std::string text;
};

bool same_file(const fs::path& a, const fs::path& b)
{
    std::error_code first;
    std::error_code second;
    const fs::path x = fs::weakly_canonical(a, first);
    const fs::path y = fs::weakly_canonical(b, second);
    return first || second ? a.lexically_normal() == b.lexically_normal() : x == y;
}

// The first line of every view names its source, which finds the views of a
// source whose cell name could not be read.
std::string recorded_source(const fs::path& view)
{
    std::ifstream file(view);
    std::string line;
    std::getline(file, line);
    const std::string marker = " from ";
    const auto at = line.rfind(marker);
    if (line.find(" written by agave") == std::string::npos || at == std::string::npos)
        return "";
    return line.substr(at + marker.size());
}

// A cell's views are written side by side as .partial files and renamed into
// place together, so a failure leaves none of them new and none half written.
void save_together(const std::vector<View>& views)
{
    std::vector<fs::path> partials;
    std::vector<fs::path> placed;
    auto undo = [&]() {
        std::error_code ignored;
        for (const fs::path& p : partials)
            fs::remove(p, ignored);
        for (const fs::path& p : placed)
            fs::remove(p, ignored);
    };
    try {
        for (const View& v : views) {
            if (fs::exists(v.path) && !fs::is_regular_file(v.path))
                throw std::runtime_error(v.path.string() + " exists and is not a file");
            const fs::path partial = v.path.string() + ".partial";
            partials.push_back(partial);
            std::ofstream file(partial, std::ios::binary);
            file << v.text;
            file.close();
            if (!file)
                throw std::runtime_error("cannot write " + partial.string());
        }
        for (size_t k = 0; k < views.size(); ++k) {
            fs::rename(partials[k], views[k].path);
            placed.push_back(views[k].path);
        }
    } catch (const std::exception& error) {
        undo();
        throw std::runtime_error(error.what());
    }
}

class Run {
public:
    explicit Run(std::vector<std::pair<fs::path, std::string>> folders) : folders_(std::move(folders)) {}

    // makes the output folders, and names one that cannot be made
    std::string prepare() const
    {
        for (const auto& [folder, extension] : folders_) {
            std::error_code error;
            fs::create_directories(folder, error);
            if (!fs::is_directory(folder))
                return folder.string() + " is not a folder that views can be written to";
        }
        return "";
    }

    bool claim(const std::string& name, const std::string& source, std::string& reason)
    {
        const auto [it, added] = built_.emplace(name, source);
        if (!added)
            reason = "cell " + name + " is built twice in this run, first from " + it->second;
        return added;
    }

    void save(const std::string& name, const std::vector<std::string>& texts)
    {
        std::vector<View> views;
        for (size_t k = 0; k < folders_.size(); ++k)
            views.push_back({folders_[k].first / (name + folders_[k].second), texts[k]});
        save_together(views);
        for (const View& v : views)
            written_.insert(v.path);
    }

    // Removes the older views of a failed source, by its cell name where it was
    // read and by the source that each view records, and never a view written
    // in this run. Returns what could not be removed.
    std::string clear(const std::string& name, const std::string& source) const
    {
        std::set<std::string> names;
        if (!name.empty())
            names.insert(name);
        for (const auto& [folder, extension] : folders_) {
            std::error_code error;
            for (const auto& entry : fs::directory_iterator(folder, error)) {
                const fs::path& p = entry.path();
                if (p.extension() == extension && entry.is_regular_file() &&
                    same_file(recorded_source(p), source))
                    names.insert(p.stem().string());
            }
        }
        std::string left;
        for (const std::string& n : names)
            for (const auto& [folder, extension] : folders_) {
                const fs::path view = folder / (n + extension);
                std::error_code error;
                if (written_.count(view) || !fs::exists(view, error))
                    continue;
                if (!fs::is_regular_file(view, error) || !fs::remove(view, error))
                    left += "; " + view.string() + " could not be removed";
            }
        return left;
    }

private:
    std::vector<std::pair<fs::path, std::string>> folders_;
    std::map<std::string, std::string> built_;
    std::set<fs::path> written_;
};

// The name of a source that fails its checks is still read where the file
// parses, so that its older views can be found.
std::string source_name(const std::string& path)
{
    try {
        const toml::table doc = parse_toml_file(path);
        const std::string name = doc["name"].value_or(std::string());
        return is_identifier(name) ? name : "";
    } catch (const std::exception&) {
        return "";
    }
}

// a source given twice is built once
std::vector<std::string> distinct(const std::vector<std::string>& cells, std::vector<std::string>& repeated)
{
    std::vector<std::string> out;
    for (const std::string& c : cells) {
        bool seen = false;
        for (const std::string& o : out)
            seen = seen || same_file(o, c);
        (seen ? repeated : out).push_back(c);
    }
    return out;
}

int run_cells(const Options& o, Run& run, bool layout)
{
    std::vector<std::string> repeated;
    const std::vector<std::string> sources = distinct(o.cells, repeated);

    int failed = 0;
    auto report_failure = [&](const std::string& label, const std::string& reason) {
        std::cout << label << ": failed: " << reason << "\n";
        ++failed;
    };
    for (const std::string& path : repeated)
        report_failure(path, "given more than once; built from its first place only");

    // nothing is built without its folders and template
    Template t;
    std::string problem = run.prepare();
    if (problem.empty()) {
        try {
            t = load_template(o.template_path);
        } catch (const std::exception& error) {
            problem = error.what();
        }
    }
    if (!problem.empty()) {
        for (const std::string& path : sources)
            report_failure(path, problem + run.clear(source_name(path), path));
        return 1;
    }

    for (const std::string& path : sources) {
        std::string name;
        const auto start = std::chrono::steady_clock::now();
        try {
            std::vector<std::string> texts;
            std::string status;
            if (layout) {
                BuiltCell built = build_cell(path, t);
                name = built.cell.name;
                texts = {built.mag, built.lef};
                status = "ok, " + format_um(built.layout.width) + " x " + format_um(built.layout.height) + " um, " +
                         std::to_string(built.report.nets) + " nets, " + std::to_string(built.report.rip_ups) +
                         " rip-ups, " + std::to_string(built.report.met1_tracks) + " met1 tracks";
            } else {
                const Cell cell = load_cell(path, t);
                name = cell.name;
                texts = {cdl_text(cell)};
                status = "cdl written";
            }
            std::string reason;
            if (!run.claim(name, path, reason)) {
                report_failure(path, reason);
                continue;
            }
            run.save(name, texts);
            if (o.timing) {
                const std::chrono::duration<double, std::milli> spent = std::chrono::steady_clock::now() - start;
                char text[32];
                std::snprintf(text, sizeof text, ", %.1f ms", spent.count());
                status += text;
            }
            std::cout << name << ": " << status << "\n";
        } catch (const std::exception& error) {
            name = source_name(path);
            report_failure(name.empty() ? path : name, error.what() + run.clear(name, path));
        }
    }
    return failed ? 1 : 0;
}

int run_cdl(const Options& o)
{
    if (o.out.empty() || o.cells.empty())
        throw UsageError("cdl needs --out and cell files");
    Run run({{o.out, ".cdl"}});
    return run_cells(o, run, false);
}

int run_layout(const Options& o)
{
    if (o.mag.empty() || o.lef.empty() || o.cells.empty())
        throw UsageError("layout needs --mag, --lef and cell files");
    Run run({{o.mag, ".mag"}, {o.lef, ".lef"}});
    return run_cells(o, run, true);
}

int run_template(const Options& o)
{
    if (o.lef.empty() || o.tracks.empty() || o.make_tracks.empty() || o.tapcell.empty() || o.pdn.empty())
        throw UsageError("template needs --lef, --tracks, --make-tracks, --tapcell and --pdn");
    const std::vector<fs::path> paths = {o.lef, o.tracks, o.make_tracks, o.tapcell, o.pdn};
    try {
        const Template t = load_template(o.template_path);
        std::ostringstream lef;
        std::ostringstream tracks;
        std::ostringstream script;
        std::ostringstream taps;
        std::ostringstream grid;
        write_site_lef(lef, t, o.template_path);
        write_tracks(tracks, t, o.template_path);
        write_make_tracks(script, t, o.template_path);
        write_tapcell(taps, t, o.template_path);
        write_pdn(grid, t, o.template_path);
        for (const fs::path& p : paths)
            if (p.has_parent_path())
                fs::create_directories(p.parent_path());
        save_together({{o.lef, lef.str()},
                       {o.tracks, tracks.str()},
                       {o.make_tracks, script.str()},
                       {o.tapcell, taps.str()},
                       {o.pdn, grid.str()}});
    } catch (const std::exception& error) {
        std::string left;
        for (const fs::path& p : paths) {
            std::error_code ignored;
            if (fs::is_regular_file(p) && recorded_source(p) != "" && !fs::remove(p, ignored))
                left += "; " + p.string() + " could not be removed";
        }
        std::cout << "template: failed: " << error.what() << left << "\n";
        return 1;
    }
    std::cout << "template: site, tracks, track script, tap script and power grid written\n";
    return 0;
}

// The report and its plot are written together or not at all, and a failed
// run leaves the committed pair as it was.
int run_sweep(const Options& o)
{
    if (o.out.empty() || o.cells.size() != 1)
        throw UsageError("sweep needs --out and one ngspice output file");
    const std::string& source = o.cells.front();
    try {
        const std::vector<SweepNetwork> networks = read_sweep(source);
        std::vector<SweepRatios> ratios;
        for (const SweepNetwork& network : networks)
            ratios.push_back(sweep_ratios(network, source));

        const fs::path folder = o.out;
        std::error_code ignored;
        fs::create_directories(folder, ignored);
        if (!fs::is_directory(folder))
            throw std::runtime_error(folder.string() + " is not a folder that the report can be written to");
        save_together({{folder / "results.rst", sweep_results_rst(networks, ratios)},
                       {folder / "plot.svg", sweep_plot_svg(networks, ratios)}});

        std::cout << "sweep:";
        for (size_t k = 0; k < networks.size(); ++k) {
            char text[160];
            std::snprintf(text, sizeof text,
                          "%s %s: rise = fall at %.2f, tpLH = tpHL at %.2f, power stops falling at %.2f",
                          k ? ";" : "", networks[k].name.c_str(), ratios[k].transitions, ratios[k].delays,
                          ratios[k].power);
            std::cout << text;
        }
        std::cout << "\n";
    } catch (const std::exception& error) {
        std::cout << "sweep: failed: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

// The Liberty path that the first line of a model records, where agave
// verilog wrote the model for this cell, or nothing.
std::optional<std::string> model_source(const fs::path& model, const std::string& name)
{
    std::ifstream file(model);
    std::string line;
    std::getline(file, line);
    const std::string head = "// " + name + " written by agave verilog from ";
    if (line.rfind(head, 0) != 0)
        return std::nullopt;
    return line.substr(head.size());
}

// Removes the older model of a cell that failed, where agave verilog wrote
// it. Returns what could not be removed.
std::string remove_model(const fs::path& folder, const std::string& name)
{
    if (!is_port_name(name))
        return "";
    const fs::path model = folder / (name + ".v");
    std::error_code error;
    if (!fs::is_regular_file(model, error) || !model_source(model, name))
        return "";
    return fs::remove(model, error) ? "" : "; " + model.string() + " could not be removed";
}

// Removes the older models that agave verilog wrote from this Liberty file,
// whose cells all fail when the file is refused.
std::string remove_models_of(const fs::path& folder, const std::string& lib)
{
    std::string left;
    std::error_code error;
    for (const auto& entry : fs::directory_iterator(folder, error)) {
        const fs::path& p = entry.path();
        const std::string name = p.stem().string();
        if (p.extension() != ".v" || !is_port_name(name) || !entry.is_regular_file(error))
            continue;
        const std::optional<std::string> source = model_source(p, name);
        if (source && same_file(*source, lib))
            left += remove_model(folder, name);
    }
    return left;
}

// The Liberty cell that a source names, with the source's signal pins in its
// order, outputs first as in the kit's models. The source and the cell have
// the same pins in the same directions.
std::pair<const LibertyCell*, std::vector<std::string>> source_pins(const std::string& path, const Library& library)
{
    const toml::table doc = parse_toml_file(path);
    const Reader in(doc, path);
    const std::string name = in.port_name("name");
    const auto cell = std::find_if(library.cells.begin(), library.cells.end(),
                                   [&](const LibertyCell& c) { return c.name == name; });
    if (cell == library.cells.end()) {
        for (const RefusedCell& refused : library.refused)
            if (refused.name == name)
                throw std::runtime_error(refused.message);
        in.fail("name", name + " is not a cell of " + library.path);
    }
    const std::string where = " of cell " + name + " at " + library.path + ":" + std::to_string(cell->line);

    std::vector<std::string> outputs;
    std::vector<std::string> inputs;
    std::set<std::string> seen;
    int index = 0;
    if (const toml::array* pins = doc["pin"].as_array())
        for (const toml::node& node : *pins) {
            const std::string context = "pin " + std::to_string(++index);
            if (!node.is_table())
                throw std::runtime_error(path + ":" + std::to_string(node.source().begin.line) + ": " + context +
                                         " is not a table");
            const Reader pin(*node.as_table(), path, context);
            const std::string pin_name = pin.text("name");
            const std::string direction = pin.text("direction");
            const auto match = std::find_if(cell->pins.begin(), cell->pins.end(),
                                            [&](const LibertyPin& p) { return p.name == pin_name; });
            if (match == cell->pins.end())
                pin.fail("name", "\"" + pin_name + "\" is no pin" + where);
            if (!seen.insert(pin_name).second)
                pin.fail("name", pin_name + " is given twice");
            if (direction != match->direction)
                pin.fail("direction", "\"" + direction + "\" differs from the " + match->direction + " of pin " +
                                          pin_name + where);
            (direction == "output" ? outputs : inputs).push_back(pin_name);
        }
    for (const LibertyPin& pin : cell->pins)
        if (!seen.count(pin.name))
            throw std::runtime_error(path + ": pin " + pin.name + where + " is not among the source's pins");
    outputs.insert(outputs.end(), inputs.begin(), inputs.end());
    return {&*cell, outputs};
}

// A cell whose model is ready to be written, or that failed with the reason
// in message.
struct Outcome {
    std::string label;
    std::string name;
    std::string message;
    std::string model;
};

// the status line of a written model
std::string written_status(const LibertyCell& cell)
{
    size_t arcs = 0;
    size_t checks = 0;
    for (const LibertyPin& pin : cell.pins) {
        arcs += pin.arcs.size();
        for (const TimingCheck& check : pin.checks)
            checks += check.type == "min_pulse_width" ? 2 : 1;
    }
    std::string status = "verilog written, " + std::to_string(arcs) + " arcs";
    if (checks)
        status += ", " + std::to_string(checks) + " timing checks";
    return status;
}

// Writes every cell of the Liberty file, or the cells of the named sources
// with their ports in the sources' order. Every cell is checked and modelled
// before the first file is touched. A cell that cannot be modelled is
// reported and its older model removed, and the others are written.
int run_verilog(const Options& o)
{
    if (o.lib.empty() || o.out.empty())
        throw UsageError("verilog needs --lib and --out");
    const fs::path folder = o.out;

    Library library;
    try {
        library = load_library(read_liberty(o.lib), o.lib);
    } catch (const std::exception& error) {
        std::string left = remove_models_of(folder, o.lib);
        for (const std::string& path : o.cells)
            left += remove_model(folder, source_name(path));
        std::cout << "verilog: failed: " << error.what() << left << "\n";
        return 1;
    }

    // the cells to model, with their port orders
    std::vector<Outcome> outcomes;
    std::vector<std::pair<const LibertyCell*, std::vector<std::string>>> chosen;
    if (o.cells.empty()) {
        for (const RefusedCell& refused : library.refused)
            outcomes.push_back({is_port_name(refused.name) ? refused.name : "verilog", refused.name, refused.message});
        for (const LibertyCell& cell : library.cells)
            chosen.push_back({&cell, {}});
    }
    std::map<std::string, std::string> first_source;
    for (const std::string& path : o.cells) {
        try {
            const auto [cell, order] = source_pins(path, library);
            const auto [first, added] = first_source.emplace(cell->name, path);
            if (!added)
                throw std::runtime_error(path + ": cell " + cell->name + " is written from " + first->second +
                                         " in this run already");
            chosen.push_back({cell, order});
        } catch (const std::exception& error) {
            outcomes.push_back({path, source_name(path), error.what()});
        }
    }

    std::set<std::string> ready;
    for (const auto& [cell, order] : chosen) {
        try {
            outcomes.push_back({cell->name, cell->name, written_status(*cell), verilog_model(*cell, library, order)});
            ready.insert(cell->name);
        } catch (const std::exception& error) {
            outcomes.push_back({cell->name, cell->name, error.what()});
        }
    }

    if (!ready.empty()) {
        std::error_code ignored;
        fs::create_directories(folder, ignored);
        if (!fs::is_directory(folder)) {
            std::cout << "verilog: failed: " << o.out << " is not a folder that models can be written to\n";
            return 1;
        }
    }
    int failed = 0;
    for (Outcome& outcome : outcomes) {
        const fs::path model = folder / (outcome.name + ".v");
        if (!outcome.model.empty()) {
            std::error_code ignored;
            if (fs::exists(model, ignored) && !fs::is_regular_file(model, ignored)) {
                outcome.message = model.string() + ": exists and is not a file";
            } else {
                try {
                    save_together({{model, outcome.model}});
                    std::cout << outcome.name << ": " << outcome.message << "\n";
                    continue;
                } catch (const std::exception& error) {
                    outcome.message = model.string() + ": cannot be written, " + error.what();
                }
            }
            ready.erase(outcome.name);
        }

        // a cell failed here may still be written from its first source
        const std::string left = ready.count(outcome.name) ? "" : remove_model(folder, outcome.name);
        std::cout << outcome.label << ": failed: " << outcome.message << left << "\n";
        ++failed;
    }
    return failed ? 1 : 0;
}

// Cells that fail are named and left out, and the others are written, so
// that one broken cell does not hold back the rest of the library. Every
// input and the output's place are checked before the run folder is
// cleared, and a run in which no logic cell comes through writes nothing.
int run_char(const Options& o)
{
    if (o.corner.empty() || o.out.empty() || o.cells.empty())
        throw UsageError("char needs --corner, --out and cell sources");
    const auto start = std::chrono::steady_clock::now();
    auto refuse = [](const std::string& reason) {
        std::cout << "char: failed: " << reason << "\n";
        return 1;
    };

    // The Liberty file is written beside its place as .partial and renamed
    // into place, so that a failure leaves the older file as it was.
    auto write_whole = [](const fs::path& path, const std::string& text) -> std::string {
        std::error_code error;
        if (path.has_parent_path()) {
            fs::create_directories(path.parent_path(), error);
            if (error)
                return path.parent_path().string() + ": the folder of " + path.string() + " cannot be made, " +
                       error.message();
        }
        const fs::path partial = path.string() + ".partial";
        std::ofstream file(partial, std::ios::binary);
        file << text;
        file.close();
        if (!file) {
            fs::remove(partial, error);
            return partial.string() + ": cannot be written";
        }
        fs::rename(partial, path, error);
        if (error) {
            std::error_code ignored;
            fs::remove(partial, ignored);
            return path.string() + ": cannot be replaced, " + error.message();
        }
        return "";
    };

    // corner, grid and kit
    Template t;
    Corner corner;
    Grid grid;
    std::string models;
    try {
        t = load_template(o.template_path);
        corner = load_corner(o.limits, o.corner);
        grid = load_grid(o.grid);
        models = kit_models(corner);
    } catch (const std::exception& failure) {
        return refuse(failure.what());
    }
    std::error_code error;
    if (!fs::is_directory(o.netlists, error))
        return refuse(o.netlists + ": the netlist folder of --netlists " +
                      (fs::exists(o.netlists, error) ? "is not a folder" : "is missing"));

    // the Liberty file's name and place
    const fs::path out = o.out;
    const std::string name = out.stem().string();
    if (const std::string problem = port_name_fault(name); !problem.empty())
        return refuse(o.out + ": library name " + problem);
    for (const fs::path& p : {out, fs::path(o.out + ".partial")})
        if (fs::exists(p, error) && !fs::is_regular_file(p, error))
            return refuse(p.string() + (fs::is_directory(p, error) ? ": is a folder" : ": exists and is not a file") +
                          ", so the Liberty file cannot be written there");
    if (out.has_parent_path() && fs::exists(out.parent_path(), error) && !fs::is_directory(out.parent_path(), error))
        return refuse(out.parent_path().string() + ": is not a folder, so " + o.out + " cannot be written in it");

    // the cell sources, each once
    int failed = 0;
    auto report_failure = [&](const std::string& label, const std::string& reason) {
        std::cout << label << ": failed: " << reason << "\n";
        ++failed;
    };
    std::vector<std::string> repeated;
    const std::vector<std::string> sources = distinct(o.cells, repeated);
    for (const std::string& path : repeated)
        report_failure(path, "given more than once; characterised from its first place only");
    std::map<std::string, std::string> first_source;
    std::vector<Cell> cells;
    for (const std::string& path : sources) {
        try {
            Cell cell = load_cell(path, t);
            const auto [it, added] = first_source.emplace(cell.name, path);
            if (added)
                cells.push_back(std::move(cell));
            else
                report_failure(path, "cell " + cell.name + " is characterised twice in this run, first from " +
                                         it->second);
        } catch (const std::exception& failure) {
            const std::string cell = source_name(path);
            report_failure(cell.empty() ? path : cell, failure.what());
        }
    }

    // the run
    CharacterisedLibrary library;
    int runs = 0;
    if (!cells.empty()) {
        const fs::path run_folder = fs::path("build") / "char" / corner.name;
        fs::remove_all(run_folder, error);
        if (!error)
            fs::create_directories(run_folder, error);
        if (error)
            return refuse(run_folder.string() + ": the run folder cannot be cleared, " + error.message());
        std::vector<CellFailure> failures;
        try {
            library = characterise(cells, t, corner, grid, models, o.netlists, run_folder.string(), failures, runs);
        } catch (const std::exception& failure) {
            return refuse(failure.what());
        }
        for (const CellFailure& f : failures)
            report_failure(f.cell, f.reason);
    }
    library.name = name;

    // the Liberty file, when it holds a logic cell
    const bool logic = std::any_of(library.cells.begin(), library.cells.end(),
                                   [](const CellModel& m) { return m.cell->kind == CellKind::logic; });
    if (!logic)
        return refuse(o.out + ": not written, because no logic cell was characterised");
    std::string problem;
    try {
        problem = write_whole(out, write_liberty(library));
    } catch (const std::exception& failure) {
        problem = o.out + ": " + failure.what();
    }
    if (!problem.empty())
        return refuse(problem);

    const double seconds =
        std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << corner.name << ": " << runs << " transient runs, " << static_cast<long>(seconds + 0.5)
              << " s, wrote " << o.out << "\n";
    return failed ? 1 : 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2 || std::strcmp(argv[1], "--help") == 0) {
        std::cerr << kUsage;
        return argc < 2 ? 2 : 0;
    }
    try {
        const std::string command = argv[1];
        const Options options = parse(argc, argv);
        if (command == "cdl")
            return run_cdl(options);
        if (command == "layout")
            return run_layout(options);
        if (command == "template")
            return run_template(options);
        if (command == "sweep")
            return run_sweep(options);
        if (command == "verilog")
            return run_verilog(options);
        if (command == "char")
            return run_char(options);
        std::cerr << "agave: unknown command " << command << "\n" << kUsage;
        return 2;
    } catch (const UsageError& error) {
        std::cerr << "agave: " << error.what() << "\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "agave: " << error.what() << "\n";
        return 2;
    }
}
