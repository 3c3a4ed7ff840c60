#pragma once

#include <map>
#include <string>
#include <vector>

#include "agave/geometry.hpp"

namespace agave {

// tracks of a layer above met1, at one pitch in both directions
struct LayerTracks {
    std::string layer;
    Coord pitch = 0;
    Coord offset = 0;
};

// power straps of the block's grid on a layer above met1
struct PowerStraps {
    std::string layer;
    Coord width = 0;
    Coord pitch = 0;
    Coord offset = 0;
};

struct Template {
    std::string source;

    Coord row_height = 0;
    std::string site;
    Coord site_width = 0;
    std::string site_class;
    std::string site_symmetry;

    Coord li1_pitch = 0;
    Coord li1_offset = 0;
    Coord met1_pitch = 0;
    Coord met1_offset = 0;
    std::vector<LayerTracks> upper_tracks;

    Coord rail_met1_width = 0;
    Coord rail_li1_width = 0;
    Coord rail_mcon_pitch = 0;
    Coord rail_mcon_offset = 0;

    Coord well_line = 0;
    Coord well_top = 0;
    Coord well_overhang = 0;

    Coord nmos_bottom = 0;
    Coord nmos_top = 0;
    Coord pmos_bottom = 0;
    Coord pmos_top = 0;
    Coord gate_contact = 0;
    Coord side_margin = 0;
    Coord pin_bottom = 0;
    Coord pin_top = 0;

    Coord hvi_overhang = 0;
    Coord hvi_bottom = 0;
    Coord hvi_top = 0;
    Coord hvntm_overhang = 0;
    Coord hvntm_bottom = 0;
    Coord hvntm_top = 0;
    Coord nsdm_bottom = 0;
    Coord nsdm_top = 0;
    Coord psdm_bottom = 0;
    Coord psdm_top = 0;
    Coord tap_psdm_bottom = 0;
    Coord tap_psdm_top = 0;
    Coord tap_nsdm_bottom = 0;
    Coord tap_nsdm_top = 0;
    Coord pwell_bottom = 0;
    Coord pwell_top = 0;

    int tap_sites = 0;
    Coord tap_inset = 0;
    Coord ptap_bottom = 0;
    Coord ptap_top = 0;
    Coord ntap_bottom = 0;
    Coord ntap_top = 0;
    Coord tap_distance = 0;
    Coord tap_row_pitch = 0;

    std::vector<PowerStraps> power_straps;

    Coord grid = 0;
    int retries = 0;

    std::map<std::string, Coord> rules;

    // a rule value by the kit's name; an unknown name is an error
    Coord rule(const std::string& name) const;

    Coord li1_track_x(int track) const { return li1_offset + track * li1_pitch; }
    Coord nmos_band() const { return nmos_top - nmos_bottom; }
    Coord pmos_band() const { return pmos_top - pmos_bottom; }

    // the widest row cell in sites, which fits between two taps of a row
    int most_row_sites() const { return tap_row_pitch / site_width - tap_sites; }
};

// the horizontal met1 tracks of a row whose wire keeps m1.2 from both rails
int free_met1_tracks(const Template& t);

// the rule names that the engine reads, each of which the template must give
const std::vector<std::string>& rule_names();

Template load_template(const std::string& path);

// the couplings that abutment and flipping rely on, and the lines that the
// rules fix, checked against the rule values
void check_template(const Template& t);

}  // namespace agave
