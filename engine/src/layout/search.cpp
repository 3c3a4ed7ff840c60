#include "agave/search.hpp"

#include <algorithm>
#include <map>
#include <random>
#include <set>
#include <stdexcept>
#include <tuple>

#include "agave/placer.hpp"
#include "agave/supplies.hpp"

namespace agave {

bool pairable(const Device& nmos, const Device& pmos)
{
    return nmos.gate == pmos.gate && nmos.l == pmos.l;
}

bool transmission_pair(const Device& nmos, const Device& pmos, Coord split_limit)
{
    const bool same_nets = (nmos.drain == pmos.drain && nmos.source == pmos.source) ||
                           (nmos.drain == pmos.source && nmos.source == pmos.drain);
    return split_limit > 0 && nmos.gate != pmos.gate && nmos.l == pmos.l && same_nets &&
           nmos.finger_width() + pmos.finger_width() <= split_limit;
}

bool operator<(const Estimate& a, const Estimate& b)
{
    return std::tie(a.breaks, a.length, a.crossings) < std::tie(b.breaks, b.length, b.crossings);
}

bool operator==(const Estimate& a, const Estimate& b)
{
    return std::tie(a.breaks, a.length, a.crossings) == std::tie(b.breaks, b.length, b.crossings);
}

namespace {

constexpr Polarity kRows[] = {Polarity::nmos, Polarity::pmos};

const std::optional<Finger>& finger_of(const Column& column, Polarity row)
{
    return row == Polarity::nmos ? column.nmos : column.pmos;
}

bool supply(const std::string& net) { return net == kGround || net == kPower; }

std::pair<int, int> span(const std::vector<int>& at)
{
    const auto [low, high] = std::minmax_element(at.begin(), at.end());
    return {*low, *high};
}

}  // namespace

// the gate nets of a column, two where it is split
std::set<std::string> gates_of(const Cell& cell, const Column& column)
{
    std::set<std::string> out;
    for (Polarity row : kRows)
        if (const std::string* gate = cell.gate(column, row))
            out.insert(*gate);
    return out;
}

Estimate estimate(const Cell& cell, const std::vector<Column>& columns)
{
    Estimate e;
    const int n = static_cast<int>(columns.size());

    // breaks between fingers of a row that do not share a diffusion
    for (Polarity row : kRows) {
        int previous = -1;
        for (int i = 0; i < n; ++i) {
            const auto& f = finger_of(columns[i], row);
            if (!f)
                continue;
            if (previous >= 0 && (previous != i - 1 || finger_of(columns[previous], row)->right != f->left))
                ++e.breaks;
            previous = i;
        }
    }

    // positions in half columns: a gate at 2i + 1, its diffusions at 2i and 2i + 2
    std::map<std::string, std::vector<int>> at;
    std::map<std::string, std::vector<int>> gates;
    std::map<std::string, std::vector<int>> diffusion[2];
    for (int i = 0; i < n; ++i) {
        for (const std::string& gate : gates_of(cell, columns[i])) {
            at[gate].push_back(2 * i + 1);
            gates[gate].push_back(2 * i + 1);
        }
        for (int r = 0; r < 2; ++r) {
            const auto& f = finger_of(columns[i], kRows[r]);
            if (!f)
                continue;
            for (const auto& [net, x] : {std::pair{f->left, 2 * i}, {f->right, 2 * i + 2}}) {
                at[net].push_back(x);
                diffusion[r][net].push_back(x);
            }
        }
    }
    for (const auto& [net, xs] : at) {
        if (supply(net))
            continue;
        const auto [low, high] = span(xs);
        e.length += high - low;
    }

    // Crossings of the gate row: another net's gate pad inside the span of a
    // gate net of several columns, and a net that joins both rows whose
    // shortest link between them lies inside that span.
    for (const auto& [gate, xs] : gates) {
        if (xs.size() < 2)
            continue;
        const auto [low, high] = span(xs);
        for (int i = 0; i < n; ++i)
            if (2 * i + 1 > low && 2 * i + 1 < high && !gates_of(cell, columns[i]).count(gate))
                ++e.crossings;
        for (const auto& [net, lower] : diffusion[0]) {
            const auto upper = diffusion[1].find(net);
            if (net == gate || supply(net) || upper == diffusion[1].end())
                continue;
            int best = -1;
            int twice = 0;
            for (int xn : lower)
                for (int xp : upper->second)
                    if (best < 0 || std::abs(xn - xp) < best) {
                        best = std::abs(xn - xp);
                        twice = xn + xp;
                    }
            if (twice > 2 * low && twice < 2 * high)
                ++e.crossings;
        }
    }
    return e;
}

namespace {

// fingers of one device are alike, so the key names devices, not fingers
std::string order_key(const std::vector<Column>& columns)
{
    std::string text;
    for (const Column& c : columns) {
        for (Polarity row : kRows) {
            const auto& f = finger_of(c, row);
            text += f ? "|" + f->device + "," + f->left + "," + f->right : "|";
        }
        text += ";";
    }
    return text;
}

struct Part {
    int finger = -1;
    bool flipped = false;
};

struct Slot {
    Part row[2];
};

using State = std::vector<Slot>;

class OrderSearch {
public:
    OrderSearch(const Cell& cell, Coord split_limit) : cell_(cell), split_limit_(split_limit), rng_(kSearchSeed)
    {
        std::vector<const Device*> devices;
        for (const Device& d : cell.devices)
            devices.push_back(&d);
        std::sort(devices.begin(), devices.end(),
                  [](const Device* a, const Device* b) { return a->name < b->name; });
        for (const Device* d : devices)
            for (int k = 0; k < d->nf; ++k)
                fingers_[d->polarity == Polarity::nmos ? 0 : 1].push_back(d);
    }

