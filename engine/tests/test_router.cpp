#include <catch2/catch_test_macros.hpp>

#include "agave/build.hpp"
#include "agave/router.hpp"
#include "support.hpp"

using namespace agave;
using namespace agave::testing;

namespace {

Rect pad_at(Coord x, Coord y)
{
    const Coord side = row_template().rule("li.1");
    return centred(x, y, side, side);
}

std::vector<Shape> added(const Layout& before, const Layout& after)
{
    return {after.shapes.begin() + static_cast<long>(before.shapes.size()), after.shapes.end()};
}

Coord wire_length(const std::vector<Shape>& shapes)
{
    const Coord width = row_template().rule("li.1");
    Coord length = 0;
    for (const Shape& s : shapes)
        if (s.layer == Layer::li1)
            length += std::max(s.rect.width(), s.rect.height()) - width;
    return length;
}

Coord nearest(const std::vector<Shape>& shapes, Layer layer, const Rect& other)
{
    Coord least = 1 << 30;
    for (const Shape& s : shapes)
        if (s.layer == layer)
            least = std::min(least, gap(s.rect, other));
    return least;
}

// Pads of a across the only li1 gap between the walls c and d, pads of b on
// either side of it, and a met1 sheet e over all; the walls and the sheet
// need no routing.
Layout contest(double b_left, double b_right, double c_end, double d_start)
{
    Layout layout = bare(um(2.88));
    layout.shapes.push_back({Layer::li1, pad_at(um(1.44), um(1.5)), "a"});
    layout.shapes.push_back({Layer::li1, pad_at(um(1.44), um(2.5)), "a"});
    layout.shapes.push_back({Layer::li1, pad_at(um(b_left), um(2.0)), "b"});
    layout.shapes.push_back({Layer::li1, pad_at(um(b_right), um(2.0)), "b"});
    layout.shapes.push_back({Layer::li1, {0, um(1.9), um(c_end), um(2.1)}, "c"});
    layout.shapes.push_back({Layer::li1, {um(d_start), um(1.9), um(2.88), um(2.1)}, "d"});
    layout.shapes.push_back({Layer::met1, {0, um(1.3), um(2.88), um(2.7)}, "e"});
    return layout;
}

// a pad of a shut in a box of b on li1 and met1, so that a cannot route
Layout boxed()
{
    Layout layout = bare(um(2.88));
    layout.cell = "agave__boxed";
    layout.shapes.push_back({Layer::li1, pad_at(um(0.48), um(2.0)), "a"});
    layout.shapes.push_back({Layer::li1, pad_at(um(2.40), um(2.0)), "a"});
    for (const Rect& r : {Rect{um(1.9), um(1.5), um(2.88), um(1.67)}, Rect{um(1.9), um(2.33), um(2.88), um(2.5)},
                          Rect{um(1.9), um(1.5), um(2.07), um(2.5)}})
        layout.shapes.push_back({Layer::li1, r, "b"});
    layout.shapes.push_back({Layer::met1, {um(1.9), um(1.5), um(2.88), um(2.5)}, "b"});
    return layout;
}

// b is shorter, and routed first it takes the only li1 gap that a needs
Layout contested_gap() { return contest(0.96, 1.92, 0.6, 2.32); }

}  // namespace

TEST_CASE("clearance rounds up to whole grid steps")
{
    CHECK(clearance_steps(34, 17, 1) == 51);
    CHECK(clearance_steps(34, 17, 2) == 26);
    CHECK(clearance_steps(28, 29, 2) == 29);
}

TEST_CASE("a net on an open grid takes the shortest path")
{
    Layout layout = bare(um(2.88));
    layout.shapes.push_back({Layer::li1, pad_at(um(0.48), um(2.0)), "a"});
    layout.shapes.push_back({Layer::li1, pad_at(um(2.40), um(2.0)), "a"});
    const Layout before = layout;
    const RouteReport report = route(layout, row_template());
    const auto wires = added(before, layout);
    CHECK(report.rip_ups == 0);
    REQUIRE(wires.size() == 1);
    CHECK(wires[0].layer == Layer::li1);
    CHECK(wire_length(wires) == um(1.92));
}

