#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "agave/build.hpp"
#include "agave/placer.hpp"
#include "agave/search.hpp"
#include "support.hpp"

using namespace agave;
using namespace agave::testing;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string write(const std::string& name, const std::string& text)
{
    const auto path = scratch(name);
    std::ofstream(path) << text;
    return path.string();
}

// the source with its [[device]] tables in the order given by `order`
std::string reordered(const std::string& text, const std::vector<int>& order)
{
    const std::string mark = "[[device]]";
    std::vector<std::string> blocks;
    size_t at = text.find(mark);
    const std::string head = text.substr(0, at);
    while (at != std::string::npos) {
        const size_t next = text.find(mark, at + mark.size());
        std::string block = text.substr(at, next == std::string::npos ? std::string::npos : next - at);
        if (block.back() != '\n')
            block += "\n";
        blocks.push_back(block + "\n");
        at = next;
    }
    REQUIRE(blocks.size() == order.size());
    std::string out = head;
    for (int k : order)
        out += blocks[k];
    return out;
}

std::string shapes_text(const Layout& layout)
{
    std::ostringstream out;
    for (const Shape& s : layout.shapes)
        out << static_cast<int>(s.layer) << " " << s.rect.x1 << " " << s.rect.y1 << " " << s.rect.x2 << " "
            << s.rect.y2 << " " << s.net << "\n";
    for (const Label& l : layout.labels)
        out << "label " << l.text << " " << l.rect.x1 << " " << l.rect.y1 << " " << l.rect.x2 << " " << l.rect.y2
            << "\n";
    return out.str();
}

std::string orders_text(const std::vector<std::vector<Column>>& orders)
{
    std::string out;
    for (const std::vector<Column>& order : orders) {
        for (const Column& c : order) {
            for (const auto* f : {&c.nmos, &c.pmos})
                out += *f ? " " + (*f)->device + ":" + (*f)->left + ":" + (*f)->right : " -";
            out += "; ";
        }
        out += "\n";
    }
    return out;
}

std::string nand2() { return read(root() + "/tests/cases/search_nand2.toml"); }

Cell nand2_with(const std::string& columns)
{
    return load_cell(write("agave_search_case.toml", nand2() + "\n" + columns), row_template());
}

}  // namespace

TEST_CASE("a source with its devices in another order gets the same layout")
{
    const Template& t = row_template();
    const std::string text = nand2();
    const BuiltCell listed = build_cell(write("agave_search_listed.toml", text), t);
    for (const std::vector<int>& order : {std::vector<int>{3, 2, 1, 0}, std::vector<int>{2, 0, 3, 1}}) {
        const BuiltCell shuffled = build_cell(write("agave_search_shuffled.toml", reordered(text, order)), t);
        CHECK(shapes_text(shuffled.layout) == shapes_text(listed.layout));
    }

    const std::string aoi21 = read(root() + "/tests/cases/search_aoi21.toml");
    const auto orders = column_orders(load_cell(write("agave_search_listed.toml", aoi21), t));
    const auto shuffled = column_orders(load_cell(write("agave_search_shuffled.toml",
                                                        reordered(aoi21, {5, 3, 1, 4, 0, 2})), t));
    REQUIRE(!orders.empty());
    CHECK(orders_text(shuffled) == orders_text(orders));
}

