#pragma once

#include "agave/cell.hpp"
#include "agave/layout.hpp"
#include "agave/template.hpp"

namespace agave {

// rails, wells, marker hints, devices and pin stripes of one cell
Layout place(const Cell& cell, const Template& t);

}  // namespace agave
