#include "agave/placer.hpp"

#include <algorithm>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "agave/supplies.hpp"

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

constexpr Polarity kRows[] = {Polarity::nmos, Polarity::pmos};

const std::optional<Finger>& finger_in(const Column& column, Polarity row)
{
    return row == Polarity::nmos ? column.nmos : column.pmos;
}

// nmos fingers sit on the bottom of their band and pmos fingers on its top
std::pair<Coord, Coord> finger_span(const Template& t, Polarity row, Coord width)
{
    if (row == Polarity::nmos)
        return {t.nmos_bottom, t.nmos_bottom + width};
    return {t.pmos_top - width, t.pmos_top};
}

// Each gate of a split column is contacted in its own band, the nmos cut
// above its finger and the pmos cut below its own. A cut stands off its
// finger by the poly contact's rule to that diffusion, licon.14 to n and
// licon.9 to p, and far enough that its li1 pad keeps li.3 to the li1 of
// the finger's contact stacks, which runs li.5 past a cut standing licon.5c
// inside the finger. The poly piece runs licon.8 past the cut, and at least
// poly.8 past the finger.
struct SplitReach {
    Coord cut = 0;   // finger edge to the near edge of the cut
    Coord poly = 0;  // finger edge to the end of the poly piece
    Coord pad = 0;   // finger edge to the far edge of the li1 pad
};

// A split column's li1 pad lies across its column: licon.1 plus li.5 at each
// end wide and li.1 high, the pad of a shared gate turned flat, so that the
// pads of the two stacked cuts need no more than the poly cut between them.
Coord split_pad_width(const Template& t) { return t.rule("licon.1") + 2 * t.rule("li.5"); }
Coord split_pad_height(const Template& t) { return std::max(t.rule("li.1"), t.rule("licon.1")); }

Coord contact_to_diffusion(const Template& t, Polarity row)
{
    return t.rule(row == Polarity::nmos ? "licon.14" : "licon.9");
}

SplitReach split_reach(const Template& t, Polarity row)
{
    const Coord cut = t.rule("licon.1");
    const Coord pad_over = (split_pad_height(t) - cut) / 2;
    const Coord stack_li = t.rule("li.5") - t.rule("licon.5c");
    SplitReach r;
    r.cut = std::max(contact_to_diffusion(t, row), stack_li + t.rule("li.3") + pad_over);
    r.poly = std::max(t.rule("poly.8"), r.cut + cut + t.rule("licon.8"));
    r.pad = r.cut + cut + pad_over;
    return r;
}

struct Placer {
    const Cell& cell;
    const Template& t;
    Layout out;

    // gate length and gate centre of each column, left to right
    std::vector<Coord> length;
    std::vector<Coord> x;

    // junctions of each diffusion net, a shared diffusion counted once
    std::map<std::string, int> junctions;

    Placer(const Cell& cell, const Template& t) : cell(cell), t(t)
    {
        out.cell = cell.name;
        out.source = cell.source;
        out.site = t.site;
        out.width = cell.sites * t.site_width;
        out.height = t.row_height;
    }

    void fail(const std::string& what) const { throw std::runtime_error(cell.name + ": " + what); }

    void add(Layer layer, const Rect& r, const std::string& net = "") { out.shapes.push_back({layer, r, net}); }

    int columns() const { return static_cast<int>(cell.columns.size()); }

    void rails()
    {
        for (const Rail& rail : agave::rails(t)) {
            add(Layer::met1, rail_met1(t, rail, out.width), rail.net);
            add(Layer::li1, rail_li1(t, rail, out.width), rail.net);
            const std::vector<Rect> cuts = rail_mcons(t, rail, out.width);
            for (const Rect& cut : cuts)
                add(Layer::mcon, cut, rail.net);

            // the template puts a rail mcon in every site
            out.labels.push_back({Layer::met1, cuts.front(), rail.net, LabelKind::port});
        }
    }

