#include "agave/supplies.hpp"

namespace agave {

const char* const kGround = "VGND";
const char* const kPower = "VPWR";
const char* const kSubstrate = "VNB";
const char* const kWell = "VPB";

bool is_supply(const std::string& port)
{
    return port == kGround || port == kPower || port == kSubstrate || port == kWell;
}

bool is_ground(const std::string& port)
{
    return port == kGround || port == kSubstrate;
}

bool is_rail(const std::string& port)
{
    return port == kGround || port == kPower;
}

std::vector<Rail> rails(const Template& t)
{
    return {{kGround, 0}, {kPower, t.row_height}};
}

Rect rail_met1(const Template& t, const Rail& rail, Coord width)
{
    return {0, rail.y - t.rail_met1_width / 2, width, rail.y + t.rail_met1_width / 2};
}

Rect rail_li1(const Template& t, const Rail& rail, Coord width)
{
    return {0, rail.y - t.rail_li1_width / 2, width, rail.y + t.rail_li1_width / 2};
}

std::vector<Rect> rail_mcons(const Template& t, const Rail& rail, Coord width)
{
    std::vector<Rect> cuts;
    const Coord cut = t.rule("mcon.1");
    for (Coord x = t.rail_mcon_offset; x + cut / 2 <= width; x += t.rail_mcon_pitch)
        cuts.push_back(centred(x, rail.y, cut, cut));
    return cuts;
}

}  // namespace agave
