#include "agave/layout.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>

namespace agave {

std::vector<Rect> Layout::rects(Layer layer) const
{
    std::vector<Rect> out;
    for (const Shape& s : shapes)
        if (s.layer == layer)
            out.push_back(s.rect);
    return out;
}

std::vector<Rect> Layout::rects(Layer layer, const std::string& net) const
{
    std::vector<Rect> out;
    for (const Shape& s : shapes)
        if (s.layer == layer && s.net == net)
            out.push_back(s.rect);
    return out;
}

bool is_conductor(Layer layer)
{
    return layer == Layer::li1 || layer == Layer::met1 || layer == Layer::mcon;
}

namespace {

struct Placer {
    const Cell& cell;
    const Template& t;
    Layout out;

    void fail(const std::string& what) const { throw std::runtime_error(cell.name + ": " + what); }

    void add(Layer layer, const Rect& r, const std::string& net = "") { out.shapes.push_back({layer, r, net}); }

    void rails()
    {
        const Coord w = out.width;
        for (const auto& [net, y] : {std::pair<std::string, Coord>{"VGND", 0}, {"VPWR", out.height}}) {
            add(Layer::met1, {0, y - t.rail_met1_width / 2, w, y + t.rail_met1_width / 2}, net);
            add(Layer::li1, {0, y - t.rail_li1_width / 2, w, y + t.rail_li1_width / 2}, net);
            const Coord half = t.rule("mcon.1") / 2;
            Rect first;
            for (Coord x = t.rail_mcon_offset; x + half <= w; x += t.rail_mcon_pitch) {
                Rect cut = centred(x, y, t.rule("mcon.1"), t.rule("mcon.1"));
                if (first.empty())
                    first = cut;
                add(Layer::mcon, cut, net);
            }
            out.labels.push_back({Layer::met1, first, net, LabelKind::port});
        }
    }

    void wells_and_markers()
    {
        const Coord w = out.width;
        const Rect nwell{-t.well_overhang, t.well_line, w + t.well_overhang, t.well_top};
        add(Layer::nwell, nwell);
        out.hints["HVI"].push_back({-t.hvi_overhang, t.hvi_bottom, w + t.hvi_overhang, t.hvi_top});
        out.hints["HVNTM"].push_back({0, t.hvntm_bottom, w, t.hvntm_top});
        if (cell.kind == CellKind::tap) {
            out.hints["PSDM"].push_back({0, t.tap_psdm_bottom, w, t.tap_psdm_top});
            out.hints["NSDM"].push_back({0, t.tap_nsdm_bottom, w, t.tap_nsdm_top});
        } else {
            out.hints["NSDM"].push_back({0, t.nsdm_bottom, w, t.nsdm_top});
            out.hints["PSDM"].push_back({0, t.psdm_bottom, w, t.psdm_top});
        }
        if (cell.kind == CellKind::logic) {
            const Rect pwell{0, t.pwell_bottom, w, t.pwell_top};
            add(Layer::pwell, pwell);
            const Coord label = t.rule("mcon.1");
            const Coord x = t.rail_mcon_offset;
            out.labels.push_back({Layer::pwell, centred(x, (t.pwell_bottom + t.pwell_top) / 2, label, label), "VNB",
                                  LabelKind::port});
            out.labels.push_back({Layer::nwell, centred(x, out.height, label, label), "VPB", LabelKind::port});
        }
    }

    void ties()
    {
        const Coord w = out.width;
        const Coord cut = t.rule("licon.1");
        const Coord enclosure = t.rule("licon.7");
        const Rect ptap{t.tap_inset, t.ptap_bottom, w - t.tap_inset, t.ptap_top};
        const Rect ntap{t.tap_inset, t.ntap_bottom, w - t.tap_inset, t.ntap_top};
        add(Layer::ptap, ptap, "VGND");
        add(Layer::ntap, ntap, "VPWR");

        // contacts sit between the rail mcons, which share the li1 plane
        int placed = 0;
        for (Coord x = t.rail_mcon_offset + t.rail_mcon_pitch / 2; x + cut / 2 <= w; x += t.rail_mcon_pitch) {
            if (x - cut / 2 - enclosure < ptap.x1 || x + cut / 2 + enclosure > ptap.x2)
                continue;
            add(Layer::ptapc, centred(x, (ptap.y1 + ptap.y2) / 2, cut, cut), "VGND");
            add(Layer::ntapc, centred(x, (ntap.y1 + ntap.y2) / 2, cut, cut), "VPWR");
            ++placed;
        }
        if (placed == 0)
            fail("no tap contact fits between the rail mcons");
    }

