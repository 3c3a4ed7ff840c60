#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <functional>

#include "agave/template.hpp"
#include "support.hpp"

using namespace agave;
using namespace agave::testing;
using Catch::Matchers::ContainsSubstring;

namespace {

// Each limit sets the template exactly at the limit for step 0 and one grid
// step past it for step = grid; the first must pass and the second fail.
struct Limit {
    const char* message;
    std::function<void(Template&, Coord)> set;
};

const std::vector<Limit>& limits()
{
    static const std::vector<Limit> table = {
        {"rails.met1_width is under m1.1", [](Template& t, Coord s) { t.rail_met1_width = t.rule("m1.1") - s; }},
        {"rails.li1_width is under li.1", [](Template& t, Coord s) { t.rail_li1_width = t.rule("li.1") - s; }},
        {"tracks.li1_pitch differs", [](Template& t, Coord s) { t.li1_pitch = t.site_width + s; }},
        {"tracks.li1_offset is not half", [](Template& t, Coord s) { t.li1_offset = t.site_width / 2 + s; }},
        {"rails.mcon_pitch differs", [](Template& t, Coord s) { t.rail_mcon_pitch = t.site_width + s; }},
        {"rails.mcon_offset is not half", [](Template& t, Coord s) { t.rail_mcon_offset = t.site_width / 2 + s; }},
        {"row.height is not a whole number", [](Template& t, Coord s) { t.row_height = 11 * t.met1_pitch + s; }},
        {"tracks.met1_offset is not half", [](Template& t, Coord s) { t.met1_offset = t.met1_pitch / 2 + s; }},
        {"router.grid does not divide", [](Template& t, Coord s) { t.grid = 1 + s; }},
        {"nwell.8", [](Template& t, Coord s) { t.rules["nwell.8"] = 2 * t.well_line + s; }},
        {"well.top overlaps the n+ tap by less than diff/tap.19",
         [](Template& t, Coord s) { t.well_top = t.ntap_top + t.rule("diff/tap.19") - s; }},
        {"well.overhang and tap.inset",
         [](Template& t, Coord s) { t.well_overhang = t.rule("diff/tap.19") - t.tap_inset - s; }},
        {"hvdifftap.18", [](Template& t, Coord s) { t.nmos_top = t.well_line - t.rule("hvdifftap.18") + s; }},
        {"diff/tap.17", [](Template& t, Coord s) { t.pmos_bottom = t.well_line + t.rule("diff/tap.17") - s; }},
        {"nmos band is narrower than diff/tap.2", [](Template& t, Coord s) { t.rules["diff/tap.2"] = t.nmos_band() + s; }},
        {"pmos band is narrower than diff/tap.2",
         [](Template& t, Coord s) { t.pmos_top = t.pmos_bottom + t.rule("diff/tap.2") - s; }},
        {"bands.nmos_bottom is inside the hvntm enclosure",
         [](Template& t, Coord s) { t.hvntm_bottom = t.nmos_bottom - t.rule("hvntm.3") + s; }},
        {"markers.hvntm_top is under", [](Template& t, Coord s) { t.hvntm_top = t.nmos_top + t.rule("hvntm.3") - s; }},
        {"markers.nsdm_bottom is above", [](Template& t, Coord s) { t.nsdm_bottom = t.nmos_bottom - t.rule("nsd.5a") + s; }},
        {"markers.nsdm_top is under", [](Template& t, Coord s) { t.nsdm_top = t.nmos_top + t.rule("nsd.5a") - s; }},
        {"markers.psdm_bottom is above",
         [](Template& t, Coord s) { t.psdm_bottom = t.pmos_bottom - t.rule("psd.5a") + s; }},
        {"markers.psdm_top is under", [](Template& t, Coord s) { t.psdm_top = t.pmos_top + t.rule("psd.5a") - s; }},
        {"diff/tap.3",
         [](Template& t, Coord s) { t.pmos_top = 2 * t.row_height - t.ntap_top - t.rule("diff/tap.3") + s; }},
        {"diff/tap.15b", [](Template& t, Coord s) { t.rules["diff/tap.15b"] = t.nmos_bottom + t.ptap_bottom + s; }},
        {"bands.side_margin is under hvntm.3", [](Template& t, Coord s) { t.side_margin = t.rule("hvntm.3") - s; }},
        {"licon.14",
         [](Template& t, Coord s) {
             t.rules["licon.14"] = t.gate_contact - t.rule("licon.1") / 2 - t.nmos_top + s;
         }},
        {"licon.9",
         [](Template& t, Coord s) { t.rules["licon.9"] = t.pmos_bottom - t.gate_contact - t.rule("licon.1") / 2 + s; }},
        {"closer to the nmos band than poly.4",
         [](Template& t, Coord s) {
             t.rules["poly.4"] = t.gate_contact - t.rule("licon.1") / 2 - t.rule("licon.8") - t.nmos_top + s;
         }},
        // licon.9 binds before poly.4 on the pmos side unless it is made small
        {"closer to the pmos band than poly.4",
         [](Template& t, Coord s) {
             t.rules["licon.9"] = 1;
             t.gate_contact = t.pmos_bottom - t.rule("licon.1") / 2 - t.rule("licon.8") - t.rule("poly.4") + s;
         }},
        {"bands.pin_bottom is not below", [](Template& t, Coord s) { t.pin_top = t.pin_bottom + t.grid - s; }},
        {"the pin span leaves the row", [](Template& t, Coord s) { t.pin_top = t.row_height + s; }},
        {"the pin span leaves the row", [](Template& t, Coord s) { t.pin_bottom = -s; }},
        {"markers.hvi_bottom is not below", [](Template& t, Coord s) { t.hvi_top = t.hvi_bottom + t.grid - s; }},
        {"markers.tap_psdm_bottom is not below",
         [](Template& t, Coord s) { t.tap_psdm_top = t.tap_psdm_bottom + t.grid - s; }},
        {"markers.tap_nsdm_bottom is not below",
         [](Template& t, Coord s) { t.tap_nsdm_top = t.tap_nsdm_bottom + t.grid - s; }},
        {"markers.pwell_bottom is not below", [](Template& t, Coord s) { t.pwell_top = t.pwell_bottom + t.grid - s; }},
        {"markers.hvi_overhang is negative", [](Template& t, Coord s) { t.hvi_overhang = -s; }},
        {"narrower than hvntm.1",
         [](Template& t, Coord s) { t.rules["hvntm.1"] = t.site_width + 2 * t.hvntm_overhang + s; }},
        {"psdm.1", [](Template& t, Coord s) { t.rules["psdm.1"] = 2 * (t.row_height - t.psdm_top) + s; }},
        {"overlaps the tap nsdm", [](Template& t, Coord s) { t.psdm_top = 2 * t.row_height - t.tap_nsdm_top + s; }},
        {"tap.ptap_bottom is not below", [](Template& t, Coord s) { t.ptap_top = t.ptap_bottom + t.grid - s; }},
        {"tap.ntap_bottom is not below", [](Template& t, Coord s) { t.ntap_top = t.ntap_bottom + t.grid - s; }},
        {"tap.ptap_top blocks the hvntm band",
         [](Template& t, Coord s) { t.ptap_top = t.hvntm_bottom - t.rule("hvntm.3") + s; }},
    };
    return table;
}

}  // namespace

