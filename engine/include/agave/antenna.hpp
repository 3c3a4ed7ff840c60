#pragma once

#include <map>
#include <string>

#include "agave/layout.hpp"

namespace agave {

// areas in square database units, 25e-6 um2 each
using Area = long long;

struct AntennaAreas {
    std::map<std::string, Area> gate;
    std::map<std::string, Area> diffusion;
};

// The gate area of a net is its poly over diffusion. Its diffusion area is
// the source and drain diffusion, the diffusion less poly, in the pieces
// whose contacts are on the net. A piece without a contact, between two
// series devices, belongs to no net.
AntennaAreas antenna_areas(const Layout& layout);

// um2 with six decimals, as the kit's LEF gives antenna areas
std::string format_area(Area area);

}  // namespace agave