    bool contacted(const std::string& net, int junctions) const
    {
        if (std::find(cell.nets.begin(), cell.nets.end(), net) == cell.nets.end())
            return true;
        if (std::find(cell.probes.begin(), cell.probes.end(), net) != cell.probes.end())
            return true;
        for (const Column& c : cell.columns)
            if (c.gate == net)
                return true;
        return junctions > 1;
    }

    void devices()
    {
        const int n = static_cast<int>(cell.columns.size());
        const Coord cut = t.rule("licon.1");
        const Coord to_gate = t.rule("licon.11");
        const Coord end = std::max(to_gate + cut + t.rule("licon.5a"), t.rule("poly.7"));

        std::vector<Coord> length(n);
        for (int i = 0; i < n; ++i) {
            const Column& c = cell.columns[i];
            Coord l = 0;
            for (const auto* f : {&c.nmos, &c.pmos}) {
                if (!*f)
                    continue;
                const Coord dl = cell.device((*f)->device).l;
                if (l && dl != l)
                    fail("column " + std::to_string(i + 1) + " has two gate lengths");
                l = dl;
            }
            length[i] = l;
        }

        // count the junctions of each diffusion net, shared ones once
        std::map<std::string, int> junctions;
        for (int row = 0; row < 2; ++row) {
            for (int i = 0; i < n; ++i) {
                const auto& f = row == 0 ? cell.columns[i].nmos : cell.columns[i].pmos;
                if (!f)
                    continue;
                const auto& prev = i > 0 ? (row == 0 ? cell.columns[i - 1].nmos : cell.columns[i - 1].pmos)
                                         : std::optional<Finger>();
                if (!(prev && prev->right == f->left))
                    ++junctions[f->left];
                ++junctions[f->right];
            }
        }

        // gate pitch from the tighter of the two rows
        const Coord pad = cut + 2 * t.rule("licon.8a");
        std::vector<Coord> x(n);
        std::vector<bool> shared_n(n, false), shared_p(n, false);
        x[0] = 0;
        for (int i = 1; i < n; ++i) {
            const Coord half = length[i - 1] / 2 + length[i] / 2;
            Coord pitch = std::max(half + t.rule("poly.2"), pad + t.rule("poly.2"));
            for (int row = 0; row < 2; ++row) {
                const auto& a = row == 0 ? cell.columns[i - 1].nmos : cell.columns[i - 1].pmos;
                const auto& b = row == 0 ? cell.columns[i].nmos : cell.columns[i].pmos;
                if (!a || !b)
                    continue;
                if (a->right == b->left) {
                    (row == 0 ? shared_n : shared_p)[i] = true;
                    if (contacted(a->right, junctions[a->right]))
                        pitch = std::max(pitch, half + 2 * to_gate + cut);
                } else {
                    pitch = std::max(pitch, half + 2 * end + t.rule("diff/tap.15a"));
                }
            }
            x[i] = x[i - 1] + pitch;
        }
        const Coord left = t.side_margin + end + length[0] / 2;
        const Coord span = x[n - 1] + length[0] / 2 + length[n - 1] / 2 + 2 * end + 2 * t.side_margin;
        if (span > out.width)
            fail("columns need " + format_um(span) + " um but " + std::to_string(cell.sites) + " sites give " +
                 format_um(out.width) + " um");
        const Coord shift = left + (out.width - span) / 2;
        for (Coord& v : x)
            v += shift;

        // fingers, contacts and pads, row by row
        for (int row = 0; row < 2; ++row) {
            const bool nmos = row == 0;
            const Layer diff = nmos ? Layer::ndiff : Layer::pdiff;
            const Layer contact = nmos ? Layer::ndiffc : Layer::pdiffc;
            const auto& shared = nmos ? shared_n : shared_p;
            auto span_of = [&](Coord w) {
                return nmos ? std::pair<Coord, Coord>{t.nmos_bottom, t.nmos_bottom + w}
                            : std::pair<Coord, Coord>{t.pmos_top - w, t.pmos_top};
            };
            for (int i = 0; i < n; ++i) {
                const auto& f = nmos ? cell.columns[i].nmos : cell.columns[i].pmos;
                if (!f)
                    continue;
                const Device& d = cell.device(f->device);
                const auto [y1, y2] = span_of(d.finger_width());
                const bool joined_left = shared[i];
                const bool joined_right = i + 1 < n && shared[i + 1];
                const Coord x1 = joined_left ? (x[i - 1] + x[i]) / 2 : x[i] - length[i] / 2 - end;
                const Coord x2 = joined_right ? (x[i] + x[i + 1]) / 2 : x[i] + length[i] / 2 + end;
                add(diff, {x1, y1, x2, y2}, "");

                auto contact_stack = [&](Coord cx, const std::string& net, Coord top_w) {
                    const auto [sy1, sy2] = span_of(top_w);
                    const Coord pitch = cut + t.rule("licon.2");
                    const Coord room = sy2 - sy1 - 2 * t.rule("licon.5c");
                    const int cuts = std::max(1, static_cast<int>((room + t.rule("licon.2")) / pitch));
                    const Coord stack = cuts * cut + (cuts - 1) * t.rule("licon.2");
                    const Coord base = sy1 + (sy2 - sy1 - stack) / 2;
                    for (int k = 0; k < cuts; ++k)
                        add(contact, {cx - cut / 2, base + k * pitch, cx + cut / 2, base + k * pitch + cut}, net);
                    add(Layer::li1,
                        {cx - t.rule("li.1") / 2, base - t.rule("li.5"), cx + t.rule("li.1") / 2,
                         base + stack + t.rule("li.5")},
                        net);
                };

                if (!joined_left)
                    contact_stack(x[i] - length[i] / 2 - to_gate - cut / 2, f->left, d.finger_width());
                if (joined_right) {
                    const auto& g = nmos ? cell.columns[i + 1].nmos : cell.columns[i + 1].pmos;
                    if (contacted(f->right, junctions[f->right]))
                        contact_stack((x[i] + x[i + 1]) / 2, f->right,
                                      std::min(d.finger_width(), cell.device(g->device).finger_width()));
                } else {
                    contact_stack(x[i] + length[i] / 2 + to_gate + cut / 2, f->right, d.finger_width());
                }
            }
        }

        // gates with their contacts in the gap between the bands
        for (int i = 0; i < n; ++i) {
            const Column& c = cell.columns[i];
            const Coord gc = t.gate_contact;
            Coord y1 = gc - cut / 2 - t.rule("licon.8");
            Coord y2 = gc + cut / 2 + t.rule("licon.8");
            if (c.nmos)
                y1 = std::min(y1, t.nmos_bottom - t.rule("poly.8"));
            if (c.pmos)
                y2 = std::max(y2, t.pmos_top + t.rule("poly.8"));
            add(Layer::poly, {x[i] - length[i] / 2, y1, x[i] + length[i] / 2, y2}, c.gate);
            add(Layer::polycont, centred(x[i], gc, cut, cut), c.gate);
            add(Layer::li1,
                {x[i] - t.rule("li.1") / 2, gc - cut / 2 - t.rule("li.5"), x[i] + t.rule("li.1") / 2,
                 gc + cut / 2 + t.rule("li.5")},
                c.gate);
        }
    }