TEST_CASE("of two orders with unequal breaks the one with fewer comes first in either listing")
{
    // no break and a length of 4 half columns, against one break and a length of 2
    const Cell joined = nand2_with("[[column]]\ngate = \"A\"\n"
                                   "nmos = { device = \"MNA\", left = \"VGND\", right = \"n1\" }\n"
                                   "pmos = { device = \"MPA\", left = \"Y\", right = \"VPWR\" }\n\n"
                                   "[[column]]\ngate = \"B\"\n"
                                   "nmos = { device = \"MNB\", left = \"n1\", right = \"Y\" }\n"
                                   "pmos = { device = \"MPB\", left = \"VPWR\", right = \"Y\" }\n");
    const Cell broken = nand2_with("[[column]]\ngate = \"A\"\n"
                                   "nmos = { device = \"MNA\", left = \"VGND\", right = \"n1\" }\n"
                                   "pmos = { device = \"MPA\", left = \"VPWR\", right = \"Y\" }\n\n"
                                   "[[column]]\ngate = \"B\"\n"
                                   "nmos = { device = \"MNB\", left = \"Y\", right = \"n1\" }\n"
                                   "pmos = { device = \"MPB\", left = \"Y\", right = \"VPWR\" }\n");
    const Estimate fewer = estimate(joined, joined.columns);
    const Estimate more = estimate(broken, broken.columns);
    CHECK(fewer.breaks == 0);
    CHECK(more.breaks == 1);
    CHECK(fewer.length > more.length);
    CHECK(fewer < more);
    CHECK(!(more < fewer));

    for (const auto& listing : {std::vector{joined.columns, broken.columns}, std::vector{broken.columns, joined.columns}}) {
        const auto ranked = rank_orders(joined, listing);
        REQUIRE(ranked.size() == 2);
        CHECK(estimate(joined, ranked.front()) == fewer);
    }

    // the search reaches no break from the schematic table in either listing
    for (const std::vector<int>& order : {std::vector<int>{0, 1, 2, 3}, std::vector<int>{3, 2, 1, 0}}) {
        const Cell cell = load_cell(write("agave_search_case.toml", reordered(nand2(), order)), row_template());
        const auto orders = column_orders(cell);
        REQUIRE(!orders.empty());
        CHECK(estimate(cell, orders.front()).breaks == 0);
        CHECK(estimate(cell, orders.front()).length == 2);
    }
}

TEST_CASE("estimates are compared by breaks, then length, then crossings")
{
    for (const auto& [better, worse] : {std::pair{Estimate{0, 9, 9}, Estimate{1, 0, 0}},
                                        std::pair{Estimate{1, 2, 9}, Estimate{1, 3, 0}},
                                        std::pair{Estimate{1, 2, 3}, Estimate{1, 2, 4}}}) {
        CHECK(better < worse);
        CHECK(!(worse < better));
    }
}

TEST_CASE("only fingers of one gate share a column, and the rest stand alone")
{
    const Cell cell = load_cell(root() + "/tests/cases/search_aoi21.toml", row_template());
    const auto orders = column_orders(cell);
    REQUIRE(!orders.empty());
    for (const Column& c : orders.front()) {
        if (c.nmos && c.pmos) {
            CHECK(pairable(cell.device(c.nmos->device), cell.device(c.pmos->device)));
            CHECK_FALSE(cell.split(c));
        }
    }

    // five nmos and six pmos fingers give five pairs and one pmos column
    CHECK(orders.front().size() == 6);
    CHECK(std::count_if(orders.front().begin(), orders.front().end(),
                        [](const Column& c) { return !c.nmos; }) == 1);
}

TEST_CASE("a pin stripe keeps li.1 plus li.3 to another net's gate pad")
{
    const Template& t = row_template();
    Layout layout = bare(um(2.40));
    const Coord x = um(1.20);
    const Coord half = t.rule("li.1") / 2;
    layout.shapes.push_back({Layer::li1, {x - half, um(1.305), x + half, um(1.635)}, "B"});
    auto stripe = [&](Coord centre) { return Rect{centre - half, t.pin_bottom, centre + half, t.pin_top}; };

    const Coord apart = t.rule("li.1") + t.rule("li.3");
    CHECK(apart == um(0.34));
    for (const int side : {-1, 1}) {
        CHECK(stripe_clear(layout, "A", stripe(x + side * apart), t));
        CHECK(!stripe_clear(layout, "A", stripe(x + side * (apart - t.grid)), t));
    }
    CHECK(stripe_clear(layout, "B", stripe(x), t));

    // above the pad, the stripe keeps li.3 from its top
    const Rect over{x - half, um(1.635) + t.rule("li.3"), x + half, t.pin_top};
    CHECK(stripe_clear(layout, "A", over, t));
    CHECK(!stripe_clear(layout, "A", {over.x1, over.y1 - t.grid, over.x2, over.y2}, t));
}