TEST_CASE("a net detours around a blocked node")
{
    Layout layout = bare(um(2.88));
    layout.shapes.push_back({Layer::li1, pad_at(um(0.48), um(2.0)), "a"});
    layout.shapes.push_back({Layer::li1, pad_at(um(2.40), um(2.0)), "a"});
    const Rect wall{um(1.36), um(1.5), um(1.53), um(2.5)};
    layout.shapes.push_back({Layer::li1, wall, "b"});
    const Layout before = layout;
    route(layout, row_template());
    const auto wires = added(before, layout);
    CHECK(wire_length(wires) > um(1.92));
    CHECK(nearest(wires, Layer::li1, wall) >= row_template().rule("li.3"));
}

TEST_CASE("an unroutable net fails with the cell and net named and leaves the layout")
{
    Layout layout = boxed();
    const Layout before = layout;
    try {
        route(layout, row_template());
        FAIL("the boxed net was routed");
    } catch (const RouteError& error) {
        const std::string text = error.what();
        CHECK(text.find("agave__boxed") != std::string::npos);
        CHECK(text.find("net a") != std::string::npos);
    }
    CHECK(layout.shapes.size() == before.shapes.size());
}

TEST_CASE("a wire runs exactly at the clearance beside a rail and not one step inside")
{
    const Template& t = row_template();
    const Coord rail_top = t.rail_li1_width / 2;
    const Coord at_rule = rail_top + t.rule("li.3") + t.rule("li.1") / 2;

    Layout open = bare(um(2.88));
    open.shapes.push_back({Layer::li1, pad_at(um(0.48), at_rule), "a"});
    open.shapes.push_back({Layer::li1, pad_at(um(2.40), at_rule), "a"});
    const Layout before = open;
    route(open, t);
    const auto wires = added(before, open);
    REQUIRE(wires.size() == 1);
    CHECK(gap(wires[0].rect, {0, -rail_top, um(2.88), rail_top}) == t.rule("li.3"));

    Layout tight = bare(um(2.88));
    tight.shapes.push_back({Layer::li1, pad_at(um(0.48), at_rule - t.grid), "a"});
    tight.shapes.push_back({Layer::li1, pad_at(um(2.40), at_rule - t.grid), "a"});
    CHECK_THROWS_AS(route(tight, t), RouteError);
}

TEST_CASE("a via stands exactly at the clearance beside a rail and not one step inside")
{
    const Template& t = row_template();
    const Coord rail_top = t.rail_met1_width / 2;
    const Coord pad = t.rule("mcon.1") + 2 * t.rule("m1.5");
    const Coord at_rule = rail_top + t.rule("m1.2") + pad / 2;
    const Coord column = t.met1_offset + t.met1_pitch;
    const Coord keep = t.rule("li.3") + t.rule("li.1") / 2;
    const Coord bar = t.rule("li.1");

    // li1 of another net walls the pad in on three sides, so the via can
    // stand only on the pad itself
    auto case_at = [&](Coord y) {
        Layout layout = bare(um(2.88));
        layout.shapes.push_back({Layer::li1, pad_at(column, y), "a"});
        layout.shapes.push_back(
            {Layer::met1, {column - t.rule("m1.1") / 2, y + um(0.6), column + t.rule("m1.1") / 2, y + um(1.2)}, "a"});
        layout.shapes.push_back({Layer::li1, {column - keep - bar, y - um(0.1), column - keep, y + keep + bar}, "b"});
        layout.shapes.push_back({Layer::li1, {column + keep, y - um(0.1), column + keep + bar, y + keep + bar}, "b"});
        layout.shapes.push_back({Layer::li1, {column - keep - bar, y + keep, column + keep + bar, y + keep + bar}, "b"});
        return layout;
    };

    Layout open = case_at(at_rule);
    const Layout before = open;
    route(open, t);
    const auto shapes = added(before, open);
    const Rect rail{0, -rail_top, um(2.88), rail_top};
    CHECK(nearest(shapes, Layer::met1, rail) == t.rule("m1.2"));
    for (const Shape& s : shapes)
        if (s.layer == Layer::met1 && s.rect.width() == t.rule("m1.1"))
            CHECK((s.rect.x1 + s.rect.x2) / 2 % t.met1_pitch == t.met1_offset);

    Layout tight = case_at(at_rule - t.grid);
    CHECK_THROWS_AS(route(tight, t), RouteError);
}

