#include "agave/build.hpp"

#include <sstream>
#include <utility>

#include "agave/placer.hpp"
#include "agave/search.hpp"
#include "agave/writers.hpp"

namespace agave {

BuiltCell build_cell(const std::string& path, const Template& t)
{
    BuiltCell built{load_cell(path, t), {}, {}, {}, {}};
    if (built.cell.searched()) {
        SearchResult found = search_layout(built.cell, t);
        built.cell = std::move(found.cell);
        built.layout = std::move(found.layout);
        built.report = found.report;
    } else {
        built.layout = place(built.cell, t);
        built.report = route(built.layout, t, {built.cell.clocks, built.cell.met1_tracks});
    }
    label_probes(built.layout, built.cell);

    std::ostringstream mag;
    std::ostringstream lef;
    write_mag(mag, built.layout, built.cell);
    write_lef(lef, built.layout, built.cell, t);
    built.mag = mag.str();
    built.lef = lef.str();
    return built;
}

std::string cdl_text(const Cell& cell)
{
    std::ostringstream cdl;
    write_cdl(cdl, cell);
    return cdl.str();
}

}  // namespace agave