TEST_CASE("chosen pin stripes keep li.3 to every other net, shortened between the stacks where needed")
{
    const Template& t = row_template();
    Cell cell = load_cell(root() + "/tests/cases/search_aoi21.toml", row_template());
    const auto orders = column_orders(cell);
    REQUIRE(!orders.empty());
    cell.columns = orders.front();
    Cell bare_cell = cell;
    bare_cell.pins.clear();
    const Layout placed = place(bare_cell, t);
    REQUIRE(choose_tracks(cell, placed, t) == "");

    const auto gap_stripe = stack_gap(placed, t);
    REQUIRE(gap_stripe);
    std::vector<int> tracks;
    int short_pins = 0;
    for (const Pin& p : cell.pins) {
        INFO("pin " << p.name);
        const Rect stripe{t.li1_track_x(p.track) - t.rule("li.1") / 2, p.bottom, t.li1_track_x(p.track) + t.rule("li.1") / 2,
                          p.top};
        CHECK(stripe_clear(placed, p.name, stripe, t));
        const bool full = p.bottom == t.pin_bottom && p.top == t.pin_top;
        const bool shortened = p.bottom == gap_stripe->first && p.top == gap_stripe->second;
        CHECK((full || shortened));
        short_pins += shortened;
        tracks.push_back(p.track);
    }

    // on aoi21 the full stripe meets a contact stack at some pin's track
    CHECK(short_pins > 0);
    std::sort(tracks.begin(), tracks.end());
    CHECK(std::adjacent_find(tracks.begin(), tracks.end()) == tracks.end());

    // the shortened stripe runs li.3 clear of the highest nmos and lowest pmos stack
    Coord nmos_top = 0;
    Coord pmos_bottom = t.row_height;
    for (const Shape& li : placed.shapes)
        for (const Shape& cut : placed.shapes)
            if (li.layer == Layer::li1 && li.net == cut.net && li.rect.overlaps(cut.rect)) {
                if (cut.layer == Layer::ndiffc)
                    nmos_top = std::max(nmos_top, li.rect.y2);
                if (cut.layer == Layer::pdiffc)
                    pmos_bottom = std::min(pmos_bottom, li.rect.y1);
            }
    CHECK(gap_stripe->first == nmos_top + t.rule("li.3"));
    CHECK(gap_stripe->second == pmos_bottom - t.rule("li.3"));
}

TEST_CASE("every order of the search holds each finger once, in its own row and beside its own gate")
{
    for (const char* name : {"search_nand2", "search_aoi21"}) {
        INFO(name);
        const Cell cell = load_cell(root() + "/tests/cases/" + name + ".toml", row_template());
        const auto orders = column_orders(cell);
        REQUIRE(!orders.empty());
        for (const std::vector<Column>& order : orders) {
            std::map<std::string, int> fingers;
            for (const Column& c : order) {
                REQUIRE((c.nmos || c.pmos));
                if (c.nmos && c.pmos)
                    CHECK(pairable(cell.device(c.nmos->device), cell.device(c.pmos->device)));
                if (c.nmos) {
                    CHECK(cell.device(c.nmos->device).polarity == Polarity::nmos);
                    ++fingers[c.nmos->device];
                }
                if (c.pmos) {
                    CHECK(cell.device(c.pmos->device).polarity == Polarity::pmos);
                    ++fingers[c.pmos->device];
                }
            }
            std::map<std::string, int> listed;
            for (const Device& d : cell.devices)
                listed[d.name] = d.nf;
            CHECK(fingers == listed);
        }
    }
}

