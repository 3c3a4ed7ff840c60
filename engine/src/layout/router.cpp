#include "agave/router.hpp"

#include <algorithm>
#include <cstddef>
#include <cstdint>
#include <cstring>
#include <functional>
#include <limits>
#include <map>
#include <numeric>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace agave {

Coord clearance_steps(Coord spacing, Coord half, Coord grid)
{
    return (spacing + half + grid - 1) / grid;
}

namespace {

constexpr int kLi = 0;
constexpr int kMet1 = 1;

// the direction of the step that reached a node, which prices the next bend
constexpr int kAlongX = 0;
constexpr int kAlongY = 1;
constexpr int kStill = 2;  // a start, or the far side of a via
constexpr int kDirections = 3;

// the step that reached a node: along +x, -x, +y, -y, or through a via
constexpr int kPlusX = 0;
constexpr int kMinusX = 1;
constexpr int kPlusY = 2;
constexpr int kMinusY = 3;
constexpr int kVia = 4;

constexpr std::uint32_t kUnreached = std::numeric_limits<std::uint32_t>::max();
constexpr std::uint8_t kStart = 0x7f;
constexpr std::uint8_t kClosed = 0x80;

struct Plane {
    int nx = 0;
    int ny = 0;
    std::vector<char> cells;

    void reset(int x, int y, char value)
    {
        nx = x;
        ny = y;
        cells.assign(static_cast<size_t>(x) * y, value);
    }
    char& at(int i, int j) { return cells[static_cast<size_t>(j) * nx + i]; }
    char at(int i, int j) const { return cells[static_cast<size_t>(j) * nx + i]; }
};

struct Masks {
    Plane wire[2];
    Plane via;
    std::vector<char> met1_row;
    std::vector<char> met1_column;
};

struct Node {
    int i = 0;
    int j = 0;
    int layer = kLi;
};

struct Piece {
    Layer layer;
    Rect rect;
};

// a queued state with its node, the layer in the top bit of j
struct Entry {
    std::uint32_t state;
    std::uint16_t i;
    std::uint16_t j;
};

// grid nodes from i1 to i2 and j1 to j2, both ends included
struct Span {
    int i1 = 0;
    int i2 = -1;
    int j1 = 0;
    int j2 = -1;

    bool empty() const { return i1 > i2 || j1 > j2; }
    bool holds(int i, int j) const { return i >= i1 && i <= i2 && j >= j1 && j <= j2; }
};

Coord floor_div(Coord a, Coord b) { return a >= 0 ? a / b : -((-a + b - 1) / b); }
Coord ceil_div(Coord a, Coord b) { return a >= 0 ? (a + b - 1) / b : -((-a) / b); }

std::string counted(int n, const std::string& what) { return std::to_string(n) + " " + what + (n == 1 ? "" : "s"); }

class Router {
public:
    Router(Layout& layout, const Template& t, const RouteOptions& options)
        : layout_(layout), t_(t), options_(options)
    {
        grid_ = t.grid;
        nx_ = layout.width / grid_ + 1;
        ny_ = layout.height / grid_ + 1;

        // a queued node keeps i in 16 bits and j in 15, and a state fits 32
        if (nx_ >= (1 << 16) || ny_ >= (1 << 15) || static_cast<double>(nx_) * ny_ * 2 * kDirections >= 4e9)
            throw RouteError(layout.cell + ": the cell has too many grid nodes to route");
        li_width_ = t.rule("li.1");
        met1_width_ = t.rule("m1.1");
        cut_ = t.rule("mcon.1");
        pad_short_ = cut_ + 2 * t.rule("m1.4");
        pad_long_ = cut_ + 2 * t.rule("m1.5");
        li_wire_ = clearance_steps(t.rule("li.3"), li_width_ / 2, grid_);
        met1_wire_ = clearance_steps(t.rule("m1.2"), met1_width_ / 2, grid_);
        met1_via_ = clearance_steps(t.rule("m1.2"), pad_long_ / 2, grid_);
        cut_via_ = clearance_steps(t.rule("mcon.2"), cut_ / 2, grid_);
        li_edge_ = clearance_steps(t.rule("li.3") / 2, li_width_ / 2, grid_);
        met1_edge_ = clearance_steps(t.rule("m1.2") / 2, pad_long_ / 2, grid_);

        // A bend costs a wire width of straight steps, so that a staircase,
        // whose short treads leave necks under li.1, never beats an L. A step
        // on met1 costs two on li1, a via the long side of its pad, and the
        // first horizontal step on a met1 track that the cell does not use yet
        // two track pitches.
        bend_ = static_cast<std::uint32_t>(std::max<Coord>(1, li_width_ / grid_));
        met1_step_ = 2;
        via_ = static_cast<std::uint32_t>(std::max<Coord>(1, pad_long_ / grid_));
        new_track_ = static_cast<std::uint32_t>(std::max<Coord>(1, 2 * t.met1_pitch / grid_));
        widest_ = std::max(via_, met1_step_ + bend_ + new_track_);
    }