    std::vector<std::vector<Column>> run()
    {
        const State first = paired();
        if (first.empty())
            return {};
        State current = first;
        Estimate cost = keep(current);
        for (int move = 1; move <= kSearchMoves; ++move) {
            if (move % kRestartMoves == 0) {
                current = shuffled(first);
                cost = keep(current);
                continue;
            }
            State next = current;
            if (!change(next))
                continue;
            const Estimate e = keep(next);
            if (!(cost < e)) {
                current = std::move(next);
                cost = e;
            }
        }
        std::vector<std::vector<Column>> out;
        for (const auto& [key, columns] : kept_)
            out.push_back(columns);
        return out;
    }

private:
    // The raw output of std::mt19937 is fixed by the standard, unlike the
    // library's distributions, so the search is the same on every build.
    int pick(int n) { return static_cast<int>(rng_() % static_cast<unsigned>(n)); }

    const Device& device(int row, const Part& part) const { return *fingers_[row][part.finger]; }

    bool fits(const Slot& slot) const
    {
        const bool n = slot.row[0].finger >= 0;
        const bool p = slot.row[1].finger >= 0;
        if (n && p)
            return pairable(device(0, slot.row[0]), device(1, slot.row[1]));
        return n || p;
    }

    // each nmos finger with the first free pmos finger that it may pair with
    State paired() const
    {
        State state;
        std::vector<int> partner(fingers_[0].size(), -1);
        std::vector<bool> used(fingers_[1].size(), false);
        const auto pair_up = [&](auto&& fits) {
            for (size_t a = 0; a < fingers_[0].size(); ++a)
                for (size_t b = 0; b < fingers_[1].size() && partner[a] < 0; ++b)
                    if (!used[b] && fits(*fingers_[0][a], *fingers_[1][b])) {
                        used[b] = true;
                        partner[a] = static_cast<int>(b);
                    }
        };
        pair_up([&](const Device& n, const Device& p) { return transmission_pair(n, p, split_limit_); });
        pair_up([](const Device& n, const Device& p) { return pairable(n, p); });
        for (size_t a = 0; a < fingers_[0].size(); ++a) {
            Slot slot;
            slot.row[0].finger = static_cast<int>(a);
            slot.row[1].finger = partner[a];
            state.push_back(slot);
        }
        for (size_t b = 0; b < fingers_[1].size(); ++b)
            if (!used[b]) {
                Slot slot;
                slot.row[1].finger = static_cast<int>(b);
                state.push_back(slot);
            }
        return state;
    }

