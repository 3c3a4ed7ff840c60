#pragma once

#include <ostream>
#include <string>

#include "agave/cell.hpp"
#include "agave/layout.hpp"
#include "agave/template.hpp"

namespace agave {

// Magic's timestamp is fixed so that a rebuilt layout is byte for byte the same.
constexpr long kMagicTimestamp = 1700000000;

void write_lef_header(std::ostream& out, const std::string& what, const std::string& source);
void write_mag(std::ostream& out, const Layout& layout, const Cell& cell);
void write_lef(std::ostream& out, const Layout& layout, const Cell& cell, const Template& t);
void write_cdl(std::ostream& out, const Cell& cell);
void write_site_lef(std::ostream& out, const Template& t, const std::string& source);
void write_tracks(std::ostream& out, const Template& t, const std::string& source);
void write_make_tracks(std::ostream& out, const Template& t, const std::string& source);
void write_tapcell(std::ostream& out, const Template& t, const std::string& source);
void write_pdn(std::ostream& out, const Template& t, const std::string& source);

// li1 labels on the probe nets, which benches reach under a layout fault
void label_probes(Layout& layout, const Cell& cell);

}  // namespace agave