    RouteReport run();
    std::vector<std::string> order() const;

private:
    size_t index(int i, int j, int layer) const { return (static_cast<size_t>(layer) * ny_ + j) * nx_ + i; }
    Node node_of(size_t k) const
    {
        const size_t plane = static_cast<size_t>(nx_) * ny_;
        return {static_cast<int>(k % plane % nx_), static_cast<int>(k % plane / nx_), static_cast<int>(k / plane)};
    }
    Coord x_of(int i) const { return static_cast<Coord>(i) * grid_; }
    Coord y_of(int j) const { return static_cast<Coord>(j) * grid_; }

    Span reach(const Rect& r, Coord steps) const;
    void block(Plane& plane, const Rect& r, Coord steps) const;
    void obstacle(Masks& m, const Shape& s) const;
    void make_base();
    void masks_for(const std::string& net, bool ignore_routed, bool budget, Masks& m) const;

    std::vector<std::vector<Piece>> components(const std::string& net) const;
    int track_row(const Shape& s) const;
    void refresh_rows();
    void mark(const std::vector<Piece>& pieces, const Masks& masks, bool li_only, std::vector<std::uint32_t>& out,
              std::vector<Span>* cores) const;
    std::uint32_t estimate(int i, int j) const;
    bool reachable(const Masks& masks, bool li_only);
    bool search(const Masks& masks, const std::vector<Piece>& from, const std::vector<std::vector<Piece>>& to,
                bool li_only, std::vector<Node>& path);
    std::vector<Shape> shapes_of(const std::string& net, const std::vector<Node>& path) const;
    void route_net(const std::string& net);
    bool blocks(const std::vector<Shape>& shapes, const std::vector<Node>& path) const;
    std::string blocker(const std::string& net);
    std::string latest_routed() const;
    void close_notches(Layer layer, Coord spacing);

    Layout& layout_;
    const Template& t_;
    const RouteOptions& options_;
    Coord grid_ = 1;
    int nx_ = 0;
    int ny_ = 0;
    Coord li_width_ = 0, met1_width_ = 0, cut_ = 0, pad_short_ = 0, pad_long_ = 0;
    Coord li_wire_ = 0, met1_wire_ = 0, met1_via_ = 0, cut_via_ = 0, li_edge_ = 0, met1_edge_ = 0;
    std::uint32_t bend_ = 0, met1_step_ = 0, via_ = 0, new_track_ = 0, widest_ = 0;
    std::vector<Rect> reserved_;
    std::map<std::string, std::vector<Shape>> routed_;
    std::vector<std::string> order_;

    // the horizontal met1 tracks that routed nets use, by grid row
    std::vector<char> row_used_;
    int rows_used_ = 0;

