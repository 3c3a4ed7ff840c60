#pragma once

#include <string>
#include <vector>

#include "agave/geometry.hpp"
#include "agave/template.hpp"

namespace agave {

extern const char* const kGround;
extern const char* const kPower;
extern const char* const kSubstrate;
extern const char* const kWell;

bool is_supply(const std::string& port);

// VGND and VNB carry USE GROUND, VPWR and VPB USE POWER
bool is_ground(const std::string& port);

// VGND runs along the bottom edge and VPWR along the top edge
bool is_rail(const std::string& port);
struct Rail {
    std::string net;
    Coord y = 0;
};
std::vector<Rail> rails(const Template& t);

Rect rail_met1(const Template& t, const Rail& rail, Coord width);
Rect rail_li1(const Template& t, const Rail& rail, Coord width);
std::vector<Rect> rail_mcons(const Template& t, const Rail& rail, Coord width);

}  // namespace agave
