#pragma once

#include <stdexcept>
#include <string>

#include "agave/layout.hpp"
#include "agave/template.hpp"

namespace agave {

class RouteError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Whole grid steps that keep a node's shape the spacing rule clear of another
// net's shape, for a shape reaching `half` from the node.
Coord clearance_steps(Coord spacing, Coord half, Coord grid);

struct RouteReport {
    int nets = 0;
    int rip_ups = 0;
    int met1_tracks = 0;
};

// Joins the li1 and met1 pieces of every net with a Lee wave expansion on the
// template's grid. Throws RouteError naming the cell and net when one fails,
// and leaves the layout unchanged then.
RouteReport route(Layout& layout, const Template& t);

}  // namespace agave