// The expected files are the engine's own output for the cases, kept so that
// any change of the search's choices shows up as a diff.
TEST_CASE("the searched cases lay out to their expected .mag and LEF")
{
    std::filesystem::current_path(root());
    for (const char* name : {"search_nand2", "search_aoi21"}) {
        INFO(name);
        const BuiltCell built = build_cell(std::string("tests/cases/") + name + ".toml", row_template());
        CHECK(built.mag == read(root() + "/tests/cases/expected/" + built.cell.name + ".mag"));
        CHECK(built.lef == read(root() + "/tests/cases/expected/" + built.cell.name + ".lef"));
    }
}

TEST_CASE("a source that leaves a pin no legal track fails naming the cell and the pin")
{
    CHECK_THROWS_WITH(build_cell(root() + "/tests/cases/no_pin_track.toml", row_template()),
                      ContainsSubstring("case__no_pin_track") && ContainsSubstring("pin A has no li1 track"));
}

TEST_CASE("a source without columns or tracks lays out within its sites")
{
    const BuiltCell built = build_cell(root() + "/tests/cases/search_nand2.toml", row_template());
    CHECK(built.layout.width == 5 * row_template().site_width);
    CHECK(built.cell.columns.size() == 2);
    CHECK(estimate(built.cell, built.cell.columns).breaks == 0);
    for (const Pin& p : built.cell.pins)
        CHECK(!built.layout.rects(Layer::li1, p.name).empty());
}

TEST_CASE("spare room before a column moves it and the columns after it, and keeps the cell centred")
{
    const Template& t = row_template();
    Cell cell = load_cell(root() + "/cells/aoi21_1.toml", t);

    // The source fixes its pin tracks for its own width, where the shifted
    // gate pads of a wider cell may meet them, so the pins are left out.
    cell.pins.clear();
    auto gates = [&](const Cell& c) {
        std::vector<Coord> x;
        for (const Shape& s : place(c, t).shapes)
            if (s.layer == Layer::polycont)
                x.push_back((s.rect.x1 + s.rect.x2) / 2);
        return x;
    };
    const std::vector<Coord> before = gates(cell);
    cell.columns[4].room = t.site_width;
    const std::vector<Coord> after = gates(cell);
    REQUIRE(before.size() == after.size());
    for (size_t i = 0; i < before.size(); ++i)
        CHECK(after[i] - before[i] == (i < 4 ? -t.site_width / 2 : t.site_width / 2));
}

TEST_CASE("a transmission pair shares a split column only within the finger-sum limit")
{
    const Template& t = row_template();
    const Coord limit = split_finger_limit(t);
    const Device n{"MN", kNmosModel, Polarity::nmos, "m", "clkp", "D", kSubstrate, um(0.42), um(0.50), 1};
    Device p{"MP", kPmosModel, Polarity::pmos, "m", "clkn", "D", kWell, limit - um(0.42), um(0.50), 1};

    CHECK(transmission_pair(n, p, limit));
    std::swap(p.drain, p.source);
    CHECK(transmission_pair(n, p, limit));
    CHECK_FALSE(transmission_pair(n, p, 0));

    p.w += t.grid;
    CHECK_FALSE(transmission_pair(n, p, limit));
    p.w -= t.grid;

    p.source = "fb";
    CHECK_FALSE(transmission_pair(n, p, limit));
    p.source = "m";
    p.drain = "D";
    p.gate = "clkp";
    CHECK_FALSE(transmission_pair(n, p, limit));
}

TEST_CASE("the latch case pairs both transmission gates into split columns")
{
    const BuiltCell built = build_cell(root() + "/tests/cases/tg_latch.toml", row_template());
    const auto split = std::count_if(built.cell.columns.begin(), built.cell.columns.end(),
                                     [&](const Column& c) { return built.cell.split(c); });
    CHECK(split == 2);
    CHECK(built.cell.columns.size() == 7);
}
