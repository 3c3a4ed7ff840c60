#include "agave/template.hpp"

#include <stdexcept>

#include <toml++/toml.hpp>

#include "agave/toml_read.hpp"

namespace agave {

Coord Template::rule(const std::string& name) const
{
    auto found = rules.find(name);
    if (found == rules.end())
        throw std::runtime_error(source + ": rule " + name + " is not in the template");
    return found->second;
}

Template load_template(const std::string& path)
{
    toml::table doc = parse_toml_file(path);
    Reader in(doc, path);
    Template t;
    t.source = path;

    t.row_height = in.length("row.height");
    t.site = in.text("row.site");
    t.site_width = in.length("row.site_width");
    t.site_class = in.text("row.class");
    t.site_symmetry = in.text("row.symmetry");

    t.li1_pitch = in.length("tracks.li1_pitch");
    t.li1_offset = in.length("tracks.li1_offset");
    t.met1_pitch = in.length("tracks.met1_pitch");
    t.met1_offset = in.length("tracks.met1_offset");

    t.rail_met1_width = in.length("rails.met1_width");
    t.rail_li1_width = in.length("rails.li1_width");
    t.rail_mcon_pitch = in.length("rails.mcon_pitch");
    t.rail_mcon_offset = in.length("rails.mcon_offset");

    t.well_line = in.length("well.line");
    t.well_top = in.length("well.top");
    t.well_overhang = in.length("well.overhang");
    t.well_line_floor = in.length("well.line_floor");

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

    t.tap_sites = in.count("tap.sites");
    t.tap_inset = in.length("tap.inset");
    t.ptap_bottom = in.length("tap.ptap_bottom");
    t.ptap_top = in.length("tap.ptap_top");
    t.ntap_bottom = in.length("tap.ntap_bottom");
    t.ntap_top = in.length("tap.ntap_top");

    t.grid = in.length("router.grid");
    t.retries = in.count("router.retries");

    const toml::table* rules = doc["rules"].as_table();
    if (!rules)
        throw std::runtime_error(path + ": missing table [rules]");
    for (const auto& [key, node] : *rules)
        t.rules[std::string(key.str())] = in.length("rules", std::string(key.str()));

    in.refuse_unknown({"row", "tracks", "rails", "well", "bands", "markers", "tap", "router", "rules"});
    check_template(t);
    return t;
}

namespace {

void require(bool ok, const Template& t, const std::string& what)
{
    if (!ok)
        throw std::runtime_error(t.source + ": " + what);
}

}  // namespace

void check_template(const Template& t)
{
    require(t.row_height > 0 && t.site_width > 0, t, "row height and site width must be positive");
    require(t.grid > 0, t, "router grid must be positive");
    require(t.retries >= 0, t, "router retries must not be negative");
    require(t.well_line >= t.well_line_floor, t, "well line below its floor (nwell.8)");
    require(t.nmos_top + t.rule("diff/tap.9") <= t.well_line, t,
            "nmos band top closer to the well line than diff/tap.9");
    require(t.pmos_bottom - t.rule("diff/tap.17") >= t.well_line, t,
            "pmos band bottom closer to the well line than diff/tap.17");
    require(t.nmos_bottom - t.rule("hvntm.3") >= t.hvntm_bottom, t,
            "nmos band bottom inside the hvntm enclosure (hvntm.3)");
    require(t.nmos_top + t.rule("hvntm.3") <= t.hvntm_top, t,
            "hvntm line under the nmos band top plus hvntm.3");
    require(t.nmos_bottom - t.rule("nsd.5a") >= t.nsdm_bottom, t, "nsdm line above the nmos band less nsd.5a");
    require(t.nmos_top + t.rule("nsd.5a") <= t.nsdm_top, t, "nsdm line under the nmos band plus nsd.5a");
    require(t.pmos_bottom - t.rule("psd.5a") >= t.psdm_bottom, t, "psdm line above the pmos band less psd.5a");
    require(t.pmos_top + t.rule("psd.5a") <= t.psdm_top, t, "psdm line under the pmos band plus psd.5a");
    require(2 * (t.row_height - t.psdm_top) >= t.rule("psdm.1"), t,
            "psdm of flipped rows closer than psdm.1 across the VPWR rail");
    require(t.psdm_top <= 2 * t.row_height - t.tap_nsdm_top, t,
            "psdm line overlaps the tap nsdm of the flipped row");
    require(t.pmos_top + t.rule("diff/tap.3") <= 2 * t.row_height - t.ntap_top, t,
            "pmos band closer than diff/tap.3 to the n+ tap of the flipped row");
    require(t.nmos_bottom - t.rule("diff/tap.15b") >= -t.ptap_bottom, t,
            "nmos band closer than diff/tap.15b to the p+ tap of the flipped row");
    require(t.nmos_band() >= t.rule("diff/tap.2"), t, "nmos band narrower than diff/tap.2");
    require(t.pmos_band() >= t.rule("diff/tap.2"), t, "pmos band narrower than diff/tap.2");

    const Coord contact_half = t.rule("licon.1") / 2;
    require(t.gate_contact - contact_half - t.rule("licon.14") >= t.nmos_top, t,
            "gate contact line closer to the nmos band than licon.14");
    require(t.gate_contact + contact_half + t.rule("licon.9") <= t.pmos_bottom, t,
            "gate contact line closer to the pmos band than licon.9");
    require(t.gate_contact - contact_half - t.rule("licon.8") - t.nmos_top >= t.rule("poly.4"), t,
            "gate contact poly closer to the nmos band than poly.4");
    require(t.pmos_bottom - t.gate_contact - contact_half - t.rule("licon.8") >= t.rule("poly.4"), t,
            "gate contact poly closer to the pmos band than poly.4");
    require(t.ptap_top + t.rule("hvntm.3") <= t.hvntm_bottom, t,
            "p+ tap blocks the hvntm band (its block grows hvntm.3)");
    require(t.well_top - t.ntap_top >= t.rule("diff/tap.19"), t, "nwell overlap of the n+ tap under diff/tap.19");
    require(t.pin_bottom < t.pin_top, t, "pin span is empty");
}

}  // namespace agave
