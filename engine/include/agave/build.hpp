#pragma once

#include <string>

#include "agave/cell.hpp"
#include "agave/layout.hpp"
#include "agave/router.hpp"
#include "agave/template.hpp"

namespace agave {

struct BuiltCell {
    Cell cell;
    Layout layout;
    RouteReport report;
    std::string mag;
    std::string lef;
};

// reads, places, routes and labels one cell, and writes its views to text
BuiltCell build_cell(const std::string& path, const Template& t);

std::string cdl_text(const Cell& cell);

}  // namespace agave
