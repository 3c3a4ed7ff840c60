#pragma once

#include <filesystem>
#include <fstream>
#include <iterator>
#include <stdexcept>
#include <string>

#include <unistd.h>

#include "agave/layout.hpp"
#include "agave/supplies.hpp"
#include "agave/template.hpp"

namespace agave::testing {

inline std::string root() { return AGAVE_ROOT; }

inline const Template& row_template()
{
    static const Template t = load_template(root() + "/spec/template.toml");
    return t;
}

// an empty cell of the template's height with met1 and li1 rails
inline Layout bare(Coord width)
{
    const Template& t = row_template();
    Layout layout;
    layout.cell = "case";
    layout.width = width;
    layout.height = t.row_height;
    for (const Rail& rail : rails(t)) {
        layout.shapes.push_back({Layer::met1, rail_met1(t, rail, width), rail.net});
        layout.shapes.push_back({Layer::li1, rail_li1(t, rail, width), rail.net});
        layout.shapes.push_back({Layer::mcon, rail_mcons(t, rail, width).front(), rail.net});
    }
    return layout;
}

inline std::string read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot be read");
    return {std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
}

// A file in the temporary folder named for this process, because ctest -j
// runs the test cases as processes side by side.
inline std::filesystem::path scratch(const std::string& name)
{
    return std::filesystem::temp_directory_path() / (std::to_string(getpid()) + "_" + name);
}

inline Coord um(double value) { return to_dbu(value, "test"); }

}  // namespace agave::testing