TEST_CASE("the row template passes its own checks")
{
    CHECK_NOTHROW(check_template(row_template()));
}

TEST_CASE("every template limit passes at the limit and fails one grid step past it")
{
    for (const Limit& limit : limits()) {
        INFO(limit.message);
        Template at = row_template();
        limit.set(at, 0);
        CHECK_NOTHROW(check_template(at));

        Template past = row_template();
        limit.set(past, row_template().grid);
        CHECK_THROWS_WITH(check_template(past), ContainsSubstring(limit.message));
    }
}

TEST_CASE("the in-row tap pitch is the whole sites in twice the tap distance")
{
    const Template& t = row_template();
    CHECK(t.tap_row_pitch == um(27.84));
    CHECK(t.most_row_sites() == 56);

    for (Coord step : {t.site_width, -t.site_width}) {
        Template off = t;
        off.tap_row_pitch += step;
        CHECK_THROWS_WITH(check_template(off), ContainsSubstring("tap.row_pitch is not the 27.840 um"));
    }

    // twice the distance reaches the 59th site one grid step later
    Template nearer = t;
    nearer.tap_distance = 59 * t.site_width / 2 - t.grid;
    CHECK_NOTHROW(check_template(nearer));
    Template farther = t;
    farther.tap_distance = 59 * t.site_width / 2;
    CHECK_THROWS_WITH(check_template(farther), ContainsSubstring("tap.row_pitch is not the 28.320 um"));
    farther.tap_row_pitch = 59 * t.site_width;
    CHECK_NOTHROW(check_template(farther));

    // a pitch of the tap and one site passes, of the tap alone fails
    Template tight = t;
    tight.tap_distance = (t.tap_sites + 1) * t.site_width / 2;
    tight.tap_row_pitch = (t.tap_sites + 1) * t.site_width;
    CHECK_NOTHROW(check_template(tight));
    tight.tap_distance = t.tap_sites * t.site_width / 2;
    tight.tap_row_pitch = t.tap_sites * t.site_width;
    CHECK_THROWS_WITH(check_template(tight), ContainsSubstring("tap.row_pitch leaves no site beside the tap"));
}