TEST_CASE("the net of wider span routes first, where shortest first would need a rip-up")
{
    // b is the shorter net; routed first, its straight wire shuts a out
    Template t = row_template();
    t.retries = 0;
    Layout blocked = contested_gap();
    blocked.shapes.push_back({Layer::li1, {um(0.96), um(1.915), um(1.92), um(2.085)}, "b"});
    CHECK_THROWS_AS(route(blocked, t), RouteError);

    Layout layout = contested_gap();
    const auto order = net_order(layout, t);
    REQUIRE(order.size() >= 2);
    CHECK(order[0] == "a");
    CHECK(order[1] == "b");
    const RouteReport report = route(layout, t);
    CHECK(report.rip_ups == 0);
    CHECK(report.nets == static_cast<int>(order.size()));
}

TEST_CASE("clock nets and nets with gate contacts on several columns route first")
{
    const Template& t = row_template();
    Layout layout = bare(um(2.88));
    const Coord cut = t.rule("licon.1");
    auto pads = [&](const std::string& net, std::vector<std::pair<double, double>> at) {
        for (const auto& [x, y] : at)
            layout.shapes.push_back({Layer::li1, pad_at(um(x), um(y)), net});
    };
    pads("wide", {{0.3, 1.0}, {2.5, 3.0}});
    pads("three", {{0.5, 2.0}, {1.0, 2.0}, {1.5, 2.0}});
    pads("gates", {{0.5, 1.5}, {1.0, 1.5}});
    for (double x : {0.5, 1.0})
        layout.shapes.push_back({Layer::polycont, centred(um(x), um(1.5), cut, cut), "gates"});
    pads("clk", {{2.0, 1.2}, {2.2, 1.2}});
    pads("one_gate", {{2.0, 2.6}, {2.4, 2.6}});
    layout.shapes.push_back({Layer::polycont, centred(um(2.0), um(2.6), cut, cut), "one_gate"});

    RouteOptions options;
    options.clocks = {"clk"};
    const auto order = net_order(layout, t, options);
    REQUIRE(order.size() >= 5);
    // then more pieces first, then wider span, and a gate on one column counts for nothing
    CHECK(std::vector<std::string>(order.begin(), order.begin() + 5) ==
          std::vector<std::string>{"clk", "gates", "three", "wide", "one_gate"});
    CHECK(net_order(layout, t)[0] == "gates");
}

namespace {

// b spans wider than a, routes first and takes the only li1 gap that a needs
Layout wide_contest() { return contest(0.8, 2.1, 0.45, 2.45); }

}  // namespace

TEST_CASE("a net rips up the routed net that blocks it and both route")
{
    Layout layout = wide_contest();
    REQUIRE(net_order(layout, row_template())[0] == "b");
    const RouteReport report = route(layout, row_template());
    CHECK(report.rip_ups == 1);
}

TEST_CASE("rip-up stops after the template's count of retries")
{
    Template t = row_template();
    t.retries = 0;
    Layout layout = wide_contest();
    CHECK_THROWS_AS(route(layout, t), RouteError);
}

TEST_CASE("a net blocked only by the via of a routed net rips that net up")
{
    // Pads of b and a stand one met1 column apart in a pocket of li1 of w,
    // which is open only to the left of b. a can lift to met1 only on its own
    // pad, and b, which spans wider and routes first, lifts on its own pad,
    // whose met1 pad stands closer to a's via than m1.2 plus half of a's pad
    // but clear of a's wires. b's second way runs left on li1 and lifts there.
    const Template& t = row_template();
    const Coord xb = um(1.295);
    const Coord xa = um(1.665);
    const Coord y = um(1.665);
    Layout layout = bare(um(2.88));
    layout.shapes.push_back({Layer::li1, pad_at(xb, y), "b"});
    layout.shapes.push_back({Layer::li1, pad_at(xa, y), "a"});
    layout.shapes.push_back({Layer::met1, {um(0.3), um(2.705), um(1.365), um(2.845)}, "b"});
    layout.shapes.push_back({Layer::met1, {um(1.595), um(2.3), um(1.735), um(2.9)}, "a"});
    for (const Rect& r : {Rect{0, um(1.92), um(2.09), um(2.09)}, Rect{um(1.195), um(1.24), um(2.09), um(1.41)},
                          Rect{um(1.92), um(1.24), um(2.09), um(2.09)}})
        layout.shapes.push_back({Layer::li1, r, "w"});
    REQUIRE(net_order(layout, t)[0] == "b");

    const Layout before = layout;
    const RouteReport report = route(layout, t);
    CHECK(report.rip_ups == 1);
    const Rect cut = centred(xa, y, t.rule("mcon.1"), t.rule("mcon.1"));
    bool via_on_a = false;
    for (const Shape& s : added(before, layout)) {
        if (s.layer == Layer::mcon && s.rect == cut)
            via_on_a = s.net == "a";
        if (s.layer == Layer::mcon && s.net == "b")
            CHECK(s.rect.x2 < xb);
    }
    CHECK(via_on_a);
}