    void pins()
    {
        for (const Pin& p : cell.pins) {
            const Coord x = t.li1_track_x(p.track);
            const Rect stripe{x - t.rule("li.1") / 2, p.bottom, x + t.rule("li.1") / 2, p.top};
            add(Layer::li1, stripe, p.name);
            out.labels.push_back({Layer::li1, stripe, p.name, LabelKind::port});
        }
    }

    void check_spacing() const
    {
        const Coord space = t.rule("li.3");
        for (size_t i = 0; i < out.shapes.size(); ++i) {
            const Shape& a = out.shapes[i];
            if (a.layer != Layer::li1)
                continue;
            for (size_t j = i + 1; j < out.shapes.size(); ++j) {
                const Shape& b = out.shapes[j];
                if (b.layer != Layer::li1 || a.net == b.net)
                    continue;
                if (gap(a.rect, b.rect) < space || a.rect.overlaps(b.rect))
                    fail("li1 of net " + a.net + " and net " + b.net + " stand closer than li.3");
            }
        }
    }
};

}  // namespace

Layout place(const Cell& cell, const Template& t)
{
    Placer p{cell, t, {}};
    p.out.cell = cell.name;
    p.out.source = cell.source;
    p.out.site = t.site;
    p.out.width = cell.sites * t.site_width;
    p.out.height = t.row_height;
    p.rails();
    p.wells_and_markers();
    if (cell.kind == CellKind::tap)
        p.ties();
    if (cell.kind == CellKind::logic) {
        p.devices();
        p.pins();
    }
    p.check_spacing();
    return p.out;
}

}  // namespace agave
