#pragma once

#include <filesystem>
#include <fstream>
#include <iterator>
#include <stdexcept>
#include <string>
#include <system_error>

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

// A folder of this process in the temporary folder, made empty on first use
// and removed at exit. ctest -j runs the test cases as processes side by
// side, so no two of them may share a file name.
class ScratchFolder {
public:
    ScratchFolder() : path_(std::filesystem::temp_directory_path() / ("agave_tests_" + std::to_string(getpid())))
    {
        std::filesystem::remove_all(path_);
        std::filesystem::create_directories(path_);
    }
    ~ScratchFolder()
    {
        std::error_code ignored;
        std::filesystem::remove_all(path_, ignored);
    }
    ScratchFolder(const ScratchFolder&) = delete;
    ScratchFolder& operator=(const ScratchFolder&) = delete;

    const std::filesystem::path& path() const { return path_; }

private:
    std::filesystem::path path_;
};

inline const std::filesystem::path& scratch_folder()
{
    static const ScratchFolder folder;
    return folder.path();
}

inline std::filesystem::path scratch(const std::string& name) { return scratch_folder() / name; }

inline Coord um(double value) { return to_dbu(value, "test"); }

}  // namespace agave::testing