TEST_CASE("a net that no rip-up frees fails after the full count of rip-ups with the cell and net named")
{
    Template t = row_template();
    t.retries = 3;
    Layout layout = boxed();
    layout.shapes.push_back({Layer::li1, pad_at(um(0.48), um(3.0)), "c"});
    layout.shapes.push_back({Layer::li1, pad_at(um(1.44), um(3.0)), "c"});
    const Layout before = layout;
    try {
        route(layout, t);
        FAIL("the boxed net was routed");
    } catch (const RouteError& error) {
        const std::string text = error.what();
        CHECK(text.find("agave__boxed") != std::string::npos);
        CHECK(text.find("net a cannot be routed after 3 rip-ups") != std::string::npos);
    }
    CHECK(layout.shapes.size() == before.shapes.size());
}

namespace {

// Two nets whose pads stand in pockets of a li1 plate of w that leaves no
// room for li1 elsewhere, one met1 row each, so that each must cross on
// met1 along a row of its own.
Layout two_rows()
{
    Layout layout = bare(um(2.88));
    layout.cell = "agave__rows";
    std::vector<Rect> holes;
    for (const auto& [net, y] : {std::pair<const char*, double>{"a", 1.295}, {"b", 2.405}})
        for (double x : {0.555, 2.035}) {
            const Rect pad = pad_at(um(x), um(y));
            layout.shapes.push_back({Layer::li1, pad, net});
            holes.push_back(pad.bloated(row_template().rule("li.3")));
        }
    for (const Rect& r : subtract({Rect{0, um(0.43), um(2.88), um(3.64)}}, holes))
        layout.shapes.push_back({Layer::li1, r, "w"});
    return layout;
}

}  // namespace

TEST_CASE("a route within the met1 budget passes at the budget and fails one track over it")
{
    const Template& t = row_template();
    RouteOptions options;
    options.met1_tracks = 2;
    Layout layout = two_rows();
    const RouteReport report = route(layout, t, options);
    CHECK(report.met1_tracks == 2);

    options.met1_tracks = 1;
    Layout over = two_rows();
    const Layout before = over;
    try {
        route(over, t, options);
        FAIL("a route over the budget passed");
    } catch (const RouteError& error) {
        const std::string text = error.what();
        CHECK(text.find("agave__rows") != std::string::npos);
        CHECK(text.find("takes 2 met1 tracks") != std::string::npos);
        CHECK(text.find("met1_tracks of 1") != std::string::npos);
    }
    CHECK(over.shapes.size() == before.shapes.size());
}

TEST_CASE("of the shortest paths the router lays the one with the fewest bends")
{
    const Template& t = row_template();

    // every monotone path between the pads is as short; an L has one bend
    Layout open = bare(um(2.88));
    open.shapes.push_back({Layer::li1, pad_at(um(0.48), um(1.2)), "a"});
    open.shapes.push_back({Layer::li1, pad_at(um(2.40), um(2.6)), "a"});
    const Layout before = open;
    route(open, t);
    const auto wires = added(before, open);
    CHECK(wire_length(wires) == um(1.92) + um(1.4));
    CHECK(wires.size() == 2);

    // Round a wall, the shortest detour climbs, crosses and comes down in two
    // bends; a wave that counts steps alone may turn once more on the way up,
    // as the router did before bends had a cost.
    Layout wall = bare(um(2.88));
    wall.shapes.push_back({Layer::li1, pad_at(um(0.48), um(2.0)), "a"});
    wall.shapes.push_back({Layer::li1, pad_at(um(2.40), um(2.0)), "a"});
    wall.shapes.push_back({Layer::li1, {um(1.36), um(1.5), um(1.53), um(2.5)}, "b"});
    const Layout walled = wall;
    route(wall, t);
    const auto detour = added(walled, wall);
    const Coord climb = um(0.5) + t.rule("li.3") + t.rule("li.1") / 2;
    CHECK(wire_length(detour) == um(1.92) + 2 * climb);
    CHECK(detour.size() == 3);
    for (const Shape& s : detour)
        CHECK(s.layer == Layer::li1);
}

