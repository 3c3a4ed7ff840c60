#include "agave/char.hpp"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <ngspice/sharedspice.h>

#include "run.hpp"

namespace agave {

namespace detail {

std::string format(double value)
{
    std::ostringstream s;
    s.precision(6);
    s << value;
    return s.str();
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), ::tolower);
    return text;
}

std::string seconds(double ns)
{
    return format(ns * 1e-9);
}

namespace {

Session* active = nullptr;

int on_print(char* text, int, void*)
{
    const std::string line = text ? text : "";
    if (active && line.rfind("stderr", 0) == 0) {
        const std::string message = line.substr(std::min<std::size_t>(line.size(), 7));
        const bool serious = message.find("rror") != std::string::npos || message.find("failed") != std::string::npos ||
                             message.find("too small") != std::string::npos ||
                             message.find("aborted") != std::string::npos;
        if (serious)
            active->errors.push_back(message);
    }
    return 0;
}

int on_status(char*, int, void*)
{
    return 0;
}

int on_exit(int, NG_BOOL, NG_BOOL, int, void*)
{
    if (active)
        active->exited = true;
    return 0;
}

int on_running(NG_BOOL, int, void*)
{
    return 0;
}

}  // namespace

Spice::Spice()
{
    active = &session_;
    ngSpice_Init(on_print, on_status, on_exit, nullptr, nullptr, on_running, nullptr);
    command("set num_threads=1");
    session_.errors.clear();
}

Spice::~Spice()
{
    unload();
    active = nullptr;
}

void Spice::command(const std::string& text)
{
    std::vector<char> line(text.begin(), text.end());
    line.push_back('\0');
    if (ngSpice_Command(line.data()) != 0)
        session_.errors.push_back("ngspice refused: " + text);
}

void Spice::load(const fs::path& deck, const std::string& where)
{
    unload();
    session_.errors.clear();
    command("source '" + deck.string() + "'");
    loaded_ = true;
    if (!session_.errors.empty())
        throw CharError(where + ": ngspice could not load " + deck.string() + ": " + session_.errors.front());
}

void Spice::unload()
{
    if (!loaded_)
        return;
    command("destroy all");
    command("remcirc");
    loaded_ = false;
}

Trace Spice::run(const std::vector<std::string>& changes, const std::string& analysis,
                 const std::vector<std::string>& vectors, const std::string& where)
{
    session_.errors.clear();
    for (const std::string& change : changes)
        command(change);
    if (!session_.errors.empty())
        throw CharError(where + ": ngspice refused a change of the circuit: " + session_.errors.front());
    command(analysis);
    if (!session_.errors.empty() || session_.exited) {
        const std::string reason = session_.errors.empty() ? "ngspice quit" : session_.errors.front();
        command("destroy all");
        if (reason.find("Timestep too small") != std::string::npos)
            throw TimestepError(where + ": the simulation failed: " + reason);
        throw CharError(where + ": the simulation failed: " + reason);
    }
    Trace trace;
    std::vector<std::string> names = vectors;
    if (analysis.rfind("tran", 0) == 0)
        names.push_back("time");
    for (const std::string& name : names) {
        std::vector<char> text(name.begin(), name.end());
        text.push_back('\0');
        pvector_info info = ngGet_Vec_Info(text.data());
        if (!info || !info->v_realdata)
            continue;
        trace.add(name, std::vector<double>(info->v_realdata, info->v_realdata + info->v_length));
    }
    command("destroy all");
    return trace;
}

std::vector<std::string> subckt_ports(const fs::path& netlist, const std::string& cell)
{
    std::ifstream file(netlist);
    if (!file)
        throw CharError("the netlist cannot be read");
    std::string line;
    std::vector<std::string> ports;
    bool inside = false;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (inside && first != "+")
            break;
        std::string lower = first;
        std::transform(lower.begin(), lower.end(), lower.begin(), ::tolower);
        if (!inside && lower == ".subckt") {
            std::string name;
            words >> name;
            if (name != cell)
                continue;
            inside = true;
        }
        if (inside)
            for (std::string word; words >> word;)
                ports.push_back(word);
    }
    if (!inside)
        throw CharError("the netlist has no subcircuit " + cell);
    return ports;
}

std::string deck_path(const std::string& path)
{
    if (path.find_first_of("\"\n") != std::string::npos)
        throw CharError(path + ": a path that the deck names cannot hold a double quote or a line break");
    return "\"" + path + "\"";
}

}  // namespace detail

using detail::deck_path;
namespace fs = std::filesystem;

std::string kit_models(const Corner& corner)
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw CharError("PDK_ROOT is not set, so the kit's models cannot be found");
    const std::string library = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    if (!fs::is_regular_file(library))
        throw CharError(library + ": the kit's models are missing under PDK_ROOT " + root);
    try {
        model_section(library, corner.process);
    } catch (const CharError& error) {
        throw CharError(corner.source + ": corner " + corner.name + ": process " + error.what());
    }
    return library;
}

std::string model_section(const std::string& library, const std::string& process)
{
    std::ifstream file(library);
    if (!file)
        throw CharError("the kit's models " + library + " cannot be read");
    const fs::path folder = fs::path(library).parent_path();
    std::string text;
    bool inside = false;
    for (std::string line; std::getline(file, line);) {
        std::istringstream words(line);
        std::string first;
        std::string name;
        words >> first >> name;
        const std::string keyword = [&] {
            std::string k = first;
            std::transform(k.begin(), k.end(), k.begin(), ::tolower);
            return k;
        }();
        if (!inside) {
            inside = keyword == ".lib" && name == process;
            continue;
        }
        if (keyword == ".endl")
            return text;
        if (keyword == ".include" || keyword == ".inc") {
            std::string path = name;
            if (path.size() > 1 && (path.front() == '"' || path.front() == '\''))
                path = path.substr(1, path.size() - 2);
            if (fs::path(path).is_relative())
                path = (folder / path).string();
            text += ".include " + deck_path(path) + "\n";
        } else {
            text += line + "\n";
        }
    }
    throw CharError(library + " has no " + (inside ? "end of the section " : "section ") + process);
}

}  // namespace agave