    State shuffled(State state)
    {
        for (int i = static_cast<int>(state.size()) - 1; i > 0; --i)
            std::swap(state[i], state[pick(i + 1)]);
        for (Slot& slot : state)
            for (Part& part : slot.row)
                part.flipped = pick(2) == 1;
        return state;
    }

    // one random move: swap, move or flip columns, flip a finger, or swap the
    // pmos fingers of two columns
    bool change(State& state)
    {
        const int n = static_cast<int>(state.size());
        const int i = pick(n);
        switch (pick(5)) {
        case 0:
            if (n < 2)
                return false;
            std::swap(state[i], state[(i + 1 + pick(n - 1)) % n]);
            return true;
        case 1: {
            if (n < 2)
                return false;
            const Slot slot = state[i];
            state.erase(state.begin() + i);
            state.insert(state.begin() + pick(n), slot);
            return true;
        }
        case 2:
        case 3: {
            Part& part = state[i].row[pick(2)];
            if (part.finger < 0)
                return false;
            part.flipped = !part.flipped;
            return true;
        }
        default: {
            if (n < 2)
                return false;
            const int j = (i + 1 + pick(n - 1)) % n;
            std::swap(state[i].row[1], state[j].row[1]);
            return fits(state[i]) && fits(state[j]);
        }
        }
    }

    std::vector<Column> columns(const State& state) const
    {
        std::vector<Column> out;
        for (const Slot& slot : state) {
            Column c;
            for (int r = 0; r < 2; ++r) {
                if (slot.row[r].finger < 0)
                    continue;
                const Device& d = device(r, slot.row[r]);
                const Finger f = slot.row[r].flipped ? Finger{d.name, d.source, d.drain}
                                                     : Finger{d.name, d.drain, d.source};
                (r == 0 ? c.nmos : c.pmos) = f;
            }
            out.push_back(c);
        }
        return out;
    }

        Estimate keep(const State& state)
    {
        std::vector<Column> order = columns(state);
        const Estimate e = estimate(cell_, order);
        kept_.emplace(std::pair{e, order_key(order)}, std::move(order));
        if (static_cast<int>(kept_.size()) > kKeptPlacements)
            kept_.erase(std::prev(kept_.end()));
        return e;
    }

