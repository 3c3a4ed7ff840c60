#include "agave/template.hpp"

#include <algorithm>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "agave/toml_read.hpp"

namespace agave {

const std::vector<std::string>& rule_names()
{
    static const std::vector<std::string> names = {
        "poly.13",   "diff/tap.2", "diff/tap.3", "diff/tap.15a", "hvdifftap.18", "diff/tap.17", "diff/tap.19",
        "diff/tap.15b", "poly.2",   "poly.4",     "poly.7",       "poly.8",     "licon.1",     "licon.2",
        "licon.5a",  "licon.5c",   "licon.7",    "licon.8",      "licon.8a",   "licon.9",     "licon.11",
        "licon.14",  "li.1",       "li.3",       "li.5",         "mcon.1",     "mcon.2",      "m1.1",
        "m1.2",      "m1.4",       "m1.5",       "hvntm.1",      "hvntm.3",    "psd.5a",      "nsd.5a",
        "psdm.1",    "nwell.8"};
    return names;
}

int free_met1_tracks(const Template& t)
{
    const Coord half = t.rule("m1.1") / 2;
    const Coord low = t.rail_met1_width / 2 + t.rule("m1.2");
    const Coord high = t.row_height - low;
    int count = 0;
    for (Coord y = t.met1_offset; t.met1_pitch > 0 && y < t.row_height; y += t.met1_pitch)
        if (y - half >= low && y + half <= high)
            ++count;
    return count;
}

Coord Template::rule(const std::string& name) const
{
    auto found = rules.find(name);
    if (found == rules.end())
        throw std::runtime_error(source + ": rule " + name + " is not in the template");
    return found->second;
}

namespace {

void read_rules(const toml::table& doc, const Reader& in, Template& t)
{
    const toml::table* table = doc["rules"].as_table();
    if (!table)
        in.fail("rules", "is missing");
    const auto& known = rule_names();
    for (const auto& [key, node] : *table) {
        const std::string name(key.str());
        const std::string where = "rules.\"" + name + "\"";
        if (std::find(known.begin(), known.end(), name) == known.end())
            in.fail(where, "is not a rule that the engine reads");
        Reader inner(*table, t.source, "rules");
        t.rules[name] = inner.length(name, 1, kLengthLimit);
    }
    for (const std::string& name : known)
        if (!t.rules.count(name))
            in.fail("rules.\"" + name + "\"", "is missing");
}

}  // namespace

Template load_template(const std::string& path)
{
    toml::table doc = parse_toml_file(path);
    Reader in(doc, path);
    Template t;
    t.source = path;

    in.refuse_unknown({"row", "tracks", "rails", "well", "bands", "markers", "tap", "power", "router", "rules"});
    in.refuse_unknown("row", {"height", "site", "site_width", "class", "symmetry"});
    in.refuse_unknown("tracks", {"li1_pitch", "li1_offset", "met1_pitch", "met1_offset", "met2_pitch", "met2_offset",
                                 "met3_pitch", "met3_offset", "met4_pitch", "met4_offset", "met5_pitch", "met5_offset"});
    in.refuse_unknown("rails", {"met1_width", "li1_width", "mcon_pitch", "mcon_offset"});
    in.refuse_unknown("well", {"line", "top", "overhang"});
    in.refuse_unknown("bands", {"nmos_bottom", "nmos_top", "pmos_bottom", "pmos_top", "gate_contact", "side_margin",
                                "pin_bottom", "pin_top"});
    in.refuse_unknown("markers", {"hvi_overhang", "hvi_bottom", "hvi_top", "hvntm_overhang", "hvntm_bottom",
                                  "hvntm_top", "nsdm_bottom", "nsdm_top", "psdm_bottom", "psdm_top", "tap_psdm_bottom",
                                  "tap_psdm_top", "tap_nsdm_bottom", "tap_nsdm_top", "pwell_bottom", "pwell_top"});
    in.refuse_unknown("tap", {"sites", "inset", "ptap_bottom", "ptap_top", "ntap_bottom", "ntap_top", "distance",
                              "row_pitch"});
    in.refuse_unknown("power", {"met4_width", "met4_pitch", "met4_offset", "met5_width", "met5_pitch", "met5_offset"});
    in.refuse_unknown("router", {"grid", "retries"});

    t.row_height = in.length("row.height");
    t.site = in.name("row.site");
    t.site_width = in.length("row.site_width");
    t.site_class = in.text("row.class");
    if (t.site_class != "CORE")
        in.fail("row.class", "\"" + t.site_class + "\" is not CORE");
    t.site_symmetry = in.text("row.symmetry");
    if (t.site_symmetry != "Y")
        in.fail("row.symmetry", "\"" + t.site_symmetry + "\" is not Y, which flipped rows need");

    t.li1_pitch = in.length("tracks.li1_pitch");
    t.li1_offset = in.length("tracks.li1_offset");
    t.met1_pitch = in.length("tracks.met1_pitch");
    t.met1_offset = in.length("tracks.met1_offset");
    for (const char* layer : {"met2", "met3", "met4", "met5"}) {
        const std::string key = std::string("tracks.") + layer;
        t.upper_tracks.push_back({layer, in.length(key + "_pitch"), in.length(key + "_offset")});
    }

    t.rail_met1_width = in.length("rails.met1_width");
    t.rail_li1_width = in.length("rails.li1_width");
    t.rail_mcon_pitch = in.length("rails.mcon_pitch");
    t.rail_mcon_offset = in.length("rails.mcon_offset");

    t.well_line = in.length("well.line");
    t.well_top = in.length("well.top");
    t.well_overhang = in.length("well.overhang");

    t.nmos_bottom = in.length("bands.nmos_bottom");
    t.nmos_top = in.length("bands.nmos_top");
    t.pmos_bottom = in.length("bands.pmos_bottom");
    t.pmos_top = in.length("bands.pmos_top");
    t.gate_contact = in.length("bands.gate_contact");
    t.side_margin = in.length("bands.side_margin");
    t.pin_bottom = in.length("bands.pin_bottom");
    t.pin_top = in.length("bands.pin_top");

    t.hvi_overhang = in.length("markers.hvi_overhang");
    t.hvi_bottom = in.length("markers.hvi_bottom");
    t.hvi_top = in.length("markers.hvi_top");
    t.hvntm_overhang = in.length("markers.hvntm_overhang");
    t.hvntm_bottom = in.length("markers.hvntm_bottom");
    t.hvntm_top = in.length("markers.hvntm_top");
    t.nsdm_bottom = in.length("markers.nsdm_bottom");
    t.nsdm_top = in.length("markers.nsdm_top");
    t.psdm_bottom = in.length("markers.psdm_bottom");
    t.psdm_top = in.length("markers.psdm_top");
    t.tap_psdm_bottom = in.length("markers.tap_psdm_bottom");
    t.tap_psdm_top = in.length("markers.tap_psdm_top");
    t.tap_nsdm_bottom = in.length("markers.tap_nsdm_bottom");
    t.tap_nsdm_top = in.length("markers.tap_nsdm_top");
    t.pwell_bottom = in.length("markers.pwell_bottom");
    t.pwell_top = in.length("markers.pwell_top");

    t.tap_sites = static_cast<int>(in.count("tap.sites", 1, 8));
    t.tap_inset = in.length("tap.inset");
    t.ptap_bottom = in.length("tap.ptap_bottom");
    t.ptap_top = in.length("tap.ptap_top");
    t.ntap_bottom = in.length("tap.ntap_bottom");
    t.ntap_top = in.length("tap.ntap_top");
    t.tap_distance = in.length("tap.distance");
    t.tap_row_pitch = in.length("tap.row_pitch");

    for (const char* layer : {"met4", "met5"}) {
        const std::string key = std::string("power.") + layer;
        t.power_straps.push_back(
            {layer, in.length(key + "_width"), in.length(key + "_pitch"), in.length(key + "_offset")});
    }

    t.grid = in.length("router.grid");
    t.retries = static_cast<int>(in.count("router.retries", 0, 100));

    read_rules(doc, in, t);
    check_template(t);
    return t;
}

namespace {

void require(bool ok, const Template& t, const std::string& what)
{
    if (!ok)
        throw std::runtime_error(t.source + ": " + what);
}

void require_band(Coord bottom, Coord top, const Template& t, const std::string& band)
{
    require(bottom < top, t, band + "_bottom is not below " + band + "_top");
}

}  // namespace

void check_template(const Template& t)
{
    // sizes that later divisions and loops rely on
    require(t.row_height > 0, t, "row.height must be positive");
    require(t.site_width > 0, t, "row.site_width must be positive");
    require(t.grid > 0, t, "router.grid must be positive");
    require(t.met1_pitch > 0, t, "tracks.met1_pitch must be positive");
    for (const LayerTracks& tracks : t.upper_tracks) {
        const std::string key = "tracks." + tracks.layer;
        require(tracks.pitch > 0, t, key + "_pitch must be positive");
        require(tracks.offset >= 0 && tracks.offset < tracks.pitch, t, key + "_offset lies outside one " + key + "_pitch");
    }
    require(t.rail_met1_width >= t.rule("m1.1"), t, "rails.met1_width is under m1.1");
    require(t.rail_li1_width >= t.rule("li.1"), t, "rails.li1_width is under li.1");

    // couplings that abutment and flipping rely on
    require(t.li1_pitch == t.site_width, t, "tracks.li1_pitch differs from row.site_width");
    require(2 * t.li1_offset == t.site_width, t, "tracks.li1_offset is not half of row.site_width");
    require(t.rail_mcon_pitch == t.site_width, t, "rails.mcon_pitch differs from row.site_width");
    require(2 * t.rail_mcon_offset == t.site_width, t, "rails.mcon_offset is not half of row.site_width");
    require(t.row_height % t.met1_pitch == 0, t, "row.height is not a whole number of tracks.met1_pitch");
    require(2 * t.met1_offset == t.met1_pitch, t, "tracks.met1_offset is not half of tracks.met1_pitch");
    require(t.li1_offset % t.grid == 0 && t.met1_offset % t.grid == 0, t,
            "router.grid does not divide tracks.li1_offset and tracks.met1_offset");

    // wells
    require(2 * t.well_line >= t.rule("nwell.8"), t,
            "well.line puts the nwells of rows that share a VGND rail closer than nwell.8");
    require(t.well_top - t.ntap_top >= t.rule("diff/tap.19"), t,
            "well.top overlaps the n+ tap by less than diff/tap.19");
    require(t.well_overhang + t.tap_inset >= t.rule("diff/tap.19"), t,
            "well.overhang and tap.inset leave less than diff/tap.19 of nwell beside the n+ tap");

    // device bands
    require(t.nmos_top + t.rule("hvdifftap.18") <= t.well_line, t,
            "bands.nmos_top is closer to the well line than hvdifftap.18");
    require(t.pmos_bottom - t.rule("diff/tap.17") >= t.well_line, t,
            "bands.pmos_bottom is closer to the well line than diff/tap.17");
    require(t.nmos_band() >= t.rule("diff/tap.2"), t, "the nmos band is narrower than diff/tap.2");
    require(t.pmos_band() >= t.rule("diff/tap.2"), t, "the pmos band is narrower than diff/tap.2");
    require(t.nmos_bottom - t.rule("hvntm.3") >= t.hvntm_bottom, t,
            "bands.nmos_bottom is inside the hvntm enclosure (hvntm.3)");
    require(t.nmos_top + t.rule("hvntm.3") <= t.hvntm_top, t,
            "markers.hvntm_top is under bands.nmos_top plus hvntm.3");
    require(t.nmos_bottom - t.rule("nsd.5a") >= t.nsdm_bottom, t,
            "markers.nsdm_bottom is above bands.nmos_bottom less nsd.5a");
    require(t.nmos_top + t.rule("nsd.5a") <= t.nsdm_top, t, "markers.nsdm_top is under bands.nmos_top plus nsd.5a");
    require(t.pmos_bottom - t.rule("psd.5a") >= t.psdm_bottom, t,
            "markers.psdm_bottom is above bands.pmos_bottom less psd.5a");
    require(t.pmos_top + t.rule("psd.5a") <= t.psdm_top, t, "markers.psdm_top is under bands.pmos_top plus psd.5a");
    require(t.pmos_top + t.rule("diff/tap.3") <= 2 * t.row_height - t.ntap_top, t,
            "bands.pmos_top is closer than diff/tap.3 to the n+ tap of the flipped row");
    require(t.nmos_bottom - t.rule("diff/tap.15b") >= -t.ptap_bottom, t,
            "bands.nmos_bottom is closer than diff/tap.15b to the p+ tap of the flipped row");
    require(t.side_margin >= t.rule("hvntm.3"), t,
            "bands.side_margin is under hvntm.3, so grown hvntm would cross the side edge");

    // gate contacts
    const Coord contact_half = t.rule("licon.1") / 2;
    require(t.gate_contact - contact_half - t.rule("licon.14") >= t.nmos_top, t,
            "bands.gate_contact is closer to the nmos band than licon.14");
    require(t.gate_contact + contact_half + t.rule("licon.9") <= t.pmos_bottom, t,
            "bands.gate_contact is closer to the pmos band than licon.9");
    require(t.gate_contact - contact_half - t.rule("licon.8") - t.nmos_top >= t.rule("poly.4"), t,
            "the gate contact poly is closer to the nmos band than poly.4");
    require(t.pmos_bottom - t.gate_contact - contact_half - t.rule("licon.8") >= t.rule("poly.4"), t,
            "the gate contact poly is closer to the pmos band than poly.4");

    // pins
    require(t.pin_bottom < t.pin_top, t, "bands.pin_bottom is not below bands.pin_top");
    require(t.pin_bottom >= 0 && t.pin_top <= t.row_height, t, "the pin span leaves the row");

    // markers and implants
    require_band(t.hvi_bottom, t.hvi_top, t, "markers.hvi");
    require_band(t.tap_psdm_bottom, t.tap_psdm_top, t, "markers.tap_psdm");
    require_band(t.tap_nsdm_bottom, t.tap_nsdm_top, t, "markers.tap_nsdm");
    require_band(t.pwell_bottom, t.pwell_top, t, "markers.pwell");
    require(t.hvi_overhang >= 0, t, "markers.hvi_overhang is negative");
    require(t.site_width + 2 * t.hvntm_overhang >= t.rule("hvntm.1"), t,
            "markers.hvntm_overhang leaves the hvntm band of a one-site cell narrower than hvntm.1");
    require(2 * (t.row_height - t.psdm_top) >= t.rule("psdm.1"), t,
            "markers.psdm_top puts the psdm of flipped rows closer than psdm.1 across the VPWR rail");
    require(t.psdm_top <= 2 * t.row_height - t.tap_nsdm_top, t,
            "markers.psdm_top overlaps the tap nsdm of the flipped row");

    // tap pitch within a row
    const Coord whole_sites = 2 * t.tap_distance / t.site_width * t.site_width;
    require(t.tap_row_pitch == whole_sites, t,
            "tap.row_pitch is not the " + format_um(whole_sites) + " um of whole sites in twice tap.distance");
    require(t.most_row_sites() >= 1, t, "tap.row_pitch leaves no site beside the tap");

    // power straps
    for (const PowerStraps& straps : t.power_straps) {
        const std::string key = "power." + straps.layer;
        require(straps.pitch > 0, t, key + "_pitch must be positive");
        require(straps.width > 0, t, key + "_width must be positive");
        require(straps.width < straps.pitch, t, key + "_width is not below " + key + "_pitch");
        require(straps.offset >= 0 && straps.offset < straps.pitch, t, key + "_offset lies outside one " + key + "_pitch");
    }

    // ties of the tap
    require_band(t.ptap_bottom, t.ptap_top, t, "tap.ptap");
    require_band(t.ntap_bottom, t.ntap_top, t, "tap.ntap");
    require(t.ptap_top + t.rule("hvntm.3") <= t.hvntm_bottom, t,
            "tap.ptap_top blocks the hvntm band (its block grows hvntm.3)");
}

}  // namespace agave