namespace {

// two li1 arms of net a joined at their right ends, `gap` apart
Layout fork(Coord gap)
{
    Layout layout = bare(um(2.88));
    const Coord top = um(1.67) + gap;
    for (const Rect& r : {Rect{um(0.5), um(1.5), um(1.5), um(1.67)}, Rect{um(0.5), top, um(1.5), top + um(0.17)},
                          Rect{um(1.33), um(1.5), um(1.5), top + um(0.17)}})
        layout.shapes.push_back({Layer::li1, r, "a"});
    return layout;
}

}  // namespace

TEST_CASE("a notch one grid step under the spacing rule inside one net is filled")
{
    const Template& t = row_template();
    Layout layout = fork(t.rule("li.3") - t.grid);
    route(layout, t);
    CHECK(merge(layout.rects(Layer::li1, "a")).size() == 1);
}

TEST_CASE("a gap of exactly the spacing rule inside one net is left open")
{
    const Template& t = row_template();
    Layout layout = fork(t.rule("li.3"));
    route(layout, t);
    CHECK(merge(layout.rects(Layer::li1, "a")).size() > 1);
}

TEST_CASE("two rectangles join solidly only where their neck is at least the width")
{
    const Coord w = um(0.17);
    const Rect pad{0, 0, um(0.17), um(1.0)};
    const auto corner = [&](double dx, double dy) {
        return Rect{um(0.17) - um(dx), um(1.0) - um(dy), um(0.34) - um(dx), um(2.0) - um(dy)};
    };
    struct Case {
        const char* what;
        Rect other;
        bool solid;
    };
    const Case cases[] = {
        {"corner overlap 0.08 by 0.10", corner(0.08, 0.10), false},
        {"corner overlap 0.10 by 0.14, diagonal 0.172", corner(0.10, 0.14), true},
        {"corner overlap 0.10 by 0.135, diagonal 0.169", corner(0.10, 0.135), false},
        {"edge shared over 0.17", corner(0.17, 0.0), true},
        {"edge shared over 0.165", corner(0.165, 0.0), false},
        {"wire ending square on the pad", Rect{0, um(1.0), um(0.17), um(2.0)}, true},
        {"wire crossing the pad", Rect{um(-0.5), um(0.4), um(0.6), um(0.57)}, true},
        {"one grid step apart", Rect{0, um(1.005), um(0.17), um(2.0)}, false},
    };
    for (const Case& c : cases) {
        INFO(c.what);
        CHECK(joins_solidly(pad, c.other, w) == c.solid);
        CHECK(joins_solidly(c.other, pad, w) == c.solid);
    }
}

TEST_CASE("a contact stack that meets a pin stripe at a neck is routed to it at the neck")
{
    const Template& t = row_template();
    Layout layout = bare(um(1.44));
    const Rect stripe{um(1.115), um(1.20), um(1.285), um(2.27)};
    const Rect stack{um(1.025), um(2.17), um(1.195), um(3.60)};
    layout.shapes.push_back({Layer::li1, stripe, "Y"});
    layout.shapes.push_back({Layer::li1, stack, "Y"});
    const Layout before = layout;
    route(layout, t);
    const auto wires = added(before, layout);
    REQUIRE_FALSE(wires.empty());
    const Rect neck{std::max(stripe.x1, stack.x1), std::max(stripe.y1, stack.y1), std::min(stripe.x2, stack.x2),
                    std::min(stripe.y2, stack.y2)};
    for (const Shape& s : wires)
        CHECK(s.rect.touches(neck));
}

TEST_CASE("every two mcons of a built cell keep mcon.2, whatever their nets")
{
    const Template& t = row_template();
    for (const char* source : {"/cells/dfxtp_1.toml", "/cells/aoi21_1.toml", "/tests/cases/tg_latch.toml"}) {
        const BuiltCell built = build_cell(root() + source, t);
        const std::vector<Rect> cuts = built.layout.rects(Layer::mcon);
        for (size_t a = 0; a < cuts.size(); ++a)
            for (size_t b = a + 1; b < cuts.size(); ++b) {
                INFO(source << ": cuts at " << format_um(cuts[a].x1) << ", " << format_um(cuts[a].y1) << " and "
                            << format_um(cuts[b].x1) << ", " << format_um(cuts[b].y1));
                CHECK((gap(cuts[a], cuts[b]) >= t.rule("mcon.2") && !cuts[a].overlaps(cuts[b])));
            }
    }
}

