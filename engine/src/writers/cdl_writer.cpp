#include "agave/writers.hpp"

namespace agave {

// Fingers are written as the kit's CDL writes them, per-finger width with m,
// because sign-off's LVS multiplies by m and not by nf.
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
            << " m=" << d.nf << " w=" << format_um(d.finger_width()) << " l=" << format_um(d.l) << "\n";
    out << ".ENDS " << cell.name << "\n";
}

}  // namespace agave
