#include <chrono>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "agave/cell.hpp"
#include "agave/layout.hpp"
#include "agave/router.hpp"
#include "agave/template.hpp"
#include "agave/writers.hpp"

namespace fs = std::filesystem;
using namespace agave;

namespace {

const char* const kUsage =
    "usage: agave cdl --out DIR CELL.toml ...\n"
    "       agave layout --template FILE --mag DIR --lef DIR CELL.toml ...\n"
    "       agave template --template FILE --lef FILE --tracks FILE\n";

struct Options {
    std::string template_path = "spec/template.toml";
    std::string out;
    std::string mag;
    std::string lef;
    std::string tracks;
    bool timing = false;
    std::vector<std::string> cells;
};

Options parse(int argc, char** argv)
{
    Options o;
    for (int i = 2; i < argc; ++i) {
        const std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                throw std::runtime_error(arg + " needs a value");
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
        else if (arg == "--time")
            o.timing = true;
        else if (!arg.empty() && arg[0] == '-')
            throw std::runtime_error("unknown option " + arg);
        else
            o.cells.push_back(arg);
    }
    return o;
}

void save(const fs::path& path, const std::string& text)
{
    if (path.has_parent_path())
        fs::create_directories(path.parent_path());
    const fs::path partial = path.string() + ".partial";
    {
        std::ofstream file(partial, std::ios::binary);
        file << text;
        if (!file)
            throw std::runtime_error("cannot write " + path.string());
    }
    fs::rename(partial, path);
}

int run_cdl(const Options& o)
{
    if (o.out.empty() || o.cells.empty())
        throw std::runtime_error("cdl needs --out and cell files");
    const Template t = load_template(o.template_path);
    int failed = 0;
    for (const std::string& path : o.cells) {
        try {
            const Cell cell = load_cell(path, t);
            std::ostringstream text;
            write_cdl(text, cell);
            save(fs::path(o.out) / (cell.name + ".cdl"), text.str());
            std::cout << cell.name << ": cdl written\n";
        } catch (const std::exception& error) {
            std::cout << path << ": failed: " << error.what() << "\n";
            ++failed;
        }
    }
    return failed ? 1 : 0;
}

int run_layout(const Options& o)
{
    if (o.mag.empty() || o.lef.empty() || o.cells.empty())
        throw std::runtime_error("layout needs --mag, --lef and cell files");
    const Template t = load_template(o.template_path);
    int failed = 0;
    for (const std::string& path : o.cells) {
        std::string name = fs::path(path).stem().string();
        const auto start = std::chrono::steady_clock::now();
        try {
            const Cell cell = load_cell(path, t);
            name = cell.name;
            Layout layout = place(cell, t);
            const RouteReport report = route(layout, t);
            label_probes(layout, cell);
            std::ostringstream mag;
            std::ostringstream lef;
            write_mag(mag, layout, cell);
            write_lef(lef, layout, cell, t);
            save(fs::path(o.mag) / (cell.name + ".mag"), mag.str());
            save(fs::path(o.lef) / (cell.name + ".lef"), lef.str());
            std::cout << cell.name << ": ok, " << format_um(layout.width) << " x " << format_um(layout.height)
                      << " um, " << report.nets << " nets, " << report.rip_ups << " rip-ups, " << report.met1_tracks
                      << " met1 tracks";
            if (o.timing) {
                const std::chrono::duration<double, std::milli> spent = std::chrono::steady_clock::now() - start;
                std::printf(", %.1f ms", spent.count());
                std::fflush(stdout);
            }
            std::cout << "\n";
        } catch (const std::exception& error) {
            // a failed cell leaves no views behind, not even old ones
            fs::remove(fs::path(o.mag) / (name + ".mag"));
            fs::remove(fs::path(o.lef) / (name + ".lef"));
            std::cout << name << ": failed: " << error.what() << "\n";
            ++failed;
        }
    }
    return failed ? 1 : 0;
}

int run_template(const Options& o)
{
    if (o.lef.empty() || o.tracks.empty())
        throw std::runtime_error("template needs --lef and --tracks");
    const Template t = load_template(o.template_path);
    std::ostringstream lef;
    std::ostringstream tracks;
    write_site_lef(lef, t, o.template_path);
    write_tracks(tracks, t, o.template_path);
    save(o.lef, lef.str());
    save(o.tracks, tracks.str());
    return 0;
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
        std::cerr << "agave: unknown command " << command << "\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "agave: " << error.what() << "\n";
        return 2;
    }
}