TEST_CASE("tracks above met1 have a positive pitch and an offset within it")
{
    const Template& t = row_template();
    REQUIRE(t.upper_tracks.size() == 4);
    CHECK(t.upper_tracks.front().layer == "met2");
    CHECK(t.upper_tracks.back().layer == "met5");

    Template last = t;
    last.upper_tracks[2].offset = last.upper_tracks[2].pitch - t.grid;
    CHECK_NOTHROW(check_template(last));
    last.upper_tracks[2].offset += t.grid;
    CHECK_THROWS_WITH(check_template(last), ContainsSubstring("tracks.met4_offset lies outside one tracks.met4_pitch"));

    Template first = t;
    first.upper_tracks[0].offset = 0;
    CHECK_NOTHROW(check_template(first));
    first.upper_tracks[0].offset = -t.grid;
    CHECK_THROWS_WITH(check_template(first), ContainsSubstring("tracks.met2_offset lies outside"));

    Template flat = t;
    flat.upper_tracks[3].pitch = 0;
    CHECK_THROWS_WITH(check_template(flat), ContainsSubstring("tracks.met5_pitch must be positive"));
}

TEST_CASE("a template value of zero that a division or loop needs is refused")
{
    const std::vector<std::pair<const char*, std::function<void(Template&)>>> zeros = {
        {"row.height must be positive", [](Template& t) { t.row_height = 0; }},
        {"row.site_width must be positive", [](Template& t) { t.site_width = 0; }},
        {"router.grid must be positive", [](Template& t) { t.grid = 0; }},
        {"tracks.met1_pitch must be positive", [](Template& t) { t.met1_pitch = 0; }},
        {"rails.mcon_pitch differs", [](Template& t) { t.rail_mcon_pitch = 0; }},
    };
    for (const auto& [message, set] : zeros) {
        INFO(message);
        Template t = row_template();
        set(t);
        CHECK_THROWS_WITH(check_template(t), ContainsSubstring(message));
    }
}

TEST_CASE("the template names every rule that the engine reads")
{
    for (const std::string& name : rule_names())
        CHECK(row_template().rules.count(name) == 1);
    CHECK(row_template().rules.size() == rule_names().size());
    CHECK_THROWS_WITH(row_template().rule("poly.99"), ContainsSubstring("rule poly.99 is not in the template"));
}

