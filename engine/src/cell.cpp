#include "agave/cell.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>

#include "agave/toml_read.hpp"

namespace agave {

const char* const kNmosModel = "sky130_fd_pr__nfet_g5v0d10v5";
const char* const kPmosModel = "sky130_fd_pr__pfet_g5v0d10v5";

std::vector<std::string> Cell::supplies() const
{
    if (kind == CellKind::logic)
        return {"VGND", "VNB", "VPB", "VPWR"};
    return {"VGND", "VPWR"};
}

std::vector<std::string> Cell::ports() const
{
    std::vector<std::string> order;
    for (const Pin& p : pins)
        if (p.direction == Direction::input)
            order.push_back(p.name);
    for (const std::string& s : supplies())
        order.push_back(s);
    for (const Pin& p : pins)
        if (p.direction == Direction::output)
            order.push_back(p.name);
    return order;
}

const Device& Cell::device(const std::string& wanted) const
{
    for (const Device& d : devices)
        if (d.name == wanted)
            return d;
    throw std::runtime_error(source + ": no device " + wanted);
}

const Pin* Cell::pin(const std::string& wanted) const
{
    for (const Pin& p : pins)
        if (p.name == wanted)
            return &p;
    return nullptr;
}

namespace {

[[noreturn]] void fail(const std::string& where, const std::string& what)
{
    throw std::runtime_error(where + ": " + what);
}

const toml::array* array_of_tables(const toml::table& doc, const char* key, const std::string& where)
{
    const toml::node* node = doc.get(key);
    if (!node)
        return nullptr;
    const toml::array* items = node->as_array();
    if (!items || !items->is_array_of_tables())
        fail(where, std::string(key) + " must be an array of tables");
    return items;
}

std::vector<std::string> string_list(const toml::table& doc, const char* key, const std::string& where)
{
    std::vector<std::string> out;
    const toml::node* node = doc.get(key);
    if (!node)
        return out;
    const toml::array* items = node->as_array();
    if (!items)
        fail(where, std::string(key) + " must be a list of names");
    for (const toml::node& item : *items) {
        auto text = item.value_exact<std::string>();
        if (!text)
            fail(where, std::string(key) + " must be a list of names");
        out.push_back(*text);
    }
    return out;
}

template <typename Value>
Value one_of(const std::string& text, const std::string& key,
             std::initializer_list<std::pair<const char*, Value>> choices, const std::string& where)
{
    std::string names;
    for (const auto& [name, value] : choices) {
        if (text == name)
            return value;
        names += names.empty() ? name : std::string(", ") + name;
    }
    fail(where, key + " " + text + " is not one of " + names);
}

Finger read_finger(const toml::table& column, const char* row, const std::string& where)
{
    const toml::table* inner = column[row].as_table();
    if (!inner)
        fail(where, std::string(row) + " must be a table");
    Reader in(*inner, where + " " + row);
    in.refuse_unknown({"device", "left", "right"});
    return {in.text("device"), in.text("left"), in.text("right")};
}

}  // namespace

Cell load_cell(const std::string& path, const Template& t)
{
    toml::table doc = parse_toml_file(path);
    Reader in(doc, path);
    in.refuse_unknown({"name", "kind", "sites", "nets", "probes", "pin", "device", "column"});

    Cell cell;
    cell.source = path;
    cell.name = in.text("name");
    cell.kind = one_of<CellKind>(in.text("kind"), "kind",
                                 {{"logic", CellKind::logic}, {"tap", CellKind::tap}, {"fill", CellKind::fill}}, path);
    cell.sites = in.count("sites");
    if (cell.sites < 1)
        fail(path, "sites must be at least 1");
    if (cell.kind == CellKind::tap && cell.sites != t.tap_sites)
        fail(path, "a tap takes " + std::to_string(t.tap_sites) + " sites in this template");
    cell.nets = string_list(doc, "nets", path);
    cell.probes = string_list(doc, "probes", path);

    std::set<std::string> known;
    for (const std::string& s : cell.supplies())
        known.insert(s);

    if (const toml::array* pins = array_of_tables(doc, "pin", path)) {
        int index = 0;
        for (const toml::node& node : *pins) {
            const std::string where = path + ": pin " + std::to_string(++index);
            Reader pin(*node.as_table(), where);
            pin.refuse_unknown({"name", "direction", "track", "function", "bottom", "top"});
            Pin p;
            p.name = pin.text("name");
            p.direction = one_of<Direction>(pin.text("direction"), "direction",
                                            {{"input", Direction::input}, {"output", Direction::output}}, where);
            p.track = pin.count("track");
            if (p.track < 0 || p.track >= cell.sites)
                fail(where, "track " + std::to_string(p.track) + " is outside the cell's " +
                                std::to_string(cell.sites) + " sites");
            if (p.direction == Direction::output)
                p.function = pin.text("function");
            else if (pin.has("function"))
                fail(where, "an input has no function");
            p.bottom = pin.has("bottom") ? pin.length("bottom") : t.pin_bottom;
            p.top = pin.has("top") ? pin.length("top") : t.pin_top;
            if (p.bottom >= p.top)
                fail(where, "bottom is not below top");
            if (!known.insert(p.name).second)
                fail(where, "net " + p.name + " is named twice");
            cell.pins.push_back(p);
        }
    }
    for (const std::string& n : cell.nets)
        if (!known.insert(n).second)
            fail(path, "net " + n + " is named twice");
    for (const std::string& n : cell.probes)
        if (std::find(cell.nets.begin(), cell.nets.end(), n) == cell.nets.end())
            fail(path, "probe " + n + " is not an inner net");

    auto check_net = [&](const std::string& where, const std::string& net) {
        if (!known.count(net))
            fail(where, "unknown net " + net);
    };

    if (const toml::array* devices = array_of_tables(doc, "device", path)) {
        for (const toml::node& node : *devices) {
            const toml::table& row = *node.as_table();
            const std::string where = path + ": device " + row["name"].value_or(std::string("?"));
            Reader dev(row, where);
            dev.refuse_unknown({"name", "model", "d", "g", "s", "b", "w", "l", "nf"});
            Device d;
            d.name = dev.text("name");
            d.model = dev.text("model");
            if (d.model == kNmosModel)
                d.polarity = Polarity::nmos;
            else if (d.model == kPmosModel)
                d.polarity = Polarity::pmos;
            else
                fail(where, "model " + d.model + " is not " + kNmosModel + " or " + kPmosModel);
            d.drain = dev.text("d");
            d.gate = dev.text("g");
            d.source = dev.text("s");
            d.body = dev.text("b");
            for (const std::string& net : {d.drain, d.gate, d.source, d.body})
                check_net(where, net);
            const char* body = d.polarity == Polarity::nmos ? "VNB" : "VPB";
            if (d.body != body)
                fail(where, std::string("body must be ") + body);
            d.w = dev.length("w");
            d.l = dev.length("l");
            d.nf = dev.count("nf");
            if (d.nf < 1)
                fail(where, "nf must be at least 1");
            if (d.w % d.nf != 0)
                fail(where, "w does not split into nf fingers on the grid");
            if (d.l < t.rule("poly.13"))
                fail(where, "l is under poly.13");
            if (d.finger_width() < t.rule("diff/tap.2"))
                fail(where, "finger width is under diff/tap.2");
            const Coord band = d.polarity == Polarity::nmos ? t.nmos_band() : t.pmos_band();
            if (d.finger_width() > band)
                fail(where, "finger width " + format_um(d.finger_width()) + " um is wider than its band of " +
                                format_um(band) + " um; fold it into more fingers");
            for (const Device& other : cell.devices)
                if (other.name == d.name)
                    fail(where, "device named twice");
            cell.devices.push_back(d);
        }
    }

    std::map<std::string, int> fingers;
    if (const toml::array* columns = array_of_tables(doc, "column", path)) {
        int index = 0;
        for (const toml::node& node : *columns) {
            const toml::table& row = *node.as_table();
            const std::string where = path + ": column " + std::to_string(++index);
            Reader col(row, where);
            col.refuse_unknown({"gate", "nmos", "pmos"});
            Column c;
            c.gate = col.text("gate");
            check_net(where, c.gate);
            if (row.contains("nmos"))
                c.nmos = read_finger(row, "nmos", where);
            if (row.contains("pmos"))
                c.pmos = read_finger(row, "pmos", where);
            if (!c.nmos && !c.pmos)
                fail(where, "has neither an nmos nor a pmos finger");
            for (const auto* finger : {&c.nmos, &c.pmos}) {
                if (!*finger)
                    continue;
                const Finger& f = **finger;
                bool found = false;
                for (const Device& d : cell.devices)
                    found = found || d.name == f.device;
                if (!found)
                    fail(where, "unknown device " + f.device);
                const Device& d = cell.device(f.device);
                const bool want_nmos = finger == &c.nmos;
                if ((d.polarity == Polarity::nmos) != want_nmos)
                    fail(where, "device " + d.name + " is in the wrong row");
                if (d.gate != c.gate)
                    fail(where, "device " + d.name + " has gate " + d.gate + ", not " + c.gate);
                check_net(where, f.left);
                check_net(where, f.right);
                const bool same = (f.left == d.drain && f.right == d.source) ||
                                  (f.left == d.source && f.right == d.drain);
                if (!same)
                    fail(where, "device " + d.name + " joins " + d.drain + " and " + d.source + ", not " + f.left +
                                    " and " + f.right);
                ++fingers[d.name];
            }
            cell.columns.push_back(c);
        }
    }
    for (const Device& d : cell.devices)
        if (fingers[d.name] != d.nf)
            fail(path, "device " + d.name + " has nf = " + std::to_string(d.nf) + " but " +
                           std::to_string(fingers[d.name]) + " columns");

    if (cell.kind == CellKind::logic && cell.devices.empty())
        fail(path, "a logic cell needs devices");
    if (cell.kind != CellKind::logic && (!cell.devices.empty() || !cell.pins.empty()))
        fail(path, "a tap or fill cell has no devices or pins");
    return cell;
}

}  // namespace agave
