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

}  // namespace agave