TEST_CASE("a missing template fails")
{
    CHECK_THROWS_WITH(load_template(root() + "/spec/no_such_template.toml"), ContainsSubstring("cannot be read"));
}

namespace {

std::string load_edited(const std::string& from, const std::string& to)
{
    std::ifstream file(root() + "/spec/template.toml");
    std::string text{std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
    const auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    text.replace(at, from.size(), to);
    const auto path = scratch("agave_template_case.toml");
    std::ofstream(path) << text;
    try {
        load_template(path.string());
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST_CASE("template counts pass at their limits and fail one past them")
{
    CHECK(load_edited("retries = 8", "retries = 0") == "");
    CHECK(load_edited("retries = 8", "retries = 100") == "");
    CHECK_THAT(load_edited("retries = 8", "retries = -1"), ContainsSubstring("router.retries = -1 is outside 0 to 100"));
    CHECK_THAT(load_edited("retries = 8", "retries = 101"), ContainsSubstring("router.retries = 101 is outside 0 to 100"));
    CHECK(load_edited("sites = 2", "sites = 8") == "");
    CHECK_THAT(load_edited("sites = 2", "sites = 0"), ContainsSubstring("tap.sites = 0 is outside 1 to 8"));
    CHECK_THAT(load_edited("sites = 2", "sites = 9"), ContainsSubstring("tap.sites = 9 is outside 1 to 8"));
}

TEST_CASE("nine of the eleven horizontal met1 tracks of a row are clear of the rails")
{
    const Template& t = row_template();
    CHECK(t.row_height / t.met1_pitch == 11);
    CHECK(free_met1_tracks(t) == 9);

    // a rail wider by one grid step on each side closes no further track, and
    // one that reaches m1.2 plus half a wire from the second track closes it
    Template wider = t;
    wider.rail_met1_width += 2 * t.grid;
    CHECK(free_met1_tracks(wider) == 9);
    const Coord second = t.met1_offset + t.met1_pitch;
    wider.rail_met1_width = 2 * (second - t.rule("m1.1") / 2 - t.rule("m1.2"));
    CHECK(free_met1_tracks(wider) == 9);
    wider.rail_met1_width += 2 * t.grid;
    CHECK(free_met1_tracks(wider) == 7);
}

TEST_CASE("template keys and rules are checked by name")
{
    CHECK_THAT(load_edited("height = 4.07", "heigth = 4.07"), ContainsSubstring(":2: row.heigth is not a known key"));
    CHECK_THAT(load_edited("[router]", "[routing]"), ContainsSubstring("routing is not a known key"));
    CHECK_THAT(load_edited("\"li.3\" = 0.17\n", ""), ContainsSubstring("rules.\"li.3\" is missing"));
    CHECK_THAT(load_edited("\"li.3\" = 0.17", "\"li.3\" = 0.17\n\"li.33\" = 0.17"),
               ContainsSubstring("rules.\"li.33\" is not a rule that the engine reads"));
    CHECK_THAT(load_edited("\"li.3\" = 0.17", "\"li.3\" = 0"), ContainsSubstring("rules: li.3 = 0.000 um is outside"));
    CHECK_THAT(load_edited("class = \"CORE\"", "class = \"PAD\""), ContainsSubstring("row.class \"PAD\" is not CORE"));
    CHECK_THAT(load_edited("symmetry = \"Y\"", "symmetry = \"X\""), ContainsSubstring("row.symmetry \"X\" is not Y"));
    CHECK_THAT(load_edited("overhang = 0.19", "overhang = nan"), ContainsSubstring("well.overhang is not a finite number"));
    CHECK_THAT(load_edited("site = \"agave_site\"", "site = \"agave site\""), ContainsSubstring("row.site \"agave site\""));
}

TEST_CASE("a template without the tap pitch or the upper tracks is refused")
{
    CHECK_THAT(load_edited("distance = 14.00\n", ""), ContainsSubstring("tap.distance is missing"));
    CHECK_THAT(load_edited("row_pitch = 27.84\n", ""), ContainsSubstring("tap.row_pitch is missing"));
    CHECK_THAT(load_edited("met2_pitch = 0.46\n", ""), ContainsSubstring("tracks.met2_pitch is missing"));
    CHECK_THAT(load_edited("met5_offset = 1.70\n", ""), ContainsSubstring("tracks.met5_offset is missing"));
    CHECK_THAT(load_edited("row_pitch = 27.84", "row_pitch = 28.32"),
               ContainsSubstring("template_case.toml: tap.row_pitch is not the 27.840 um"));
}

TEST_CASE("power straps pass at their limits and fail one grid step past them")
{
    const Template& t = row_template();
    REQUIRE(t.power_straps.size() == 2);
    CHECK(t.power_straps[0].layer == "met4");
    CHECK(t.power_straps[1].layer == "met5");

    using Set = std::function<void(PowerStraps&, Coord)>;
    const Coord grid = t.grid;
    const std::vector<std::pair<std::string, Set>> limits = {
        {"_offset lies outside one", [grid](PowerStraps& p, Coord s) { p.offset = p.pitch - grid + s; }},
        {"_offset lies outside one", [](PowerStraps& p, Coord s) { p.offset = -s; }},
        {"_width is not below", [grid](PowerStraps& p, Coord s) { p.width = p.pitch - grid + s; }},
        {"_width must be positive", [grid](PowerStraps& p, Coord s) { p.width = grid - s; }},
    };
    for (size_t k = 0; k < t.power_straps.size(); ++k)
        for (const auto& [message, set] : limits) {
            const std::string key = "power." + t.power_straps[k].layer;
            INFO(key + message);
            Template at = t;
            set(at.power_straps[k], 0);
            CHECK_NOTHROW(check_template(at));

            Template past = t;
            set(past.power_straps[k], grid);
            CHECK_THROWS_WITH(check_template(past), ContainsSubstring(key + message));
        }

    for (size_t k = 0; k < t.power_straps.size(); ++k) {
        Template flat = t;
        flat.power_straps[k].pitch = 0;
        CHECK_THROWS_WITH(check_template(flat),
                          ContainsSubstring("power." + t.power_straps[k].layer + "_pitch must be positive"));
    }
}

TEST_CASE("a template with a power strap key missing, unknown or past its check is refused")
{
    CHECK_THAT(load_edited("met4_width = 1.60\n", ""), ContainsSubstring("power.met4_width is missing"));
    CHECK_THAT(load_edited("met4_pitch = 27.60\n", ""), ContainsSubstring("power.met4_pitch is missing"));
    CHECK_THAT(load_edited("met5_offset = 13.60\n", ""), ContainsSubstring("power.met5_offset is missing"));
    CHECK_THAT(load_edited("met5_width = 1.60", "met5_width = 1.60\nmet5_spacing = 1.60"),
               ContainsSubstring("power.met5_spacing is not a known key"));
    CHECK_THAT(load_edited("[power]", "[power_grid]"), ContainsSubstring("power_grid is not a known key"));
    CHECK_THAT(load_edited("met4_offset = 13.80", "met4_offset = 27.60"),
               ContainsSubstring("power.met4_offset lies outside one power.met4_pitch"));
    CHECK_THAT(load_edited("met5_width = 1.60", "met5_width = 0"), ContainsSubstring("power.met5_width must be positive"));
    CHECK_THAT(load_edited("met5_width = 1.60", "met5_width = 27.20"),
               ContainsSubstring("power.met5_width is not below power.met5_pitch"));
    CHECK_THAT(load_edited("met4_pitch = 27.60", "met4_pitch = 0"), ContainsSubstring("power.met4_pitch must be positive"));
    CHECK(load_edited("met4_offset = 13.80", "met4_offset = 27.595") == "");
}
