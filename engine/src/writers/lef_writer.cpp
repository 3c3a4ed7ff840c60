#include <algorithm>
#include <set>
#include <stdexcept>

#include "agave/antenna.hpp"
#include "agave/supplies.hpp"
#include "agave/writers.hpp"

namespace agave {

namespace {

struct Conductors {
    std::vector<Rect> li1;
    std::vector<Rect> mcon;
    std::vector<Rect> met1;

    void add(const Shape& s)
    {
        if (s.layer == Layer::li1)
            li1.push_back(s.rect);
        else if (s.layer == Layer::mcon)
            mcon.push_back(s.rect);
        else if (s.layer == Layer::met1)
            met1.push_back(s.rect);
    }
};

void rect_line(std::ostream& out, const Rect& r)
{
    out << "        RECT " << format_um(r.x1) << " " << format_um(r.y1) << " " << format_um(r.x2) << " "
        << format_um(r.y2) << " ;\n";
}

void rects(std::ostream& out, const char* layer, const std::vector<Rect>& list)
{
    if (list.empty())
        return;
    out << "      LAYER " << layer << " ;\n";
    for (const Rect& r : merge(list))
        rect_line(out, r);
}

// Cuts are written one by one, since merged cuts would read as one wide cut.
// A cut drawn twice at one place is written once.
void cuts(std::ostream& out, const char* layer, std::vector<Rect> list)
{
    if (list.empty())
        return;
    std::sort(list.begin(), list.end());
    list.erase(std::unique(list.begin(), list.end()), list.end());
    out << "      LAYER " << layer << " ;\n";
    for (const Rect& r : list)
        rect_line(out, r);
}

void write_conductors(std::ostream& out, const Conductors& c)
{
    rects(out, "li1", c.li1);
    cuts(out, "mcon", c.mcon);
    rects(out, "met1", c.met1);
}

Conductors conductors_of(const Layout& layout, const std::string& net)
{
    Conductors c;
    for (const Shape& s : layout.shapes)
        if (s.net == net)
            c.add(s);
    return c;
}

// ANTENNAGATEAREA and ANTENNADIFFAREA of the areas that the pin's net reaches
void antenna(std::ostream& out, const AntennaAreas& areas, const std::string& cell, const std::string& pin)
{
    const auto gate = areas.gate.find(pin);
    const auto diffusion = areas.diffusion.find(pin);
    if (gate == areas.gate.end() && diffusion == areas.diffusion.end())
        throw std::logic_error(cell + ": pin " + pin + " reaches no gate and no diffusion");
    if (gate != areas.gate.end())
        out << "    ANTENNAGATEAREA " << format_area(gate->second) << " ;\n";
    if (diffusion != areas.diffusion.end())
        out << "    ANTENNADIFFAREA " << format_area(diffusion->second) << " ;\n";
}

}  // namespace

void write_lef_header(std::ostream& out, const std::string& what, const std::string& source)
{
    out << "# " << what << " written by agave from " << source << "\n";
    out << "VERSION 5.7 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n";
}

void write_lef(std::ostream& out, const Layout& layout, const Cell& cell, const Template& t)
{
    write_lef_header(out, cell.name, cell.source);
    out << "MACRO " << cell.name << "\n";
    out << "  CLASS " << (cell.kind == CellKind::tap ? "CORE WELLTAP" : cell.kind == CellKind::fill ? "CORE SPACER" : "CORE")
        << " ;\n";
    out << "  FOREIGN " << cell.name << " ;\n";
    out << "  ORIGIN 0.000 0.000 ;\n";
    out << "  SIZE " << format_um(layout.width) << " BY " << format_um(layout.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << t.site << " ;\n";

    const AntennaAreas areas = antenna_areas(layout);
    const std::vector<std::string> ports = cell.ports();
    for (const std::string& port : ports) {
        out << "  PIN " << port << "\n";
        if (const Pin* pin = cell.pin(port)) {
            out << "    DIRECTION " << (pin->direction == Direction::input ? "INPUT" : "OUTPUT") << " ;\n";
            out << "    USE SIGNAL ;\n";
            antenna(out, areas, cell.name, port);
            out << "    PORT\n";
            write_conductors(out, conductors_of(layout, port));
        } else {
            out << "    DIRECTION INOUT ;\n";
            out << "    USE " << (is_ground(port) ? "GROUND" : "POWER") << " ;\n";
            if (is_rail(port))
                out << "    SHAPE ABUTMENT ;\n";
            out << "    PORT\n";
            if (is_rail(port))
                write_conductors(out, conductors_of(layout, port));
            else if (port == kSubstrate)
                rects(out, "pwell", layout.rects(Layer::pwell));
            else
                rects(out, "nwell", layout.rects(Layer::nwell));
        }
        out << "    END\n";
        out << "  END " << port << "\n";
    }

    // the inner nets
    const std::set<std::string> named(ports.begin(), ports.end());
    Conductors inner;
    for (const Shape& s : layout.shapes)
        if (!named.count(s.net))
            inner.add(s);
    if (!inner.li1.empty() || !inner.mcon.empty() || !inner.met1.empty()) {
        out << "  OBS\n";
        write_conductors(out, inner);
        out << "  END\n";
    }
    out << "END " << cell.name << "\n";
    out << "END LIBRARY\n";
}

}  // namespace agave
