#pragma once

#include <string>

#include "agave/layout.hpp"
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
    for (const auto& [net, y] : {std::pair<const char*, Coord>{"VGND", 0}, {"VPWR", t.row_height}}) {
        layout.shapes.push_back({Layer::met1, {0, y - t.rail_met1_width / 2, width, y + t.rail_met1_width / 2}, net});
        layout.shapes.push_back({Layer::li1, {0, y - t.rail_li1_width / 2, width, y + t.rail_li1_width / 2}, net});
        layout.shapes.push_back({Layer::mcon, centred(t.rail_mcon_offset, y, t.rule("mcon.1"), t.rule("mcon.1")), net});
    }
    return layout;
}

inline Coord um(double value) { return to_dbu(value, "test"); }

}  // namespace agave::testing
