#include <set>

#include "agave/writers.hpp"

namespace agave {

namespace {

void rects(std::ostream& out, const char* layer, const std::vector<Rect>& list)
{
    if (list.empty())
        return;
    out << "      LAYER " << layer << " ;\n";
    for (const Rect& r : merge(list))
        out << "        RECT " << format_um(r.x1) << " " << format_um(r.y1) << " " << format_um(r.x2) << " "
            << format_um(r.y2) << " ;\n";
}

void header(std::ostream& out, const std::string& what, const std::string& source)
{
    out << "# " << what << " written by agave from " << source << "\n";
    out << "VERSION 5.7 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n";
}

}  // namespace

void write_lef(std::ostream& out, const Layout& layout, const Cell& cell, const Template& t)
{
    header(out, cell.name, cell.source);
    out << "MACRO " << cell.name << "\n";
    out << "  CLASS " << (cell.kind == CellKind::tap ? "CORE WELLTAP" : cell.kind == CellKind::fill ? "CORE SPACER" : "CORE")
        << " ;\n";
    out << "  FOREIGN " << cell.name << " ;\n";
    out << "  ORIGIN 0.000 0.000 ;\n";
    out << "  SIZE " << format_um(layout.width) << " BY " << format_um(layout.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << t.site << " ;\n";

    std::set<std::string> signal;
    for (const std::string& port : cell.ports()) {
        out << "  PIN " << port << "\n";
        const Pin* pin = cell.pin(port);
        if (pin) {
            signal.insert(port);
            out << "    DIRECTION " << (pin->direction == Direction::input ? "INPUT" : "OUTPUT") << " ;\n";
            out << "    USE SIGNAL ;\n";
            out << "    PORT\n";
            rects(out, "li1", layout.rects(Layer::li1, port));
            rects(out, "met1", layout.rects(Layer::met1, port));
        } else {
            const bool ground = port == "VGND" || port == "VNB";
            out << "    DIRECTION INOUT ;\n";
            out << "    USE " << (ground ? "GROUND" : "POWER") << " ;\n";
            if (port == "VGND" || port == "VPWR")
                out << "    SHAPE ABUTMENT ;\n";
            out << "    PORT\n";
            if (port == "VGND" || port == "VPWR") {
                const Coord y = port == "VGND" ? 0 : layout.height;
                rects(out, "met1", {{0, y - t.rail_met1_width / 2, layout.width, y + t.rail_met1_width / 2}});
            } else if (port == "VNB") {
                rects(out, "pwell", layout.rects(Layer::pwell));
            } else {
                rects(out, "nwell", layout.rects(Layer::nwell));
            }
        }
        out << "    END\n";
        out << "  END " << port << "\n";
    }

    std::vector<Rect> li;
    std::vector<Rect> met1;
    for (const Shape& s : layout.shapes) {
        if (signal.count(s.net))
            continue;
        if (s.layer == Layer::li1)
            li.push_back(s.rect);
        if (s.layer == Layer::met1) {
            const bool rail = s.rect.x1 == 0 && s.rect.x2 == layout.width &&
                              s.rect.height() == t.rail_met1_width && (s.net == "VGND" || s.net == "VPWR");
            if (!rail)
                met1.push_back(s.rect);
        }
    }
    if (!li.empty() || !met1.empty()) {
        out << "  OBS\n";
        rects(out, "li1", li);
        rects(out, "met1", met1);
        out << "  END\n";
    }
    out << "END " << cell.name << "\n";
    out << "END LIBRARY\n";
}

void write_site_lef(std::ostream& out, const Template& t, const std::string& source)
{
    header(out, t.site, source);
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

void write_cdl(std::ostream& out, const Cell& cell)
{
    out << "* " << cell.name << " written by agave cdl from " << cell.source << "\n";
    const std::vector<std::string> ports = cell.ports();
    out << ".SUBCKT " << cell.name;
    for (const std::string& p : ports)
        out << " " << p;
    out << "\n";
    out << "*.PININFO";
    for (const std::string& p : ports) {
        const Pin* pin = cell.pin(p);
        out << " " << p << ":" << (pin && pin->direction == Direction::output ? "O" : "I");
    }
    out << "\n";
    for (const Device& d : cell.devices)
        out << "X" << d.name << " " << d.drain << " " << d.gate << " " << d.source << " " << d.body << " " << d.model
            << " w=" << format_um(d.w) << " l=" << format_um(d.l) << "\n";
    out << ".ENDS " << cell.name << "\n";
}

}  // namespace agave