    std::vector<const Device*> fingers_[2];
    const Cell& cell_;
    Coord split_limit_;
    std::mt19937 rng_;
    std::map<std::pair<Estimate, std::string>, std::vector<Column>> kept_;
};

}  // namespace

std::vector<std::vector<Column>> rank_orders(const Cell& cell, const std::vector<std::vector<Column>>& orders)
{
    std::map<std::pair<Estimate, std::string>, std::vector<Column>> ranked;
    for (const std::vector<Column>& order : orders)
        ranked.emplace(std::pair{estimate(cell, order), order_key(order)}, order);
    std::vector<std::vector<Column>> out;
    for (const auto& [key, order] : ranked)
        out.push_back(order);
    return out;
}

std::vector<std::vector<Column>> column_orders(const Cell& cell, Coord split_limit)
{
    return OrderSearch(cell, split_limit).run();
}

namespace {

bool clear_of(const std::vector<Shape>& shapes, const std::string& net, const Rect& stripe, Coord spacing)
{
    for (const Shape& s : shapes)
        if (s.layer == Layer::li1 && s.net != net && (gap(stripe, s.rect) < spacing || stripe.overlaps(s.rect)))
            return false;
    return true;
}

Rect stripe_at(const Template& t, int track, Coord bottom, Coord top)
{
    const Coord x = t.li1_track_x(track);
    return {x - t.rule("li.1") / 2, bottom, x + t.rule("li.1") / 2, top};
}

struct Candidate {
    Rect stripe;
    int track = 0;
};

// Tracks of one pin, the nearest to its own net's li1 first. A track where
// the pin's stripe meets another net takes the shortened stripe, if any.
std::vector<Candidate> candidates(const Cell& cell, const Pin& pin, const Layout& placed, const Template& t,
                                  const std::optional<std::pair<Coord, Coord>>& shortened)
{
    std::vector<std::pair<long, Candidate>> ranked;
    for (int track = 0; track < cell.sites; ++track) {
        Rect stripe = stripe_at(t, track, pin.bottom, pin.top);
        if (!stripe_clear(placed, pin.name, stripe, t)) {
            if (!pin.open_stripe || !shortened)
                continue;
            stripe = stripe_at(t, track, shortened->first, shortened->second);
            if (!stripe_clear(placed, pin.name, stripe, t))
                continue;
        }
        long distance = 0;
        for (const Shape& s : placed.shapes)
            if (s.layer == Layer::li1 && s.net == pin.name)
                distance += std::abs(t.li1_track_x(track) - (s.rect.x1 + s.rect.x2) / 2);
        ranked.push_back({distance, {stripe, track}});
    }
    std::stable_sort(ranked.begin(), ranked.end(),
                     [](const auto& a, const auto& b) { return a.first < b.first; });
    std::vector<Candidate> out;
    for (const auto& [distance, candidate] : ranked)
        out.push_back(candidate);
    return out;
}

// Gives each pin one of its candidates, every stripe li.3 clear of the
// others, fewest candidates first. Returns false when no choice fits within
// kPinTrials steps.
bool assign(const std::vector<std::vector<Candidate>>& options, const std::vector<size_t>& order, size_t depth,
            std::vector<Shape>& chosen, const std::vector<std::string>& nets, Coord spacing, int& trials,
            std::vector<const Candidate*>& picked)
{
    if (depth == order.size())
        return true;
    const size_t pin = order[depth];
    for (const Candidate& c : options[pin]) {
        if (++trials > kPinTrials)
            return false;
        if (!clear_of(chosen, nets[pin], c.stripe, spacing))
            continue;
        chosen.push_back({Layer::li1, c.stripe, nets[pin]});
        picked[pin] = &c;
        if (assign(options, order, depth + 1, chosen, nets, spacing, trials, picked))
            return true;
        chosen.pop_back();
    }
    return false;
}

}  // namespace

bool stripe_clear(const Layout& layout, const std::string& net, const Rect& stripe, const Template& t)
{
    return clear_of(layout.shapes, net, stripe, t.rule("li.3"));
}

std::optional<std::pair<Coord, Coord>> stack_gap(const Layout& layout, const Template& t)
{
    std::optional<Coord> nmos_top;
    std::optional<Coord> pmos_bottom;
    for (const Shape& li : layout.shapes) {
        if (li.layer != Layer::li1)
            continue;
        for (const Shape& cut : layout.shapes) {
            if (cut.net != li.net || !cut.rect.overlaps(li.rect))
                continue;
            if (cut.layer == Layer::ndiffc)
                nmos_top = std::max(nmos_top.value_or(li.rect.y2), li.rect.y2);
            if (cut.layer == Layer::pdiffc)
                pmos_bottom = std::min(pmos_bottom.value_or(li.rect.y1), li.rect.y1);
        }
    }
    if (!nmos_top || !pmos_bottom)
        return std::nullopt;
    const Coord bottom = *nmos_top + t.rule("li.3");
    const Coord top = *pmos_bottom - t.rule("li.3");
    if (bottom >= top)
        return std::nullopt;
    return std::pair{bottom, top};
}

std::string choose_tracks(Cell& cell, const Layout& placed, const Template& t)
{
    const size_t count = cell.pins.size();
    const std::optional<std::pair<Coord, Coord>> shortened = stack_gap(placed, t);
    std::vector<std::vector<Candidate>> options(count);
    std::vector<std::string> nets;
    for (size_t k = 0; k < count; ++k) {
        const Pin& p = cell.pins[k];
        nets.push_back(p.name);
        if (!p.open_track) {
            options[k] = {{stripe_at(t, p.track, p.bottom, p.top), p.track}};
            continue;
        }
        options[k] = candidates(cell, p, placed, t, shortened);
        if (options[k].empty())
            return "pin " + p.name + " has no li1 track that keeps li.3 to the li1 of other nets";
    }

    std::vector<size_t> order(count);
    for (size_t k = 0; k < count; ++k)
        order[k] = k;
    std::stable_sort(order.begin(), order.end(),
                     [&](size_t a, size_t b) { return options[a].size() < options[b].size(); });
    std::vector<Shape> chosen;
    std::vector<const Candidate*> picked(count, nullptr);
    int trials = 0;
    if (!assign(options, order, 0, chosen, nets, t.rule("li.3"), trials, picked)) {
        std::string names;
        for (size_t k = 0; k < count; ++k)
            if (cell.pins[k].open_track)
                names += (names.empty() ? "" : ", ") + cell.pins[k].name;
        return "pins " + names + " find no li1 tracks li.3 clear of each other";
    }
    for (size_t k = 0; k < count; ++k) {
        Pin& p = cell.pins[k];
        p.track = picked[k]->track;
        p.bottom = picked[k]->stripe.y1;
        p.top = picked[k]->stripe.y2;
    }
    return "";
}

namespace {

// the order as it is, then with one spare site before each inner column
std::vector<std::vector<Column>> spare_variants(const std::vector<Column>& order, const Template& t)
{
    std::vector<std::vector<Column>> out{order};
    for (size_t i = 1; i < order.size(); ++i) {
        out.push_back(order);
        out.back()[i].room = t.site_width;
    }
    return out;
}

}  // namespace

SearchResult search_layout(const Cell& cell, const Template& t)
{
    const bool fixed = !cell.columns.empty();
    const std::vector<std::vector<Column>> orders = fixed ? std::vector<std::vector<Column>>{cell.columns} : column_orders(cell, split_finger_limit(t));
    std::string first;
    int placements = 0;
    int routed = 0;
    const std::string prefix = cell.name + ": ";
    auto note = [&](const std::string& reason) {
        ++placements;
        if (first.empty())
            first = reason.compare(0, prefix.size(), prefix) == 0 ? reason.substr(prefix.size()) : reason;
    };

    for (const std::vector<Column>& order : orders) {
        for (const std::vector<Column>& columns : fixed ? std::vector<std::vector<Column>>{order} : spare_variants(order, t)) {
            Cell trial = cell;
            trial.columns = columns;
            Cell bare = trial;
            bare.pins.clear();
            Layout placed;
            try {
                placed = place(bare, t);
            } catch (const std::exception& error) {
                note(error.what());
                continue;
            }
            const std::string missing = choose_tracks(trial, placed, t);
            if (!missing.empty()) {
                note(missing);
                continue;
            }

            SearchResult result{trial, {}, {}};
            try {
                result.layout = place(trial, t);
            } catch (const std::exception& error) {
                note(error.what());
                continue;
            }
            try {
                result.report = route(result.layout, t, {trial.clocks, trial.met1_tracks});
                return result;
            } catch (const RouteError& error) {
                note(error.what());
            }
            if (++routed == kRoutedPlacements)
                throw std::runtime_error(prefix + "none of the " + std::to_string(routed) +
                                         " best placements routes, and in the best " + first);
            break;
        }
    }
    throw std::runtime_error(prefix + "none of the " + std::to_string(placements) +
                             " placements tried lays out, and in the best " + first);
}

}  // namespace agave