    void wells_and_markers()
    {
        const Coord w = out.width;
        const Rect nwell{-t.well_overhang, t.well_line, w + t.well_overhang, t.well_top};
        add(Layer::nwell, nwell);
        out.hints["HVI"].push_back({-t.hvi_overhang, t.hvi_bottom, w + t.hvi_overhang, t.hvi_top});
        out.hints["HVNTM"].push_back({-t.hvntm_overhang, t.hvntm_bottom, w + t.hvntm_overhang, t.hvntm_top});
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
            out.labels.push_back({Layer::pwell, centred(x, (t.pwell_bottom + t.pwell_top) / 2, label, label),
                                  kSubstrate, LabelKind::port});
            out.labels.push_back({Layer::nwell, centred(x, out.height, label, label), kWell, LabelKind::port});
        }
    }

    void ties()
    {
        const Coord w = out.width;
        const Coord cut = t.rule("licon.1");
        const Coord enclosure = t.rule("licon.7");
        const Rect ptap{t.tap_inset, t.ptap_bottom, w - t.tap_inset, t.ptap_top};
        const Rect ntap{t.tap_inset, t.ntap_bottom, w - t.tap_inset, t.ntap_top};
        add(Layer::ptap, ptap, kGround);
        add(Layer::ntap, ntap, kPower);

        // contacts sit between the rail mcons, which share the li1 plane
        int placed = 0;
        for (Coord x = t.rail_mcon_offset + t.rail_mcon_pitch / 2; x + cut / 2 <= w; x += t.rail_mcon_pitch) {
            if (x - cut / 2 - enclosure < ptap.x1 || x + cut / 2 + enclosure > ptap.x2)
                continue;
            add(Layer::ptapc, centred(x, (ptap.y1 + ptap.y2) / 2, cut, cut), kGround);
            add(Layer::ntapc, centred(x, (ntap.y1 + ntap.y2) / 2, cut, cut), kPower);
            ++placed;
        }
        if (placed == 0)
            fail("no tap contact fits between the rail mcons");
    }

    void devices()
    {
        check_splits();
        gate_lengths();
        count_junctions();
        column_positions();
        for (Polarity row : kRows)
            fingers(row);
        gates();
        notch_psdm();
    }

    // whether column i shares its left diffusion with column i - 1
    bool joined(int i, Polarity row) const
    {
        if (i <= 0 || i >= columns())
            return false;
        const auto& left = finger_in(cell.columns[i - 1], row);
        const auto& right = finger_in(cell.columns[i], row);
        return left && right && left->right == right->left;
    }

    // a diffusion net that only joins two devices goes without a contact
    bool contacted(const std::string& net) const
    {
        if (std::find(cell.nets.begin(), cell.nets.end(), net) == cell.nets.end())
            return true;
        if (std::find(cell.probes.begin(), cell.probes.end(), net) != cell.probes.end())
            return true;
        for (const Column& c : cell.columns)
            for (Polarity row : kRows)
                if (const std::string* gate = cell.gate(c, row); gate && *gate == net)
                    return true;
        const auto found = junctions.find(net);
        return found != junctions.end() && found->second > 1;
    }

    // diffusion past an unshared gate edge, for its contact or for poly.7
    Coord diffusion_end() const
    {
        return std::max(t.rule("licon.11") + t.rule("licon.1") + t.rule("licon.5a"), t.rule("poly.7"));
    }

    // a split column needs room for its two gate contacts between its fingers
    void check_splits() const
    {
        const Coord limit = split_finger_limit(t);
        for (int i = 0; i < columns(); ++i) {
            const Column& c = cell.columns[i];
            if (!cell.split(c))
                continue;
            const Coord wn = finger_width(i, Polarity::nmos);
            const Coord wp = finger_width(i, Polarity::pmos);
            if (wn + wp > limit)
                fail("column " + std::to_string(i + 1) + " splits its gate between " + *cell.gate(c, Polarity::nmos) +
                     " and " + *cell.gate(c, Polarity::pmos) + ", and its fingers of " + format_um(wn) + " and " +
                     format_um(wp) + " um add up to " + format_um(wn + wp) + " um, over the " + format_um(limit) +
                     " um that leave room for its two gate contacts");
        }
    }

    void gate_lengths()
    {
        for (int i = 0; i < columns(); ++i) {
            Coord l = 0;
            for (Polarity row : kRows) {
                const auto& f = finger_in(cell.columns[i], row);
                if (!f)
                    continue;
                const Coord dl = cell.device(f->device).l;
                if (l && dl != l)
                    fail("column " + std::to_string(i + 1) + " has two gate lengths");
                l = dl;
            }
            length.push_back(l);
        }
    }

    void count_junctions()
    {
        for (Polarity row : kRows) {
            for (int i = 0; i < columns(); ++i) {
                const auto& f = finger_in(cell.columns[i], row);
                if (!f)
                    continue;
                if (!joined(i, row))
                    ++junctions[f->left];
                ++junctions[f->right];
            }
        }
    }

    // Whether columns i - 1 and i share a diffusion of two widths. The wider
    // finger's diffusion then runs over its whole width at least poly.7 past
    // its gate, and to the midpoint where spare room lies between the columns,
    // and steps down at least poly.4 short of the narrower gate.
    bool step(int i, Polarity row) const
    {
        return joined(i, row) && finger_width(i - 1, row) != finger_width(i, row);
    }

    Coord finger_width(int i, Polarity row) const
    {
        return cell.device(finger_in(cell.columns[i], row)->device).finger_width();
    }

    // gate pitch from column i - 1 to column i, the larger need of the two rows
    Coord column_pitch(int i) const
    {
        const Coord cut = t.rule("licon.1");
        const Coord half = length[i - 1] / 2 + length[i] / 2;
        const Coord pad = cut + 2 * t.rule("licon.8a");
        Coord pitch = std::max(half, pad) + t.rule("poly.2");
        for (Polarity row : kRows) {
            const auto& f = finger_in(cell.columns[i], row);
            if (!f || !finger_in(cell.columns[i - 1], row))
                continue;
            if (!joined(i, row)) {
                pitch = std::max(pitch, half + 2 * diffusion_end() + t.rule("diff/tap.15a"));
                continue;
            }
            if (contacted(f->left))
                pitch = std::max(pitch, half + 2 * t.rule("licon.11") + cut);
            if (step(i, row))
                pitch = std::max(pitch, half + t.rule("poly.7") + t.rule("poly.4"));
        }

        // gate pads side by side keep li.3, each centred as gates() draws it
        pitch = std::max(pitch, (pad_width(i - 1) + 1) / 2 + pad_width(i) / 2 + t.rule("li.3"));

        // a split column's gate contact stands in its band, beside the
        // diffusion of a neighbour whose finger is wider
        for (Polarity row : kRows) {
            for (const auto& [own, other] : {std::pair{i - 1, i}, {i, i - 1}}) {
                if (!cell.split(cell.columns[own]) || !finger_in(cell.columns[other], row) ||
                    finger_width(other, row) <= finger_width(own, row))
                    continue;
                const Coord past = joined(i, row) ? t.rule("poly.7") : diffusion_end();
                pitch = std::max(pitch, length[other] / 2 + past + (cut + 1) / 2 + contact_to_diffusion(t, row));
            }
        }
        return pitch;
    }

    Coord pad_width(int i) const
    {
        return cell.split(cell.columns[i]) ? split_pad_width(t) : t.rule("li.1");
    }

    // columns at their pitches plus any spare room, centred in the cell
    void column_positions()
    {
        const int n = columns();
        x.assign(n, 0);
        for (int i = 1; i < n; ++i)
            x[i] = x[i - 1] + column_pitch(i) + cell.columns[i].room;

        const Coord end = diffusion_end();
        const Coord span = x[n - 1] + length[0] / 2 + length[n - 1] / 2 + 2 * end + 2 * t.side_margin;
        if (span > out.width)
            fail("columns need " + format_um(span) + " um but " + std::to_string(cell.sites) + " sites give " +
                 format_um(out.width) + " um");
        const Coord shift = t.side_margin + end + length[0] / 2 + (out.width - span) / 2;
        for (Coord& v : x)
            v += shift;
    }

    // diffusion of each finger with its contact stacks
    void fingers(Polarity row)
    {
        const Layer diffusion = row == Polarity::nmos ? Layer::ndiff : Layer::pdiff;
        const Coord end = diffusion_end();
        const Coord to_cut = t.rule("licon.11") + t.rule("licon.1") / 2;
        for (int i = 0; i < columns(); ++i) {
            const auto& f = finger_in(cell.columns[i], row);
            if (!f)
                continue;
            const Device& d = cell.device(f->device);
            const auto [y1, y2] = finger_span(t, row, d.finger_width());
            const bool joined_left = joined(i, row);
            const bool joined_right = joined(i + 1, row);
            Coord x1 = joined_left ? (x[i - 1] + x[i]) / 2 : x[i] - length[i] / 2 - end;
            Coord x2 = joined_right ? (x[i] + x[i + 1]) / 2 : x[i] + length[i] / 2 + end;
            if (step(i, row) && finger_width(i - 1, row) < d.finger_width())
                x1 = std::min(x1, x[i] - length[i] / 2 - t.rule("poly.7"));
            if (step(i + 1, row) && finger_width(i + 1, row) < d.finger_width())
                x2 = std::max(x2, x[i] + length[i] / 2 + t.rule("poly.7"));
            add(diffusion, {x1, y1, x2, y2});

            if (!joined_left)
                contact_stack(row, x[i] - length[i] / 2 - to_cut, f->left, d);
            if (!joined_right) {
                contact_stack(row, x[i] + length[i] / 2 + to_cut, f->right, d);
            } else if (contacted(f->right)) {
                // the narrower finger bounds a shared stack
                const Device& next = cell.device(finger_in(cell.columns[i + 1], row)->device);
                contact_stack(row, (x[i] + x[i + 1]) / 2, f->right,
                              next.finger_width() < d.finger_width() ? next : d);
            }
        }
    }

    // Centre the cuts in the window that keeps them licon.5c inside the
    // finger and keeps their li1, which runs li.5 past the end cuts, li.3
    // from the rail li1. Centred in the finger alone, a pmos stack's li1 comes
    // within li.3 of VPWR at some widths.
    void contact_stack(Polarity row, Coord cx, const std::string& net, const Device& device)
    {
        const Coord cut = t.rule("licon.1");
        const Coord space = t.rule("licon.2");
        const Coord end = t.rule("li.5");
        const auto [y1, y2] = finger_span(t, row, device.finger_width());
        Coord bottom = y1 + t.rule("licon.5c");
        Coord top = y2 - t.rule("licon.5c");
        for (const Rail& rail : agave::rails(t)) {
            const Rect li1 = rail_li1(t, rail, out.width);
            const bool above = 2 * rail.y > y1 + y2;
            if (above)
                top = std::min(top, li1.y1 - t.rule("li.3") - end);
            else
                bottom = std::max(bottom, li1.y2 + t.rule("li.3") + end);
        }
        const Coord room = top - bottom;
        if (room < cut)
            fail("device " + device.name + " has no room for a diffusion contact: its " +
                 format_um(device.finger_width()) + " um finger leaves " + format_um(room) +
                 " um inside licon.5c and clear of the rail li1, under licon.1 of " + format_um(cut) + " um");

        const int cuts = (room + space) / (cut + space);
        const Coord stack = cuts * cut + (cuts - 1) * space;
        const Coord base = bottom + (room - stack) / 2;
        const Layer contact = row == Polarity::nmos ? Layer::ndiffc : Layer::pdiffc;
        for (int k = 0; k < cuts; ++k) {
            const Coord y = base + k * (cut + space);
            add(contact, {cx - cut / 2, y, cx + cut / 2, y + cut}, net);
        }
        add(Layer::li1, {cx - t.rule("li.1") / 2, base - end, cx + t.rule("li.1") / 2, base + stack + end}, net);
    }

    // gates with their contacts in the gap between the bands
    void gates()
    {
        const Coord cut = t.rule("licon.1");
        const Coord gc = t.gate_contact;
        for (int i = 0; i < columns(); ++i) {
            const Column& c = cell.columns[i];
            if (cell.split(c)) {
                split_gates(i);
                continue;
            }
            const std::string& gate = *cell.gate(c, c.nmos ? Polarity::nmos : Polarity::pmos);
            Coord y1 = gc - cut / 2 - t.rule("licon.8");
            Coord y2 = gc + cut / 2 + t.rule("licon.8");
            if (c.nmos)
                y1 = std::min(y1, t.nmos_bottom - t.rule("poly.8"));
            if (c.pmos)
                y2 = std::max(y2, t.pmos_top + t.rule("poly.8"));
            add(Layer::poly, {x[i] - length[i] / 2, y1, x[i] + length[i] / 2, y2}, gate);
            add(Layer::polycont, centred(x[i], gc, cut, cut), gate);
            add(Layer::li1,
                {x[i] - t.rule("li.1") / 2, gc - cut / 2 - t.rule("li.5"), x[i] + t.rule("li.1") / 2,
                 gc + cut / 2 + t.rule("li.5")},
                gate);
        }
    }

    // two poly pieces, each contacted in its own band next to its finger,
    // with the cut between them (split_finger_limit keeps it poly.2 wide)
    void split_gates(int i)
    {
        const Coord cut = t.rule("licon.1");
        const Coord pad_width = split_pad_width(t);
        const Coord pad_over = (split_pad_height(t) - cut) / 2;
        const Coord left = x[i] - length[i] / 2;
        const Coord right = x[i] + length[i] / 2;
        const Coord cut_x1 = x[i] - cut / 2;
        const Coord pad_x1 = x[i] - pad_width / 2;
        for (Polarity row : kRows) {
            const std::string& gate = *cell.gate(cell.columns[i], row);
            const SplitReach reach = split_reach(t, row);
            const Coord w = finger_width(i, row);
            Rect poly;
            Coord cut_y1 = 0;
            if (row == Polarity::nmos) {
                const Coord edge = t.nmos_bottom + w;
                poly = {left, t.nmos_bottom - t.rule("poly.8"), right, edge + reach.poly};
                cut_y1 = edge + reach.cut;
            } else {
                const Coord edge = t.pmos_top - w;
                poly = {left, edge - reach.poly, right, t.pmos_top + t.rule("poly.8")};
                cut_y1 = edge - reach.cut - cut;
            }
            add(Layer::poly, poly, gate);
            add(Layer::polycont, {cut_x1, cut_y1, cut_x1 + cut, cut_y1 + cut}, gate);
            add(Layer::li1, {pad_x1, cut_y1 - pad_over, pad_x1 + pad_width, cut_y1 + cut + pad_over}, gate);
        }
    }

    // The kit's licon.9 keeps a poly contact 0.11 um clear of psdm. The
    // template's licon.9 is Magic's form of the rule, which adds psd.5a to
    // reach p diffusion, so the clearance is the one less the other. The
    // psdm band of the markers would cover the pmos gate contact of a split
    // column, so the band is notched from below around each cut that comes
    // that close, the notch at least psdm.1 wide, and notches closer than
    // psdm.1 to each other are joined.
    void notch_psdm()
    {
        const Coord clear = t.rule("licon.9") - t.rule("psd.5a");
        const Coord space = t.rule("psdm.1");
        std::vector<Rect> notches;
        for (const Rect& c : out.rects(Layer::polycont)) {
            if (c.y2 + clear <= t.psdm_bottom)
                continue;
            Rect notch{c.x1 - clear, t.psdm_bottom, c.x2 + clear, c.y2 + clear};
            if (notch.width() < space) {
                const Coord more = space - notch.width();
                notch.x1 -= more / 2;
                notch.x2 += more - more / 2;
            }
            notches.push_back(notch);
        }
        if (notches.empty())
            return;
        // the notches of one column, under both of its cuts, become one
        std::sort(notches.begin(), notches.end(), [](const Rect& a, const Rect& b) { return a.x1 < b.x1; });
        std::vector<Rect> columns{notches.front()};
        for (const Rect& n : notches) {
            Rect& last = columns.back();
            if (n.x1 <= last.x2)
                last = {last.x1, last.y1, std::max(last.x2, n.x2), std::max(last.y2, n.y2)};
            else
                columns.push_back(n);
        }
        std::vector<Rect> holes = columns;
        for (size_t k = 1; k < columns.size(); ++k) {
            const Rect& a = columns[k - 1];
            const Rect& b = columns[k];
            if (b.x1 - a.x2 < space)
                holes.push_back({a.x2, t.psdm_bottom, b.x1, std::min(a.y2, b.y2)});
        }
        out.hints["PSDM"] = subtract(out.hints["PSDM"], holes);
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

Coord split_finger_limit(const Template& t)
{
    const SplitReach n = split_reach(t, Polarity::nmos);
    const SplitReach p = split_reach(t, Polarity::pmos);
    const Coord span = t.pmos_top - t.nmos_bottom;
    return span - std::max(n.poly + t.rule("poly.2") + p.poly, n.pad + t.rule("li.3") + p.pad);
}

Layout place(const Cell& cell, const Template& t)
{
    Placer p(cell, t);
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
