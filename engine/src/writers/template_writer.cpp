#include "agave/writers.hpp"

namespace agave {

void write_site_lef(std::ostream& out, const Template& t, const std::string& source)
{
    write_lef_header(out, t.site, source);
    out << "SITE " << t.site << "\n";
    out << "  CLASS " << t.site_class << " ;\n";
    out << "  SYMMETRY " << t.site_symmetry << " ;\n";
    out << "  SIZE " << format_um(t.site_width) << " BY " << format_um(t.row_height) << " ;\n";
    out << "END " << t.site << "\n";
    out << "END LIBRARY\n";
}

void write_tracks(std::ostream& out, const Template& t, const std::string& source)
{
    out << "# routing tracks written by agave from " << source << "\n";
    out << "li1 X " << format_um(t.li1_offset) << " " << format_um(t.li1_pitch) << "\n";
    out << "li1 Y " << format_um(t.met1_offset) << " " << format_um(t.met1_pitch) << "\n";
    out << "met1 X " << format_um(t.met1_offset) << " " << format_um(t.met1_pitch) << "\n";
    out << "met1 Y " << format_um(t.met1_offset) << " " << format_um(t.met1_pitch) << "\n";
}

namespace {

void make_tracks(std::ostream& out, const std::string& layer, Coord x_offset, Coord x_pitch, Coord y_offset,
                 Coord y_pitch)
{
    out << "make_tracks " << layer << " -x_offset " << format_um(x_offset) << " -x_pitch " << format_um(x_pitch)
        << " -y_offset " << format_um(y_offset) << " -y_pitch " << format_um(y_pitch) << "\n";
}

}  // namespace

void write_make_tracks(std::ostream& out, const Template& t, const std::string& source)
{
    out << "# track script written by agave from " << source << "\n";
    make_tracks(out, "li1", t.li1_offset, t.li1_pitch, t.met1_offset, t.met1_pitch);
    make_tracks(out, "met1", t.met1_offset, t.met1_pitch, t.met1_offset, t.met1_pitch);
    for (const LayerTracks& tracks : t.upper_tracks)
        make_tracks(out, tracks.layer, tracks.offset, tracks.pitch, tracks.offset, tracks.pitch);
}

void write_tapcell(std::ostream& out, const Template& t, const std::string& source)
{
    out << "# tap script written by agave from " << source << "\n";
    out << "tapcell -distance " << format_um(t.tap_distance) << " -tapcell_master $::env(TAP_CELL_NAME)\n";
}

void write_pdn(std::ostream& out, const Template& t, const std::string& source)
{
    out << "# power grid written by agave from " << source << "\n"
        << "\n"
        << "# Global connections skip instances marked dont_touch, so the mark is\n"
        << "# lifted while the supply pins are connected.\n"
        << "set kept {}\n"
        << "foreach inst [[ord::get_db_block] getInsts] {\n"
        << "  if {[$inst isDoNotTouch]} {\n"
        << "    lappend kept $inst\n"
        << "    $inst setDoNotTouch 0\n"
        << "  }\n"
        << "}\n"
        << "add_global_connection -net VPWR -pin_pattern {^VPWR$} -power\n"
        << "add_global_connection -net VPWR -pin_pattern {^VPB$}\n"
        << "add_global_connection -net VGND -pin_pattern {^VGND$} -ground\n"
        << "add_global_connection -net VGND -pin_pattern {^VNB$}\n"
        << "global_connect\n"
        << "foreach inst $kept {\n"
        << "  $inst setDoNotTouch 1\n"
        << "}\n"
        << "\n"
        << "set_voltage_domain -name CORE -power VPWR -ground VGND\n"
        << "define_pdn_grid -name grid -voltage_domains CORE -pins met5\n";
    out << "add_pdn_stripe -grid grid -layer met1 -width " << format_um(t.rail_met1_width) << " -followpins\n";
    for (const PowerStraps& straps : t.power_straps)
        out << "add_pdn_stripe -grid grid -layer " << straps.layer << " -width " << format_um(straps.width)
            << " -pitch " << format_um(straps.pitch) << " -offset " << format_um(straps.offset) << "\n";
    std::string below = "met1";
    for (const PowerStraps& straps : t.power_straps) {
        out << "add_pdn_connect -grid grid -layers {" << below << " " << straps.layer << "}\n";
        below = straps.layer;
    }
}

}  // namespace agave