    // buffers kept from one search to the next: the masks, the cost and the
    // step of every node and direction, the nodes a wave touched, which alone
    // are reset after it, the target marks and the cost-ordered buckets
    Masks base_;
    Masks masks_;
    std::vector<std::uint32_t> cost_;
    std::vector<std::uint8_t> step_;
    std::vector<std::uint32_t> touched_;
    std::vector<char> target_;
    std::vector<std::uint32_t> starts_;
    std::vector<std::uint32_t> targets_;
    std::vector<Span> cores_;
    std::vector<std::vector<Entry>> buckets_;
    std::vector<std::uint8_t> seen_;
    std::vector<std::uint32_t> flood_[2];
};

// the nodes strictly closer to r than `steps` grid steps along both axes
Span Router::reach(const Rect& r, Coord steps) const
{
    const Coord d = steps * grid_;
    Span s;
    s.i1 = std::max(0, floor_div(r.x1 - d, grid_) + 1);
    s.i2 = std::min(nx_ - 1, ceil_div(r.x2 + d, grid_) - 1);
    s.j1 = std::max(0, floor_div(r.y1 - d, grid_) + 1);
    s.j2 = std::min(ny_ - 1, ceil_div(r.y2 + d, grid_) - 1);
    return s;
}

void Router::block(Plane& plane, const Rect& r, Coord steps) const
{
    const Span s = reach(r, steps);
    if (s.empty())
        return;
    for (int j = s.j1; j <= s.j2; ++j)
        std::memset(&plane.at(s.i1, j), 0, static_cast<size_t>(s.i2 - s.i1 + 1));
}

void Router::obstacle(Masks& m, const Shape& s) const
{
    if (s.layer == Layer::li1) {
        block(m.wire[kLi], s.rect, li_wire_);
        block(m.via, s.rect, li_wire_);
    } else if (s.layer == Layer::met1) {
        block(m.wire[kMet1], s.rect, met1_wire_);
        block(m.via, s.rect, met1_via_);
    } else if (s.layer == Layer::mcon) {
        block(m.via, s.rect, cut_via_);
    }
}

// what every net sees: the met1 tracks, the side edges and the kept tracks
void Router::make_base()
{
    Masks& m = base_;
    m.wire[kLi].reset(nx_, ny_, 1);
    m.wire[kMet1].reset(nx_, ny_, 1);
    m.via.reset(nx_, ny_, 1);

    // met1 runs only on the template's tracks
    m.met1_row.assign(ny_, 0);
    m.met1_column.assign(nx_, 0);
    for (int j = 0; j < ny_; ++j)
        m.met1_row[j] = (y_of(j) - t_.met1_offset) % t_.met1_pitch == 0;
    for (int i = 0; i < nx_; ++i)
        m.met1_column[i] = (x_of(i) - t_.met1_offset) % t_.met1_pitch == 0;
    for (int j = 0; j < ny_; ++j)
        for (int i = 0; i < nx_; ++i)
            if (!m.met1_row[j] && !m.met1_column[i]) {
                m.wire[kMet1].at(i, j) = 0;
                m.via.at(i, j) = 0;
            }

    // keep half a spacing from the side edges for the neighbour
    for (int j = 0; j < ny_; ++j)
        for (int i = 0; i < nx_; ++i) {
            const Coord x = x_of(i);
            if (x < li_edge_ * grid_ || x > layout_.width - li_edge_ * grid_)
                m.wire[kLi].at(i, j) = 0;
            if (x < met1_edge_ * grid_ || x > layout_.width - met1_edge_ * grid_) {
                m.wire[kMet1].at(i, j) = 0;
                m.via.at(i, j) = 0;
            }
        }

    for (const Rect& r : reserved_)
        obstacle(m, {Layer::met1, r, ""});
}

// The masks of one net: the base, less every shape of another net bloated by
// its clearance, and with `budget`, less the unused met1 tracks once the cell
// has taken as many as its budget allows.
void Router::masks_for(const std::string& net, bool ignore_routed, bool budget, Masks& m) const
{
    m = base_;
    for (const Shape& s : layout_.shapes)
        if (s.net != net && is_conductor(s.layer))
            obstacle(m, s);
    if (!ignore_routed)
        for (const auto& [other, shapes] : routed_)
            if (other != net)
                for (const Shape& s : shapes)
                    obstacle(m, s);

    // A new cut keeps mcon.2 from the net's own cuts as well, since the decks
    // judge cut spacing whatever the nets.
    for (const Shape& s : layout_.shapes)
        if (s.net == net && s.layer == Layer::mcon)
            block(m.via, s.rect, cut_via_);
    const auto own = routed_.find(net);
    if (own != routed_.end())
        for (const Shape& s : own->second)
            if (s.layer == Layer::mcon)
                block(m.via, s.rect, cut_via_);

    char* via = m.via.cells.data();
    const char* li = m.wire[kLi].cells.data();
    const char* met1 = m.wire[kMet1].cells.data();
    for (size_t k = 0; k < m.via.cells.size(); ++k)
        via[k] = via[k] & li[k] & met1[k];
    if (budget && options_.met1_tracks >= 0 && rows_used_ >= options_.met1_tracks)
        for (int j = 0; j < ny_; ++j)
            if (!row_used_[j])
                m.met1_row[j] = 0;
}

std::vector<std::vector<Piece>> Router::components(const std::string& net) const
{
    std::vector<Piece> pieces;
    for (const Shape& s : layout_.shapes)
        if (s.net == net && is_conductor(s.layer))
            pieces.push_back({s.layer, s.rect});
    auto found = routed_.find(net);
    if (found != routed_.end())
        for (const Shape& s : found->second)
            pieces.push_back({s.layer, s.rect});

    // li1 and met1 pieces join where they merge without a neck, and through
    // an mcon; pieces that meet only at a neck are routed together
    std::vector<int> parent(pieces.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> root = [&](int a) { return parent[a] == a ? a : parent[a] = root(parent[a]); };
    auto joins = [&](const Piece& a, const Piece& b) {
        if (a.layer == b.layer)
            return joins_solidly(a.rect, b.rect, a.layer == Layer::li1 ? li_width_ : met1_width_);
        if (!a.rect.touches(b.rect))
            return false;
        return a.layer == Layer::mcon || b.layer == Layer::mcon;
    };
    for (size_t a = 0; a < pieces.size(); ++a)
        for (size_t b = a + 1; b < pieces.size(); ++b)
            if (joins(pieces[a], pieces[b]))
                parent[root(static_cast<int>(a))] = root(static_cast<int>(b));
    std::map<int, std::vector<Piece>> groups;
    for (size_t a = 0; a < pieces.size(); ++a)
        if (pieces[a].layer != Layer::mcon)
            groups[root(static_cast<int>(a))].push_back(pieces[a]);
    std::vector<std::vector<Piece>> out;
    for (auto& [key, group] : groups)
        out.push_back(group);
    return out;
}

// The grid row of the horizontal met1 track that a shape takes, or -1. A cell
// takes a track where a met1 wire or pad wider than tall is centred on it.
int Router::track_row(const Shape& s) const
{
    if (s.layer != Layer::met1 || s.rect.width() <= s.rect.height())
        return -1;
    const Coord centre = (s.rect.y1 + s.rect.y2) / 2;
    if ((centre - t_.met1_offset) % t_.met1_pitch != 0 || centre < 0 || centre / grid_ >= ny_)
        return -1;
    return centre / grid_;
}

void Router::refresh_rows()
{
    row_used_.assign(ny_, 0);
    rows_used_ = 0;
    for (const auto& [net, shapes] : routed_)
        for (const Shape& s : shapes) {
            const int j = track_row(s);
            if (j >= 0 && !row_used_[j]) {
                row_used_[j] = 1;
                ++rows_used_;
            }
        }
}

// the nodes where a wire may end on the pieces, and with cores, the span of
// each piece's nodes for the estimate
void Router::mark(const std::vector<Piece>& pieces, const Masks& masks, bool li_only, std::vector<std::uint32_t>& out,
                  std::vector<Span>* cores) const
{
    for (const Piece& p : pieces) {
        // a wire ends only where its whole width lies on the piece, since a
        // wire that half overlaps a pad leaves a neck under the width rule
        const int layer = p.layer == Layer::li1 ? kLi : kMet1;
        if (li_only && layer == kMet1)
            continue;
        const Coord half = (layer == kLi ? li_width_ : met1_width_) / 2;
        const Rect core = p.rect.bloated(-half);
        Span s;
        s.i1 = std::max(0, ceil_div(core.x1, grid_));
        s.i2 = std::min(nx_ - 1, floor_div(core.x2, grid_));
        s.j1 = std::max(0, ceil_div(core.y1, grid_));
        s.j2 = std::min(ny_ - 1, floor_div(core.y2, grid_));
        if (s.empty())
            continue;
        bool any = false;
        for (int j = s.j1; j <= s.j2; ++j)
            for (int i = s.i1; i <= s.i2; ++i)
                if (masks.wire[layer].at(i, j)) {
                    out.push_back(static_cast<std::uint32_t>(index(i, j, layer)));
                    any = true;
                }
        if (cores && any)
            cores->push_back(s);
    }
}

// grid steps to the nearest target, which no path can beat, so that the wave
// grows towards the targets
std::uint32_t Router::estimate(int i, int j) const
{
    int least = std::numeric_limits<int>::max();
    for (const Span& s : cores_) {
        const int dx = std::max({0, s.i1 - i, i - s.i2});
        const int dy = std::max({0, s.j1 - j, j - s.j2});
        least = std::min(least, dx + dy);
    }
    return static_cast<std::uint32_t>(least);
}

// Whether the targets can be reached at all: two plain floods, one from each
// side, where the smaller front always moves, so that a net walled in on
// either side is found out by the flood of its own pocket.
bool Router::reachable(const Masks& masks, bool li_only)
{
    if (seen_.size() != target_.size())
        seen_.assign(target_.size(), 0);
    std::vector<std::uint32_t>* fronts[2] = {&flood_[0], &flood_[1]};
    size_t heads[2] = {0, 0};
    fronts[0]->clear();
    fronts[1]->clear();
    bool met = false;
    auto visit = [&](int side, std::uint32_t k) {
        const std::uint8_t bit = static_cast<std::uint8_t>(1 << side);
        if (seen_[k] & bit)
            return;
        if (seen_[k])
            met = true;
        seen_[k] |= bit;
        fronts[side]->push_back(k);
    };
    for (std::uint32_t k : starts_)
        visit(0, k);
    for (std::uint32_t k : targets_)
        visit(1, k);

    const size_t plane = static_cast<size_t>(nx_) * ny_;
    while (!met && heads[0] < fronts[0]->size() && heads[1] < fronts[1]->size()) {
        const int side = fronts[0]->size() - heads[0] <= fronts[1]->size() - heads[1] ? 0 : 1;
        const std::uint32_t k = (*fronts[side])[heads[side]++];
        const int layer = static_cast<int>(k / plane);
        const int j = static_cast<int>(k % plane / nx_);
        const int i = static_cast<int>(k % plane % nx_);
        const Plane& wire = masks.wire[layer];
        if (layer == kLi || masks.met1_row[j]) {
            if (i + 1 < nx_ && wire.at(i + 1, j))
                visit(side, k + 1);
            if (i > 0 && wire.at(i - 1, j))
                visit(side, k - 1);
        }
        if (layer == kLi || masks.met1_column[i]) {
            if (j + 1 < ny_ && wire.at(i, j + 1))
                visit(side, k + static_cast<std::uint32_t>(nx_));
            if (j > 0 && wire.at(i, j - 1))
                visit(side, k - static_cast<std::uint32_t>(nx_));
        }
        if (!li_only && masks.via.at(i, j))
            visit(side, static_cast<std::uint32_t>(layer == kLi ? k + plane : k - plane));
    }
    for (int side = 0; side < 2; ++side)
        for (std::uint32_t k : *fronts[side])
            seen_[k] = 0;
    return met;
}

// A cost-ordered wave (A* on buckets) over nodes and the direction that
// reached them. Ties go to the node pushed last, which keeps the wave
// deterministic and lets it run straight along a plateau of equal cost.
bool Router::search(const Masks& masks, const std::vector<Piece>& from, const std::vector<std::vector<Piece>>& to,
                    bool li_only, std::vector<Node>& path)
{
    const size_t states = index(0, 0, 2) * kDirections;
    if (cost_.size() != states) {
        cost_.assign(states, kUnreached);
        step_.assign(states, 0);
        target_.assign(index(0, 0, 2), 0);
    }
    starts_.clear();
    targets_.clear();
    cores_.clear();
    mark(from, masks, li_only, starts_, nullptr);
    for (const auto& group : to)
        mark(group, masks, li_only, targets_, &cores_);
    if (starts_.empty() || targets_.empty() || !reachable(masks, li_only))
        return false;
    for (std::uint32_t k : targets_)
        target_[k] = 1;

    size_t queued = 0;
    auto done = [&](bool found) {
        for (std::uint32_t k : targets_)
            target_[k] = 0;
        for (std::uint32_t s : touched_)
            cost_[s] = kUnreached;
        touched_.clear();
        for (auto& bucket : buckets_)
            bucket.clear();
        return found;
    };
    for (std::uint32_t k : starts_)
        if (target_[k]) {
            path.assign(1, node_of(k));
            return done(true);
        }

    // The buckets form a ring over the costs still queued, which span the
    // spread of the starts' estimates and one step at most.
    std::uint32_t now = std::numeric_limits<std::uint32_t>::max();
    std::uint32_t last = 0;
    for (std::uint32_t k : starts_) {
        const Node n = node_of(k);
        now = std::min(now, estimate(n.i, n.j));
        last = std::max(last, estimate(n.i, n.j));
    }
    if (buckets_.size() < last - now + widest_ + 2)
        buckets_.resize(last - now + widest_ + 2);
    const std::uint32_t ring = static_cast<std::uint32_t>(buckets_.size());
    auto push = [&](std::uint32_t s, const Node& n, std::uint32_t f) {
        buckets_[f % ring].push_back({s, static_cast<std::uint16_t>(n.i),
                                      static_cast<std::uint16_t>(n.j | (n.layer << 15))});
        ++queued;
    };
    for (std::uint32_t k : starts_) {
        const std::uint32_t s = k * kDirections + kStill;
        if (cost_[s] == 0)
            continue;
        touched_.push_back(s);
        cost_[s] = 0;
        step_[s] = kStart;
        const Node n = node_of(k);
        push(s, n, estimate(n.i, n.j));
    }

    const Plane& li = masks.wire[kLi];
    const Plane& met1 = masks.wire[kMet1];
    while (queued) {
        auto& bucket = buckets_[now % ring];
        if (bucket.empty()) {
            ++now;
            continue;
        }
        const Entry e = bucket.back();
        bucket.pop_back();
        --queued;
        const std::uint32_t s = e.state;
        if (step_[s] & kClosed)
            continue;
        step_[s] |= kClosed;
        const std::uint32_t k = s / kDirections;
        const int d = static_cast<int>(s % kDirections);
        const Node n{e.i, e.j & 0x7fff, e.j >> 15};
        if (target_[k]) {
            path.clear();
            std::uint32_t at = s;
            Node v = n;
            while (true) {
                path.push_back(v);
                const std::uint8_t code = step_[at] & ~kClosed;
                if (code == kStart)
                    break;
                const int move = code & 7;
                const int before = code >> 3;
                if (move == kPlusX)
                    --v.i;
                else if (move == kMinusX)
                    ++v.i;
                else if (move == kPlusY)
                    --v.j;
                else if (move == kMinusY)
                    ++v.j;
                else
                    v.layer = 1 - v.layer;
                at = static_cast<std::uint32_t>(index(v.i, v.j, v.layer)) * kDirections + before;
            }
            std::reverse(path.begin(), path.end());
            return done(true);
        }

        const std::uint32_t g = cost_[s];
        auto relax = [&](const Node& m, int direction, std::uint32_t price, int move) {
            const std::uint32_t next = static_cast<std::uint32_t>(index(m.i, m.j, m.layer)) * kDirections + direction;
            const std::uint32_t total = g + price;
            if (total >= cost_[next])
                return;
            if (cost_[next] == kUnreached)
                touched_.push_back(next);
            cost_[next] = total;
            step_[next] = static_cast<std::uint8_t>(move | (d << 3));
            push(next, m, total + estimate(m.i, m.j));
        };

        const Plane& plane = n.layer == kLi ? li : met1;
        const std::uint32_t straight = n.layer == kLi ? 1 : met1_step_;
        if (n.layer == kLi || masks.met1_row[n.j]) {
            std::uint32_t price = straight + (d == kAlongY ? bend_ : 0);
            if (n.layer == kMet1 && d != kAlongX && !row_used_[n.j])
                price += new_track_;
            if (n.i + 1 < nx_ && plane.at(n.i + 1, n.j))
                relax({n.i + 1, n.j, n.layer}, kAlongX, price, kPlusX);
            if (n.i > 0 && plane.at(n.i - 1, n.j))
                relax({n.i - 1, n.j, n.layer}, kAlongX, price, kMinusX);
        }
        if (n.layer == kLi || masks.met1_column[n.i]) {
            const std::uint32_t price = straight + (d == kAlongX ? bend_ : 0);
            if (n.j + 1 < ny_ && plane.at(n.i, n.j + 1))
                relax({n.i, n.j + 1, n.layer}, kAlongY, price, kPlusY);
            if (n.j > 0 && plane.at(n.i, n.j - 1))
                relax({n.i, n.j - 1, n.layer}, kAlongY, price, kMinusY);
        }
        if (!li_only && masks.via.at(n.i, n.j))
            relax({n.i, n.j, 1 - n.layer}, kStill, via_, kVia);
    }
    return done(false);
}

std::vector<Shape> Router::shapes_of(const std::string& net, const std::vector<Node>& path) const
{
    std::vector<Shape> out;
    if (path.size() < 2)
        return out;
    auto x = [&](const Node& v) { return x_of(v.i); };
    auto y = [&](const Node& v) { return y_of(v.j); };
    auto flat = [](const Node& a, const Node& b) { return a.j == b.j; };

    auto wire = [&](size_t first, size_t last) {
        const Node& a = path[first];
        const Node& b = path[last];
        const bool li = a.layer == kLi;
        const Coord half = (li ? li_width_ : met1_width_) / 2;
        out.push_back({li ? Layer::li1 : Layer::met1,
                       {std::min(x(a), x(b)) - half, std::min(y(a), y(b)) - half, std::max(x(a), x(b)) + half,
                        std::max(y(a), y(b)) + half},
                       net});
    };

    // the met1 pad lies along the met1 wire that leaves the via
    auto via = [&](size_t lower, size_t upper) {
        const Node& v = path[lower];
        const size_t m = path[upper].layer == kMet1 ? upper : lower;
        bool along_x = true;
        if (m + 1 < path.size() && path[m + 1].layer == kMet1)
            along_x = flat(path[m], path[m + 1]);
        else if (m > 0 && path[m - 1].layer == kMet1)
            along_x = flat(path[m - 1], path[m]);
        out.push_back({Layer::mcon, centred(x(v), y(v), cut_, cut_), net});
        out.push_back({Layer::li1, centred(x(v), y(v), li_width_, li_width_), net});
        out.push_back({Layer::met1,
                       along_x ? centred(x(v), y(v), pad_long_, pad_short_)
                               : centred(x(v), y(v), pad_short_, pad_long_),
                       net});
    };

    size_t start = 0;
    for (size_t k = 1; k < path.size(); ++k) {
        const Node& prev = path[k - 1];
        const Node& cur = path[k];
        if (cur.layer != prev.layer) {
            if (k - 1 > start)
                wire(start, k - 1);
            via(k - 1, k);
            start = k;
            continue;
        }
        if (k - 1 > start && flat(path[start], path[start + 1]) != flat(prev, cur)) {
            wire(start, k - 1);
            start = k - 1;
        }
    }
    if (path.size() - 1 > start)
        wire(start, path.size() - 1);
    return out;
}

// Whether any shape of a routed net, its vias included, closes a node or a via
// of the path.
bool Router::blocks(const std::vector<Shape>& shapes, const std::vector<Node>& path) const
{
    for (size_t k = 0; k < path.size(); ++k) {
        const Node& n = path[k];
        const bool via = k > 0 && path[k - 1].layer != n.layer;
        for (const Shape& s : shapes) {
            if (n.layer == kLi && s.layer == Layer::li1 && reach(s.rect, li_wire_).holds(n.i, n.j))
                return true;
            if (n.layer == kMet1 && s.layer == Layer::met1 && reach(s.rect, met1_wire_).holds(n.i, n.j))
                return true;
            if (!via)
                continue;

            // a via here places a li1 landing, a met1 pad and a cut
            const Coord steps = s.layer == Layer::li1    ? li_wire_
                                : s.layer == Layer::met1 ? met1_via_
                                : s.layer == Layer::mcon ? cut_via_
                                                         : -1;
            if (steps >= 0 && reach(s.rect, steps).holds(n.i, n.j))
                return true;
        }
    }
    return false;
}

// The last routed net with a shape on the path that the failing net would
// take if no net were routed, or none.
std::string Router::blocker(const std::string& net)
{
    auto groups = components(net);
    if (groups.size() < 2)
        return "";
    if (base_.via.cells.empty())
        make_base();
    masks_for(net, true, false, masks_);
    std::vector<Node> path;
    std::vector<std::vector<Piece>> rest(groups.begin() + 1, groups.end());
    if (!search(masks_, groups[0], rest, true, path) && !search(masks_, groups[0], rest, false, path))
        return "";
    for (auto it = order_.rbegin(); it != order_.rend(); ++it) {
        auto found = routed_.find(*it);
        if (*it != net && found != routed_.end() && blocks(found->second, path))
            return *it;
    }
    return "";
}

// the last routed net that has shapes to rip up, or none
std::string Router::latest_routed() const
{
    for (auto it = order_.rbegin(); it != order_.rend(); ++it) {
        auto found = routed_.find(*it);
        if (found != routed_.end() && !found->second.empty())
            return *it;
    }
    return "";
}

void Router::route_net(const std::string& net)
{
    while (true) {
        auto groups = components(net);
        if (groups.size() < 2)
            return;
        if (base_.via.cells.empty())
            make_base();
        refresh_rows();
        masks_for(net, false, true, masks_);
        std::vector<Node> path;
        std::vector<std::vector<Piece>> rest(groups.begin() + 1, groups.end());

        // li1 alone first, so that a via is taken only where li1 has no way
        if (!search(masks_, groups[0], rest, true, path) && !search(masks_, groups[0], rest, false, path))
            throw RouteError(net);
        for (const Shape& s : shapes_of(net, path))
            routed_[net].push_back(s);
        if (path.size() == 1)
            throw RouteError(net);
    }
}

// The net order. Nets named as clocks in the cell source go first, then nets
// whose gate contacts stand on several columns, then the rest; within each
// class, nets with more pieces to join go first, then nets of wider span
// (the half perimeter of their shapes), then by name.
std::vector<std::string> Router::order() const
{
    std::set<std::string> names;
    std::map<std::string, std::set<Coord>> gate_columns;
    std::map<std::string, Rect> box;
    for (const Shape& s : layout_.shapes) {
        if (s.layer == Layer::polycont && !s.net.empty())
            gate_columns[s.net].insert((s.rect.x1 + s.rect.x2) / 2);
        if (!is_conductor(s.layer) || s.net.empty())
            continue;
        auto [it, added] = box.emplace(s.net, s.rect);
        Rect& b = it->second;
        if (!added)
            b = {std::min(b.x1, s.rect.x1), std::min(b.y1, s.rect.y1), std::max(b.x2, s.rect.x2),
                 std::max(b.y2, s.rect.y2)};
        names.insert(s.net);
    }
    struct Key {
        int rank;
        int pieces;
        Coord span;
        std::string net;
        bool operator<(const Key& o) const
        {
            if (rank != o.rank)
                return rank < o.rank;
            if (pieces != o.pieces)
                return pieces > o.pieces;
            if (span != o.span)
                return span > o.span;
            return net < o.net;
        }
    };
    std::vector<Key> keys;
    for (const std::string& net : names) {
        const bool clock = std::find(options_.clocks.begin(), options_.clocks.end(), net) != options_.clocks.end();
        const auto columns = gate_columns.find(net);
        const bool several = columns != gate_columns.end() && columns->second.size() > 1;
        const Rect& b = box.at(net);
        keys.push_back({clock ? 0 : several ? 1 : 2, static_cast<int>(components(net).size()),
                        b.width() + b.height(), net});
    }
    std::sort(keys.begin(), keys.end());
    std::vector<std::string> out;
    for (const Key& k : keys)
        out.push_back(k.net);
    return out;
}

RouteReport Router::run()
{
    RouteReport report;

    // one met1 track over each pin stays free for the block's router
    for (const Label& label : layout_.labels) {
        if (label.layer != Layer::li1 || label.kind != LabelKind::port)
            continue;
        const Coord centre = (label.rect.y1 + label.rect.y2) / 2;
        const Coord k = (centre - t_.met1_offset + t_.met1_pitch / 2) / t_.met1_pitch;
        const Coord track = t_.met1_offset + k * t_.met1_pitch;
        reserved_.push_back({label.rect.x1 - pad_long_ / 2, track - met1_width_ / 2, label.rect.x2 + pad_long_ / 2,
                             track + met1_width_ / 2});
    }

    // A net that fails rips up the last routed net with a shape, vias
    // included, on the path it would take if no net were routed, or else the
    // last routed net, and routes again before it. Where nothing is left to
    // rip up, the other pending nets route first so that they can be. The
    // cell fails when the retries are spent or no net can move.
    std::vector<std::string> pending = order();
    int retries = t_.retries;
    size_t stalled = 0;
    while (!pending.empty()) {
        const std::string net = pending.front();
        try {
            route_net(net);
            pending.erase(pending.begin());
            order_.push_back(net);
            ++report.nets;
            stalled = 0;
            continue;
        } catch (const RouteError&) {
            routed_.erase(net);
        }
        std::string victim;
        if (retries > 0) {
            victim = blocker(net);
            if (victim.empty())
                victim = latest_routed();
        }
        if (!victim.empty()) {
            --retries;
            ++report.rip_ups;
            stalled = 0;
            routed_.erase(victim);
            order_.erase(std::remove(order_.begin(), order_.end(), victim), order_.end());
            pending.insert(pending.begin() + 1, victim);
            continue;
        }
        if (retries > 0 && ++stalled < pending.size()) {
            std::rotate(pending.begin(), pending.begin() + 1, pending.end());
            continue;
        }
        throw RouteError(layout_.cell + ": net " + net + " cannot be routed after " +
                         counted(report.rip_ups, "rip-up"));
    }

    refresh_rows();
    for (const auto& [net, shapes] : routed_)
        for (const Shape& s : shapes)
            layout_.shapes.push_back(s);
    report.met1_tracks = rows_used_;
    if (options_.met1_tracks >= 0 && report.met1_tracks > options_.met1_tracks)
        throw RouteError(layout_.cell + ": the route takes " + counted(report.met1_tracks, "met1 track") +
                         ", over the cell's met1_tracks of " + std::to_string(options_.met1_tracks));
    layout_.routed_nets = order_;
    close_notches(Layer::li1, t_.rule("li.3"));
    close_notches(Layer::met1, t_.rule("m1.2"));
    return report;
}

// Two wires of one net that pass closer than the spacing rule, such as a via
// pad under a wire that turns just above it, leave a notch that the decks
// count as a spacing fault. Closing each net's shapes by the spacing fills it.
void Router::close_notches(Layer layer, Coord spacing)
{
    using namespace boost::polygon::operators;
    std::set<std::string> nets;
    for (const Shape& s : layout_.shapes)
        if (s.layer == layer && !s.net.empty())
            nets.insert(s.net);

    // on a doubled grid, a bloat of spacing - 1 joins exactly the gaps under
    // the spacing, and the fill keeps the original, even coordinates
    const Coord reach = spacing - 1;
    for (const std::string& net : nets) {
        std::vector<Rect> doubled;
        for (const Rect& r : layout_.rects(layer, net))
            doubled.push_back({2 * r.x1, 2 * r.y1, 2 * r.x2, 2 * r.y2});
        const PolygonSet own = to_set(doubled);
        PolygonSet closed = own;
        closed.bloat(reach, reach, reach, reach);
        closed.shrink(reach, reach, reach, reach);
        closed -= own;
        for (const Rect& r : to_rects(closed))
            layout_.shapes.push_back({layer, {r.x1 / 2, r.y1 / 2, r.x2 / 2, r.y2 / 2}, net});
    }
}

}  // namespace

std::vector<std::string> net_order(const Layout& layout, const Template& t, const RouteOptions& options)
{
    Layout copy = layout;
    return Router(copy, t, options).order();
}

RouteReport route(Layout& layout, const Template& t, const RouteOptions& options)
{
    Layout copy = layout;
    try {
        RouteReport report = Router(copy, t, options).run();
        layout = std::move(copy);
        return report;
    } catch (const RouteError& failure) {
        if (options.met1_tracks < 0)
            throw;

        // Routed without the budget, the cell shows whether the budget is what
        // failed it, and by how many tracks; a route that fits is kept.
        RouteOptions open = options;
        open.met1_tracks = -1;
        Layout trial = layout;
        RouteReport report;
        try {
            report = Router(trial, t, open).run();
        } catch (const RouteError&) {
            throw failure;
        }
        if (report.met1_tracks > options.met1_tracks)
            throw RouteError(layout.cell + ": the route takes " + counted(report.met1_tracks, "met1 track") +
                             ", over the cell's met1_tracks of " + std::to_string(options.met1_tracks));
        layout = std::move(trial);
        return report;
    }
}

}  // namespace agave
