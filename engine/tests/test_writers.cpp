#include <catch2/catch_test_macros.hpp>

#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "agave/build.hpp"
#include "agave/writers.hpp"
#include "support.hpp"

using namespace agave;
using namespace agave::testing;

namespace {

// The expected files are the engine's own output for the case, kept so that
// any change of the writers shows up as a diff.
BuiltCell build_case(const std::string& name)
{
    std::filesystem::current_path(root());
    return build_cell("tests/cases/" + name + ".toml", row_template());
}

}  // namespace

TEST_CASE("the .mag of a small case matches its expected file")
{
    const BuiltCell built = build_case("probe_buf");
    CHECK(built.mag == read(root() + "/tests/cases/expected/case__probe_buf.mag"));
}

TEST_CASE("the LEF of a small case matches its expected file")
{
    const BuiltCell built = build_case("probe_buf");
    CHECK(built.lef == read(root() + "/tests/cases/expected/case__probe_buf.lef"));
}

TEST_CASE("the CDL of a series stack and of a folded inverter match their expected files")
{
    std::filesystem::current_path(root());
    for (const char* name : {"probe_stack", "inv_fingers"}) {
        const Cell cell = load_cell(std::string("tests/cases/") + name + ".toml", row_template());
        CHECK(cdl_text(cell) == read(root() + "/tests/cases/expected/" + cell.name + ".cdl"));
    }
}

TEST_CASE("the .mag carries the template's mask hints and a fixed timestamp")
{
    const std::string mag = build_case("probe_buf").mag;
    const Template& t = row_template();
    CHECK(mag.find("timestamp " + std::to_string(kMagicTimestamp) + "\n") != std::string::npos);
    CHECK(mag.find("magscale 1 2\n") != std::string::npos);
    const std::string hvntm = "string MASKHINTS_HVNTM 0 " + std::to_string(t.hvntm_bottom) + " ";
    CHECK(mag.find(hvntm) != std::string::npos);
    for (const char* layer : {"HVI", "NSDM", "PSDM"})
        CHECK(mag.find(std::string("string MASKHINTS_") + layer + " ") != std::string::npos);
    CHECK(mag.find("flabel nwell") != std::string::npos);
    CHECK(mag.find("flabel pwell") != std::string::npos);
}

TEST_CASE("the CDL writer follows the schematic table, with fingers as m")
{
    std::filesystem::current_path(root());
    const Cell cell = load_cell("tests/cases/inv_fingers.toml", row_template());
    const std::string cdl = cdl_text(cell);

    std::string ports;
    for (const std::string& p : cell.ports())
        ports += " " + p;
    CHECK(cdl.find(".SUBCKT case__inv_fingers" + ports + "\n") != std::string::npos);

    const std::regex line(R"(^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) m=(\d+) w=(\S+) l=(\S+)$)");
    int devices = 0;
    std::istringstream lines(cdl);
    for (std::string text; std::getline(lines, text);) {
        std::smatch m;
        if (!std::regex_match(text, m, line))
            continue;
        const Device& d = cell.device(m[1]);
        CHECK(m[2] == d.drain);
        CHECK(m[3] == d.gate);
        CHECK(m[4] == d.source);
        CHECK(m[5] == d.body);
        CHECK(m[6] == d.model);
        CHECK(std::stoi(m[7]) == d.nf);
        CHECK(to_dbu(std::stod(m[8]), "w") * d.nf == d.w);
        CHECK(to_dbu(std::stod(m[9]), "l") == d.l);
        ++devices;
    }
    CHECK(devices == 2);
}

TEST_CASE("a probe net is labelled on li1 in the top cell and is no port")
{
    const std::string mag = build_case("probe_buf").mag;
    const std::regex probe(R"(flabel locali s -?\d+ -?\d+ -?\d+ -?\d+ 0 FreeSans 200 0 0 0 mid\n)");
    std::smatch m;
    REQUIRE(std::regex_search(mag, m, probe));
    const std::string after = m.suffix().str();
    CHECK(after.rfind("port ", 0) != 0);
}

TEST_CASE("a probed node between series devices is contacted so that it can carry its label")
{
    const std::string mag = build_case("probe_stack").mag;
    CHECK(mag.find(" 0 FreeSans 200 0 0 0 n1\n") != std::string::npos);
}

TEST_CASE("the track script gives li1 the site pitch across and the met1 pitch along the row")
{
    std::ostringstream out;
    write_make_tracks(out, row_template(), "spec/template.toml");
    CHECK(out.str() ==
          "# track script written by agave from spec/template.toml\n"
          "make_tracks li1 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.185 -y_pitch 0.370\n"
          "make_tracks met1 -x_offset 0.185 -x_pitch 0.370 -y_offset 0.185 -y_pitch 0.370\n"
          "make_tracks met2 -x_offset 0.230 -x_pitch 0.460 -y_offset 0.230 -y_pitch 0.460\n"
          "make_tracks met3 -x_offset 0.340 -x_pitch 0.680 -y_offset 0.340 -y_pitch 0.680\n"
          "make_tracks met4 -x_offset 0.460 -x_pitch 0.920 -y_offset 0.460 -y_pitch 0.920\n"
          "make_tracks met5 -x_offset 1.700 -x_pitch 3.400 -y_offset 1.700 -y_pitch 3.400\n");
}