TEST_CASE("a net blocked only in the first column of a routed wire's reach rips that wire's net up")
{
    // a passes round the end of the li1 wall of w in the first column that
    // li.3 leaves beside it, x0. b spans wider and routes first, straight up
    // at xb, where its wire's reach starts at x0 exactly, and c, routed next,
    // blocks nothing. A met1 sheet of e keeps every net on li1, and b's pads
    // leave no room for a between them and the rails.
    const Template& t = row_template();
    const Coord wall_end = um(1.0);
    const Coord x0 = wall_end + clearance_steps(t.rule("li.3"), t.rule("li.1") / 2, t.grid) * t.grid;
    auto case_at = [&](Coord xb) {
        Layout layout = bare(um(2.88));
        layout.shapes.push_back({Layer::li1, {0, um(1.8), wall_end, um(2.2)}, "w"});
        layout.shapes.push_back({Layer::li1, pad_at(um(0.5), um(1.2)), "a"});
        layout.shapes.push_back({Layer::li1, pad_at(um(0.5), um(2.8)), "a"});
        layout.shapes.push_back({Layer::li1, pad_at(xb, um(0.7)), "b"});
        layout.shapes.push_back({Layer::li1, pad_at(xb, um(3.37)), "b"});
        layout.shapes.push_back({Layer::li1, pad_at(um(2.4), um(1.0)), "c"});
        layout.shapes.push_back({Layer::li1, pad_at(um(2.4), um(3.2)), "c"});
        layout.shapes.push_back({Layer::met1, {0, um(0.6), um(2.88), um(3.47)}, "e"});
        return layout;
    };
    Template once = t;
    once.retries = 1;

    const Coord xb = x0 + t.rule("li.1") + t.rule("li.3") - t.grid;
    Layout layout = case_at(xb);
    const auto order = net_order(layout, once);
    REQUIRE(order.size() >= 3);
    REQUIRE(std::vector<std::string>(order.begin(), order.begin() + 3) == std::vector<std::string>{"b", "c", "a"});
    const Layout before = layout;
    const RouteReport report = route(layout, once);
    CHECK(report.rip_ups == 1);
    bool at_x0 = false;
    for (const Shape& s : added(before, layout))
        if (s.net == "a" && s.layer == Layer::li1 && s.rect.height() > s.rect.width())
            at_x0 = at_x0 || (s.rect.x1 + s.rect.x2) / 2 == x0;
    CHECK(at_x0);

    // one grid step further right, b leaves a its way
    Layout apart = case_at(xb + t.grid);
    CHECK(route(apart, once).rip_ups == 0);
}

namespace {

// Net y's pads stand on either side of a li1 wall of w, and y passes round
// its end on li1, the long way, where a via on each side would be shorter.
// The pad at the left edge stands in a pocket between the wall and the VPWR
// rail whose nodes only y may use, and x, which spans wider, routes first
// along the top with a flood that reaches round the pocket. A mark left from
// that flood would shut one side of y's li1 flood in, and y would take vias.
Layout pocket(bool pocket_first)
{
    Layout layout = bare(um(5.76));
    layout.shapes.push_back({Layer::li1, {0, um(1.9), um(1.2), um(2.72)}, "w"});
    layout.shapes.push_back({Layer::li1, {um(1.0), um(1.9), um(3.0), um(2.1)}, "w"});
    layout.shapes.push_back({Layer::li1, pad_at(um(1.6), um(3.5)), "x"});
    layout.shapes.push_back({Layer::li1, pad_at(um(5.0), um(3.5)), "x"});
    const Shape inside{Layer::li1, pad_at(um(0.45), um(3.31)), "y"};
    const Shape outside{Layer::li1, pad_at(um(1.0), um(1.2)), "y"};
    layout.shapes.push_back(pocket_first ? inside : outside);
    layout.shapes.push_back(pocket_first ? outside : inside);
    return layout;
}

}  // namespace

TEST_CASE("a search that starts or ends inside an earlier net's flood still finds its li1 way")
{
    // The router searches from the net's first piece, so the two listings
    // put the pocket at the start and at the end of y's search.
    for (const bool pocket_first : {true, false}) {
        INFO((pocket_first ? "pocket pad listed first" : "pocket pad listed second"));
        Layout layout = pocket(pocket_first);
        REQUIRE(net_order(layout, row_template())[0] == "x");
        const Layout before = layout;
        const RouteReport report = route(layout, row_template());
        CHECK(report.rip_ups == 0);
        int y_li1 = 0;
        for (const Shape& s : added(before, layout)) {
            CHECK(s.layer == Layer::li1);
            y_li1 += s.net == "y";
        }
        CHECK(y_li1 >= 3);
    }
}
