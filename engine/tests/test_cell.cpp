#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>

#include "agave/cell.hpp"
#include "agave/toml_read.hpp"
#include "support.hpp"

using namespace agave;
using namespace agave::testing;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string load_text(const std::string& text)
{
    const auto path = scratch("agave_case.toml");
    std::ofstream(path) << text;
    try {
        load_cell(path.string(), row_template());
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

// a two-input stack with an inner net, the base of every edit below
std::string stack() { return read(root() + "/tests/cases/probe_stack.toml"); }

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

struct Edit {
    const char* from;
    const char* to;
    const char* message;
};

void check_refused(const std::vector<Edit>& edits)
{
    for (const Edit& e : edits) {
        INFO(std::string(e.from) + " -> " + e.to);
        CHECK_THAT(load_text(replaced(stack(), e.from, e.to)), ContainsSubstring(e.message));
    }
}

void check_accepted(const std::vector<std::pair<const char*, const char*>>& edits)
{
    for (const auto& [from, to] : edits) {
        INFO(std::string(from) + " -> " + to);
        CHECK(load_text(replaced(stack(), from, to)) == "");
    }
}

}  // namespace

TEST_CASE("the base case loads with its ports in kit order")
{
    const Cell cell = load_cell(root() + "/tests/cases/probe_stack.toml", row_template());
    CHECK(cell.name == "case__probe_stack");
    CHECK(cell.ports() == std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
    CHECK(cell.devices.size() == 4);
}

TEST_CASE("a port name is an identifier that no Verilog standard reserves")
{
    CHECK(is_port_name("wires"));
    CHECK(is_port_name("A_N"));
    CHECK_FALSE(is_port_name("wire"));
    CHECK_FALSE(is_port_name("logic"));
    CHECK_FALSE(is_port_name("inv 1"));
    CHECK_FALSE(is_port_name(""));
}

TEST_CASE("an error names the file, the line, the context and the key")
{
    CHECK_THAT(load_text(replaced(stack(), "l = 0.50\nnf = 1\n\n[[device]]\nname = \"MNB\"",
                                  "nf = 1\n\n[[device]]\nname = \"MNB\"")),
               ContainsSubstring("agave_case.toml: device MNA: l is missing"));
    CHECK_THAT(load_text(replaced(stack(), "w = 0.60", "w = \"0.60\"")),
               ContainsSubstring("agave_case.toml:33: device MNA: w is not a number"));
}

TEST_CASE("a garbled number names its line and key")
{
    CHECK_THAT(load_text(replaced(stack(), "w = 0.60", "w = 0.6.0")), ContainsSubstring("agave_case.toml:33: w = 0.6.0"));
    CHECK_THAT(load_text(replaced(stack(), "w = 0.60", "w = 0.602")),
               ContainsSubstring(":33: device MNA: w = 0.602000 um is off the 5 nm grid"));
    CHECK_THAT(load_text(replaced(stack(), "sites = 5", "sites = 5x")), ContainsSubstring(":4: sites = 5x"));
}

TEST_CASE("a value that is not finite or wraps an integer is refused before use")
{
    check_refused({
        {"w = 0.60", "w = nan", "device MNA: w is not a finite number"},
        {"l = 0.50", "l = inf", "device MNA: l is not a finite number"},
        {"w = 0.60", "w = 1e9", "device MNA: w = 1000000000.000000 um is outside"},
        {"sites = 5", "sites = 4294967299", "sites = 4294967299 is outside 1 to 56"},
        {"sites = 5", "sites = 1e8", "sites is not a whole number"},
        {"track = 3", "track = 4294967297", "pin 2: track = 4294967297 is outside 0 to 4"},
        {"nf = 1", "nf = 4294967297", "device MNA: nf = 4294967297 is outside 1 to 16"},
        {"top = 1.90", "top = nan", "pin 1: top is not a finite number"},
    });
}

TEST_CASE("counts pass at their limits and fail one past them")
{
    check_accepted({{"sites = 5", "sites = 56"}, {"track = 3", "track = 4"}, {"track = 1", "track = 0"}});
    check_refused({
        {"sites = 5", "sites = 57", ":4: sites = 57 is outside 1 to 56, the most that fit between taps 27.840 um apart"},
        {"track = 3", "track = 5", "pin 2: track = 5 is outside 0 to 4"},
        {"track = 1", "track = -1", "pin 1: track = -1 is outside 0 to 4"},
        {"nf = 1", "nf = 0", "nf = 0 is outside 1 to 16"},
        {"nf = 1", "nf = 17", "nf = 17 is outside 1 to 16"},
    });

    // sixteen fingers pass the count and fail only on the columns they lack
    const std::string sixteen = load_text(replaced(stack(), "w = 0.60\nl = 0.50\nnf = 1", "w = 6.72\nl = 0.50\nnf = 16"));
    CHECK_THAT(sixteen, ContainsSubstring("holds 1 fingers of device MNA, which has nf = 16"));

    const std::string fill = "name = \"case__fill\"\nkind = \"fill\"\nsites = ";
    CHECK(load_text(fill + "1\n") == "");
    CHECK_THAT(load_text(fill + "0\n"), ContainsSubstring("sites = 0 is outside 1 to 56"));
    const std::string tap = "name = \"case__tap\"\nkind = \"tap\"\nsites = ";
    CHECK(load_text(tap + std::to_string(row_template().tap_sites) + "\n") == "");
    CHECK_THAT(load_text(tap + std::to_string(row_template().tap_sites + 1) + "\n"),
               ContainsSubstring("sites must be 2 for a tap"));
}

TEST_CASE("a row cell fits between two taps of a row")
{
    const Template& t = row_template();
    CHECK(t.most_row_sites() == 56);
    CHECK((t.most_row_sites() + t.tap_sites) * t.site_width == t.tap_row_pitch);

    // the limit follows the template's pitch
    Template wider = t;
    wider.tap_row_pitch += t.site_width;
    wider.tap_distance = wider.tap_row_pitch / 2;
    REQUIRE_NOTHROW(check_template(wider));
    const auto path = scratch("agave_case.toml");
    std::ofstream(path) << replaced(stack(), "sites = 5", "sites = 57");
    CHECK_NOTHROW(load_cell(path.string(), wider));
    CHECK_THROWS_WITH(load_cell(path.string(), t), ContainsSubstring("sites = 57 is outside 1 to 56"));
}

TEST_CASE("a met1 budget passes from zero to the free tracks and fails one past them")
{
    const int free = free_met1_tracks(row_template());
    const std::string most = "sites = 5\nmet1_tracks = " + std::to_string(free);
    const std::string over = "sites = 5\nmet1_tracks = " + std::to_string(free + 1);
    check_accepted({{"sites = 5", "sites = 5\nmet1_tracks = 0"}, {"sites = 5", most.c_str()}});
    const std::string range = "met1_tracks = " + std::to_string(free + 1) + " is outside 0 to " + std::to_string(free);
    check_refused({
        {"sites = 5", over.c_str(), range.c_str()},
        {"sites = 5", "sites = 5\nmet1_tracks = -1", "met1_tracks = -1 is outside 0 to"},
        {"sites = 5", "sites = 5\nmet1_tracks = 1.5", "met1_tracks is not a whole number"},
        {"sites = 5", "sites = 5\nmet1_tracks = 4294967298", "met1_tracks = 4294967298 is outside 0 to"},
    });
    CHECK_THAT(load_text(replaced(stack(), "sites = 5", over)), ContainsSubstring("agave_case.toml:5: met1_tracks"));

    const auto path = scratch("agave_case.toml");
    std::ofstream(path) << replaced(stack(), "sites = 5", "sites = 5\nmet1_tracks = 3");
    CHECK(load_cell(path.string(), row_template()).met1_tracks == 3);
    std::ofstream(path) << stack();
    CHECK(load_cell(path.string(), row_template()).met1_tracks == -1);
}

TEST_CASE("clocks name pins or inner nets once")
{
    check_accepted({{"probes = [\"n1\"]", "probes = [\"n1\"]\nclocks = [\"A\", \"n1\"]"}});
    check_refused({
        {"probes = [\"n1\"]", "probes = [\"n1\"]\nclocks = [\"C\"]", "clocks names C, which is not a pin or an inner net"},
        {"probes = [\"n1\"]", "probes = [\"n1\"]\nclocks = [\"VGND\"]",
         "clocks names VGND, which is not a pin or an inner net"},
        {"probes = [\"n1\"]", "probes = [\"n1\"]\nclocks = [\"A\", \"A\"]", "clocks names A twice"},
        {"probes = [\"n1\"]", "probes = [\"n1\"]\nclocks = \"A\"", "clocks must be a list of names"},
    });
    const auto path = scratch("agave_case.toml");
    std::ofstream(path) << replaced(stack(), "probes = [\"n1\"]", "probes = [\"n1\"]\nclocks = [\"B\"]");
    CHECK(load_cell(path.string(), row_template()).clocks == std::vector<std::string>{"B"});
    CHECK_THAT(load_text("name = \"case__fill\"\nkind = \"fill\"\nsites = 1\nclocks = []\n"),
               ContainsSubstring("clocks is given for a tap or fill cell"));
}

TEST_CASE("device sizes pass at their rules and fail one grid step past them")
{
    const Template& t = row_template();
    const std::string nmos_band = "w = " + format_um(t.nmos_band());
    const std::string past_nmos_band = "w = " + format_um(t.nmos_band() + t.grid);
    const std::string pmos_band = "w = " + format_um(t.pmos_band());
    const std::string past_pmos_band = "w = " + format_um(t.pmos_band() + t.grid);
    check_accepted({{"w = 0.60", "w = 0.42"},
                    {"w = 0.60", nmos_band.c_str()},
                    {"w = 1.50", pmos_band.c_str()},
                    {"l = 0.50", "l = 0.50"}});

    // two fingers at diff/tap.2 pass the size checks and fail only on the missing column
    CHECK_THAT(load_text(replaced(stack(), "w = 0.60\nl = 0.50\nnf = 1", "w = 0.84\nl = 0.50\nnf = 2")),
               ContainsSubstring("holds 1 fingers of device MNA, which has nf = 2"));
    check_refused({
        {"w = 0.60", "w = 0.415", "device MNA: w gives a finger of 0.415 um, under diff/tap.2"},
        {"w = 0.60", past_nmos_band.c_str(), "wider than its band of 0.610 um"},
        {"w = 1.50", past_pmos_band.c_str(), "wider than its band of 1.810 um"},
        {"l = 0.50", "l = 0.495", "device MNA: l = 0.495 um is under poly.13"},
        {"w = 0.60\nl = 0.50\nnf = 1", "w = 0.83\nl = 0.50\nnf = 2", "gives a finger of 0.415 um, under diff/tap.2"},
        {"w = 0.60\nl = 0.50\nnf = 1", "w = 0.845\nl = 0.50\nnf = 2", "w does not split into nf fingers"},
    });
}

TEST_CASE("a pin stripe stays inside the row and is not empty")
{
    const std::string row_top = "top = " + format_um(row_template().row_height);
    const std::string past_top = "top = " + format_um(row_template().row_height + row_template().grid);
    check_accepted({{"top = 1.90", row_top.c_str()}, {"top = 1.90", "bottom = 0.00\ntop = 1.90"},
                    {"top = 1.90", "bottom = 1.895\ntop = 1.90"}});
    check_refused({
        {"top = 1.90", past_top.c_str(), "pin 1: top = 4.075 um is outside 0.000 to 4.070 um"},
        {"top = 1.90", "bottom = -0.005\ntop = 1.90", "pin 1: bottom = -0.005 um is outside"},
        {"top = 1.90", "bottom = 1.90\ntop = 1.90", "pin 1: top leaves the pin stripe empty"},
    });
}

TEST_CASE("names must be identifiers")
{
    check_refused({
        {"name = \"case__probe_stack\"", "name = \"../../escaped\"", "name \"../../escaped\" is not a name"},
        {"name = \"case__probe_stack\"", "name = \"/tmp/escaped\"", "name \"/tmp/escaped\" is not a name"},
        {"name = \"B\"", "name = \"A B\"", "pin 2: name \"A B\" is not a name"},
        {"name = \"Y\"", "name = \"Y;\"", "pin 3: name \"Y;\" is not a name"},
        {"name = \"MNA\"", "name = \"MN 0\"", "device MN 0: name \"MN 0\" is not a name"},
        {"nets = [\"n1\"]", "nets = [\"n 1\"]", "nets holds \"n 1\", which is not a name"},
        {"probes = [\"n1\"]", "probes = [\"../n1\"]", "probes holds \"../n1\""},
        {"d = \"n1\"", "d = \"n1 \"", "device MNA: d \"n1 \" is not a name"},
        {"name = \"case__probe_stack\"", "name = \"1cell\"", "name \"1cell\" is not a name"},
        {"name = \"case__probe_stack\"", "name = \"\"", "name \"\" is not a name"},
    });
}

TEST_CASE("keys, kinds and tables are checked")
{
    check_refused({
        {"kind = \"logic\"", "kind = \"logik\"", "kind logik is not one of logic, tap, fill"},
        {"direction = \"input\"", "direction = \"in\"", "pin 1: direction in is not one of input, output"},
        {"sites = 5", "sites = 5\nwidth = 2", "width is not a known key"},
        {"track = 1", "track = 1\ncolour = 1", "pin 1: colour is not a known key"},
        {"nf = 1", "nf = 1\nm = 2", "device MNA: m is not a known key"},
        {"right = \"n1\" }", "right = \"n1\", flip = true }", "column 1 nmos: flip is not a known key"},
        {"name = \"case__probe_stack\"", "", "name is missing"},
        {"model = \"sky130_fd_pr__nfet_g5v0d10v5\"", "model = \"sky130_fd_pr__nfet_01v8\"",
         "model sky130_fd_pr__nfet_01v8 is not"},
        {"nets = [\"n1\"]", "nets = \"n1\"", "nets must be a list of names"},
        {"nmos = { device = \"MNA\", left = \"VGND\", right = \"n1\" }", "nmos = \"MNA\"",
         "column 1: nmos must be a table"},
        {"track = 1\ntop = 1.90", "track = 1\ntop = 1.90\nfunction = \"A\"", "pin 1: function is given for an input"},
        {"function = \"!(A&B)\"", "", "pin 3: function is missing"},
    });
}

TEST_CASE("nets and devices are named once and known where used")
{
    check_refused({
        {"nets = [\"n1\"]", "nets = [\"n1\", \"A\"]", "nets names net A twice"},
        {"name = \"B\"", "name = \"A\"", "pin 2: name names net A twice"},
        {"name = \"MNB\"", "name = \"MNA\"", "device MNA: name names device MNA twice"},
        {"probes = [\"n1\"]", "probes = [\"Y\"]", "probes names Y, which is not an inner net"},
        {"d = \"n1\"", "d = \"n2\"", "device MNA: d names unknown net n2"},
        {"left = \"VGND\", right = \"n1\"", "left = \"GND\", right = \"n1\"", "column 1 nmos: left names unknown net GND"},
        {"gate = \"A\"", "gate = \"C\"", "column 1: gate names unknown net C"},
    });
}

TEST_CASE("a column must match its devices")
{
    check_refused({
        {"nmos = { device = \"MNA\", left = \"VGND\", right = \"n1\" }\npmos = { device = \"MPA\", left = \"VPWR\", right = \"Y\" }",
         "", "column 1: nmos and pmos are both missing"},
        {"device = \"MNA\"", "device = \"MNX\"", "column 1 nmos: device names unknown device MNX"},
        {"pmos = { device = \"MPA\"", "pmos = { device = \"MNA\"", "device names MNA, which belongs in the other row"},
        {"gate = \"A\"", "gate = \"B\"", "device names MNA, whose gate is A, not B"},
        {"left = \"VGND\", right = \"n1\"", "left = \"VGND\", right = \"Y\"",
         "left and right join VGND and Y, but MNA joins n1 and VGND"},
        {"w = 0.60\nl = 0.50\nnf = 1", "w = 1.20\nl = 0.50\nnf = 2", "holds 1 fingers of device MNA, which has nf = 2"},
    });
}

TEST_CASE("a column takes its gates from its devices, and a given gate must match both")
{
    const std::string split_pmos = "name = \"MPA\"\nmodel = \"sky130_fd_pr__pfet_g5v0d10v5\"\nd = \"Y\"\ng = \"A\"";
    const std::string to_b = "name = \"MPA\"\nmodel = \"sky130_fd_pr__pfet_g5v0d10v5\"\nd = \"Y\"\ng = \"B\"";

    // gate may be left out of a shared column
    CHECK(load_text(replaced(stack(), "[[column]]\ngate = \"A\"\n", "[[column]]\n")) == "");

    // MPA on B splits column 1, which then may not name a gate
    const std::string split = replaced(stack(), split_pmos, to_b);
    CHECK_THAT(load_text(split), ContainsSubstring("column 1 pmos: device names MPA, whose gate is B, not A"));
    const std::string bare = replaced(split, "[[column]]\ngate = \"A\"\n", "[[column]]\n");
    CHECK(load_text(bare) == "");
    CHECK_THAT(load_text(replaced(split, "[[column]]\ngate = \"A\"\n", "[[column]]\ngate = \"B\"\n")),
               ContainsSubstring("column 1 nmos: device names MNA, whose gate is A, not B"));

    const auto path = scratch("agave_split.toml");
    std::ofstream(path) << bare;
    const Cell cell = load_cell(path.string(), row_template());
    CHECK(cell.split(cell.columns[0]));
    CHECK(*cell.gate(cell.columns[0], Polarity::nmos) == "A");
    CHECK(*cell.gate(cell.columns[0], Polarity::pmos) == "B");
    CHECK_FALSE(cell.split(cell.columns[1]));
}

TEST_CASE("bodies join VNB and VPB, and those nets join nothing else")
{
    check_refused({
        {"b = \"VNB\"", "b = \"VPB\"", "device MNA: b is VPB, but the body of this device must be VNB"},
        {"d = \"n1\"", "d = \"VNB\"", "device MNA: d is VNB, which only the bodies may join"},
        {"g = \"A\"", "g = \"VPB\"", "device MNA: g is VPB, which only the bodies may join"},
    });
}

TEST_CASE("a design that would build but cannot work is refused")
{
    check_refused({
        {"function = \"!(A&B)\"", "function = \"(((B\"", "pin 3: function \"(((B\" has no ) for the ( at column 3"},
        {"function = \"!(A&B)\"", "function = \"!(A&C)\"", "pin 3: function \"!(A&C)\" names C, which is not an input pin"},
        {"direction = \"output\"\ntrack = 2\nfunction = \"!(A&B)\"", "direction = \"input\"\ntrack = 2",
         "pin has no output; a logic cell needs one"},
        {"nets = [\"n1\"]", "nets = [\"n1\", \"spare\"]", "nets names spare, which joins no device"},
        {"[[pin]]\nname = \"Y\"", "[[pin]]\nname = \"C\"\ndirection = \"input\"\ntrack = 0\n\n[[pin]]\nname = \"Y\"",
         "pin 3: name C joins no device"},
    });

    // an output that reaches only gates is driven by nothing
    std::string gate_only = stack();
    for (std::string::size_type at; (at = gate_only.find("g = \"A\"")) != std::string::npos;)
        gate_only.replace(at, 7, "g = \"Q\"");
    gate_only = replaced(gate_only, "gate = \"A\"", "gate = \"Q\"");
    gate_only = replaced(gate_only, "[[pin]]\nname = \"Y\"",
                         "[[pin]]\nname = \"Q\"\ndirection = \"output\"\ntrack = 0\nfunction = \"B\"\n\n[[pin]]\nname = \"Y\"");
    CHECK_THAT(load_text(gate_only), ContainsSubstring("pin 3: name Q is driven by no device"));

    const std::string fill = "name = \"case__fill\"\nkind = \"fill\"\nsites = 1\n";
    CHECK_THAT(load_text(fill + "nets = [\"n1\"]\n"), ContainsSubstring("nets is given for a tap or fill cell"));
    CHECK_THAT(load_text("name = \"case__empty\"\nkind = \"logic\"\nsites = 2\n"),
               ContainsSubstring("device is missing; a logic cell needs devices"));
}

TEST_CASE("a sequential output names the stored state of a latch or flip-flop")
{
    const auto with_state = [](const std::string& table, const std::string& function) {
        const std::string text = replaced(stack(), "[[pin]]\nname = \"A\"", table + "\n\n[[pin]]\nname = \"A\"");
        return load_text(replaced(text, "function = \"!(A&B)\"", "function = \"" + function + "\""));
    };
    const std::string latch = "[state]\nkind = \"latch\"\nclock = \"A\"\ndata = \"B\"";

    CHECK(with_state(latch, "IQ").empty());
    CHECK(with_state(replaced(latch, "latch", "flip_flop"), "IQN").empty());
    CHECK_THAT(load_text(replaced(stack(), "function = \"!(A&B)\"", "function = \"IQ\"")),
               ContainsSubstring("IQ"));
    CHECK_THAT(with_state(replaced(latch, "latch", "register"), "IQ"),
               ContainsSubstring("state: kind register is not one of latch, flip_flop"));
    CHECK_THAT(with_state(replaced(latch, "clock = \"A\"", "clock = \"Y\""), "IQ"),
               ContainsSubstring("state: clock names Y, which is no input pin"));
    CHECK_THAT(with_state(replaced(latch, "data = \"B\"", "data = \"A\""), "IQ"),
               ContainsSubstring("state: data is the clock pin too"));
    CHECK_THAT(with_state(latch + "\nreset = \"B\"", "IQ"), ContainsSubstring("reset"));
}
