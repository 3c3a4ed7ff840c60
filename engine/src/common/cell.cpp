#include "agave/cell.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>

#include "agave/function.hpp"
#include "agave/supplies.hpp"
#include "agave/toml_read.hpp"

namespace agave {

const char* const kNmosModel = "sky130_fd_pr__nfet_g5v0d10v5";
const char* const kPmosModel = "sky130_fd_pr__pfet_g5v0d10v5";

std::vector<std::string> Cell::supplies() const
{
    if (kind == CellKind::logic)
        return {kGround, kSubstrate, kWell, kPower};
    return {kGround, kPower};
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

bool Cell::searched() const
{
    if (kind != CellKind::logic)
        return false;
    if (columns.empty())
        return true;
    return std::any_of(pins.begin(), pins.end(), [](const Pin& p) { return p.open_track; });
}

const Pin* Cell::pin(const std::string& wanted) const
{
    for (const Pin& p : pins)
        if (p.name == wanted)
            return &p;
    return nullptr;
}

const std::string* Cell::gate(const Column& column, Polarity row) const
{
    const std::optional<Finger>& f = row == Polarity::nmos ? column.nmos : column.pmos;
    return f ? &device(f->device).gate : nullptr;
}

bool Cell::split(const Column& column) const
{
    const std::string* n = gate(column, Polarity::nmos);
    const std::string* p = gate(column, Polarity::pmos);
    return n && p && *n != *p;
}

namespace {

template <typename Value>
Value one_of(const Reader& in, const std::string& key,
             std::initializer_list<std::pair<const char*, Value>> choices)
{
    const std::string text = in.text(key);
    std::string names;
    for (const auto& [name, value] : choices) {
        if (text == name)
            return value;
        names += names.empty() ? name : std::string(", ") + name;
    }
    in.fail(key, text + " is not one of " + names);
}

class CellReader {
public:
    CellReader(const std::string& path, const Template& t)
        : path_(path), t_(t), doc_(parse_toml_file(path)), in_(doc_, path)
    {
        cell_.source = path;
    }

    Cell run()
    {
        header();
        pins();
        state();
        inner_nets();
        devices();
        columns();
        fingers();
        design();
        return cell_;
    }

private:
    const toml::array* tables(const char* key) const
    {
        const toml::node* node = doc_.get(key);
        if (!node)
            return nullptr;
        const toml::array* items = node->as_array();
        if (!items || !items->is_array_of_tables())
            in_.fail(key, "must be an array of tables");
        return items;
    }

    std::vector<std::string> names(const char* key) const
    {
        std::vector<std::string> out;
        if (!in_.has(key))
            return out;
        const toml::array* items = doc_.get(key)->as_array();
        if (!items)
            in_.fail(key, "must be a list of names");
        for (const toml::node& item : *items) {
            auto text = item.value_exact<std::string>();
            if (!text)
                in_.fail(key, "must be a list of names");
            if (!is_identifier(*text))
                in_.fail(key, "holds \"" + *text + "\", which is not a name of letters, digits and underscores");
            out.push_back(*text);
        }
        return out;
    }

    void add_net(const Reader& in, const std::string& key, const std::string& net)
    {
        if (!nets_.insert(net).second)
            in.fail(key, "names net " + net + " twice");
    }

    void check_net(const Reader& in, const std::string& key, const std::string& net) const
    {
        if (!nets_.count(net))
            in.fail(key, "names unknown net " + net);
    }

    // name, kind and width
    void header()
    {
        in_.refuse_unknown({"name", "kind", "sites", "nets", "probes", "clocks", "met1_tracks", "state", "pin", "device",
                            "column"});
        cell_.name = in_.port_name("name");
        cell_.kind = one_of<CellKind>(in_, "kind",
                                      {{"logic", CellKind::logic}, {"tap", CellKind::tap}, {"fill", CellKind::fill}});
        cell_.sites = static_cast<int>(in_.count("sites", 1, t_.most_row_sites(),
                                                 "the most that fit between taps " + format_um(t_.tap_row_pitch) +
                                                     " um apart"));
        if (cell_.kind == CellKind::tap && cell_.sites != t_.tap_sites)
            in_.fail("sites", "must be " + std::to_string(t_.tap_sites) + " for a tap in this template");
        for (const std::string& s : cell_.supplies())
            nets_.insert(s);
        if (in_.has("met1_tracks"))
            cell_.met1_tracks = static_cast<int>(in_.count("met1_tracks", 0, free_met1_tracks(t_)));
    }

    void pins()
    {
        const toml::array* items = tables("pin");
        if (!items)
            return;
        int index = 0;
        for (const toml::node& node : *items) {
            Reader in(*node.as_table(), path_, "pin " + std::to_string(++index));
            in.refuse_unknown({"name", "direction", "track", "function", "bottom", "top"});
            Pin p;
            p.name = in.port_name("name");
            p.direction =
                one_of<Direction>(in, "direction", {{"input", Direction::input}, {"output", Direction::output}});
            p.open_track = !in.has("track");
            if (!p.open_track)
                p.track = static_cast<int>(in.count("track", 0, cell_.sites - 1));
            p.open_stripe = !in.has("bottom") && !in.has("top");
            if (p.direction == Direction::output)
                p.function = in.text("function");
            else if (in.has("function"))
                in.fail("function", "is given for an input");
            p.bottom = in.has("bottom") ? in.length("bottom", 0, t_.row_height) : t_.pin_bottom;
            p.top = in.has("top") ? in.length("top", 0, t_.row_height) : t_.pin_top;
            if (p.bottom >= p.top)
                in.fail(in.has("top") ? "top" : "bottom", "leaves the pin stripe empty");
            add_net(in, "name", p.name);
            cell_.pins.push_back(p);
        }
    }

    void inner_nets()
    {
        cell_.nets = names("nets");
        for (const std::string& n : cell_.nets)
            add_net(in_, "nets", n);
        cell_.probes = names("probes");
        for (const std::string& n : cell_.probes)
            if (std::find(cell_.nets.begin(), cell_.nets.end(), n) == cell_.nets.end())
                in_.fail("probes", "names " + n + ", which is not an inner net");

        // a clock is a pin or an inner net, which the router routes first
        cell_.clocks = names("clocks");
        for (const std::string& n : cell_.clocks) {
            const bool inner = std::find(cell_.nets.begin(), cell_.nets.end(), n) != cell_.nets.end();
            if (!inner && !cell_.pin(n))
                in_.fail("clocks", "names " + n + ", which is not a pin or an inner net");
            if (std::count(cell_.clocks.begin(), cell_.clocks.end(), n) > 1)
                in_.fail("clocks", "names " + n + " twice");
        }
    }

    void devices()
    {
        const toml::array* items = tables("device");
        if (!items)
            return;
        int index = 0;
        for (const toml::node& node : *items) {
            const toml::table& row = *node.as_table();
            ++index;
            Reader in(row, path_, "device " + row["name"].value_or(std::to_string(index)));
            in.refuse_unknown({"name", "model", "d", "g", "s", "b", "w", "l", "nf"});
            Device d;
            d.name = in.name("name");
            for (const Device& other : cell_.devices)
                if (other.name == d.name)
                    in.fail("name", "names device " + d.name + " twice");
            d.model = in.text("model");
            if (d.model == kNmosModel)
                d.polarity = Polarity::nmos;
            else if (d.model == kPmosModel)
                d.polarity = Polarity::pmos;
            else
                in.fail("model", d.model + " is not " + kNmosModel + " or " + kPmosModel);
            terminals(in, d);
            size(in, d);
            cell_.devices.push_back(d);
        }
    }

    // bodies tie to VNB and VPB, and those nets to nothing else
    void terminals(const Reader& in, Device& d) const
    {
        d.drain = in.name("d");
        d.gate = in.name("g");
        d.source = in.name("s");
        d.body = in.name("b");
        for (const char* key : {"d", "g", "s", "b"})
            check_net(in, key, in.text(key));
        const char* body = d.polarity == Polarity::nmos ? kSubstrate : kWell;
        if (d.body != body)
            in.fail("b", "is " + d.body + ", but the body of this device must be " + body);
        for (const auto& [key, net] : {std::pair<const char*, std::string>{"d", d.drain}, {"g", d.gate}, {"s", d.source}})
            if (net == kSubstrate || net == kWell)
                in.fail(key, "is " + net + ", which only the bodies may join");
    }

    void size(const Reader& in, Device& d) const
    {
        d.nf = static_cast<int>(in.count("nf", 1, kMostFingers));
        d.w = in.length("w", 1, kLengthLimit);
        d.l = in.length("l", 1, kLengthLimit);
        if (d.l < t_.rule("poly.13"))
            in.fail("l", "= " + format_um(d.l) + " um is under poly.13");
        if (d.w % d.nf != 0)
            in.fail("w", "does not split into nf fingers on the 5 nm grid");
        if (d.finger_width() < t_.rule("diff/tap.2"))
            in.fail("w", "gives a finger of " + format_um(d.finger_width()) + " um, under diff/tap.2");
        const Coord band = d.polarity == Polarity::nmos ? t_.nmos_band() : t_.pmos_band();
        if (d.finger_width() > band)
            in.fail("w", "gives a finger of " + format_um(d.finger_width()) + " um, wider than its band of " +
                             format_um(band) + " um; fold it into more fingers");
    }

    void columns()
    {
        const toml::array* items = tables("column");
        if (!items)
            return;
        int index = 0;
        for (const toml::node& node : *items) {
            const toml::table& row = *node.as_table();
            Reader in(row, path_, "column " + std::to_string(++index));
            in.refuse_unknown({"gate", "nmos", "pmos"});
            // gate is optional and, where given, names the gate of every finger
            Column c;
            std::optional<std::string> gate;
            if (in.has("gate")) {
                gate = in.name("gate");
                check_net(in, "gate", *gate);
            }
            for (const char* key : {"nmos", "pmos"}) {
                if (!row.contains(key))
                    continue;
                const toml::table* inner = row[key].as_table();
                if (!inner)
                    in.fail(key, "must be a table");
                Reader finger_in(*inner, path_, "column " + std::to_string(index) + " " + key);
                (std::string(key) == "nmos" ? c.nmos : c.pmos) = finger(finger_in, key, gate);
            }
            if (!c.nmos && !c.pmos)
                in.fail("nmos", "and pmos are both missing");
            cell_.columns.push_back(c);
        }
    }

    Finger finger(const Reader& in, const std::string& row, const std::optional<std::string>& gate)
    {
        in.refuse_unknown({"device", "left", "right"});
        Finger f{in.name("device"), in.name("left"), in.name("right")};
        const auto found = std::find_if(cell_.devices.begin(), cell_.devices.end(),
                                        [&](const Device& d) { return d.name == f.device; });
        if (found == cell_.devices.end())
            in.fail("device", "names unknown device " + f.device);
        const Device& d = *found;
        if ((d.polarity == Polarity::nmos) != (row == "nmos"))
            in.fail("device", "names " + d.name + ", which belongs in the other row");
        if (gate && d.gate != *gate)
            in.fail("device", "names " + d.name + ", whose gate is " + d.gate + ", not " + *gate);
        check_net(in, "left", f.left);
        check_net(in, "right", f.right);
        const bool same =
            (f.left == d.drain && f.right == d.source) || (f.left == d.source && f.right == d.drain);
        if (!same)
            in.fail("left", "and right join " + f.left + " and " + f.right + ", but " + d.name + " joins " + d.drain +
                                " and " + d.source);
        ++fingers_[d.name];
        return f;
    }

    // the stored state of a latch or flip-flop, clocked and fed by inputs
    void state()
    {
        if (!in_.has("state"))
            return;
        const toml::table* table = doc_.get("state")->as_table();
        if (!table)
            in_.fail("state", "must be a table");
        Reader in(*table, path_, "state");
        in.refuse_unknown({"kind", "clock", "data"});
        State s;
        s.kind = one_of<StateKind>(in, "kind", {{"latch", StateKind::latch}, {"flip_flop", StateKind::flip_flop}});
        s.clock = in.name("clock");
        s.data = in.name("data");
        for (const auto& [key, pin] : {std::pair{"clock", s.clock}, {"data", s.data}}) {
            const Pin* p = cell_.pin(pin);
            if (!p || p->direction != Direction::input)
                in.fail(key, "names " + pin + ", which is no input pin");
        }
        if (s.clock == s.data)
            in.fail("data", "is the clock pin too");
        cell_.state = s;
    }

    // without columns the search pairs the fingers
    void fingers() const
    {
        if (!in_.has("column"))
            return;
        for (const Device& d : cell_.devices) {
            const auto found = fingers_.find(d.name);
            const int columns = found == fingers_.end() ? 0 : found->second;
            if (columns != d.nf)
                in_.fail("column", "holds " + std::to_string(columns) + " fingers of device " + d.name +
                                       ", which has nf = " + std::to_string(d.nf));
        }
    }

    // wrong designs that would still build
    void design() const
    {
        if (cell_.kind != CellKind::logic) {
            for (const char* key : {"pin", "device", "column", "nets", "probes", "clocks", "state"})
                if (in_.has(key))
                    in_.fail(key, "is given for a tap or fill cell, which has none");
            return;
        }
        if (cell_.devices.empty())
            in_.fail("device", "is missing; a logic cell needs devices");

        std::vector<std::string> inputs;
        bool output = false;
        for (const Pin& p : cell_.pins) {
            if (p.direction == Direction::input)
                inputs.push_back(p.name);
            else
                output = true;
        }
        if (!output)
            in_.fail("pin", "has no output; a logic cell needs one");

        // a sequential output is a function of the stored state
        std::vector<std::string> terms = inputs;
        if (cell_.state) {
            terms.push_back("IQ");
            terms.push_back("IQN");
        }

        // outputs first, since an undriven output is the deeper fault
        for (const Direction direction : {Direction::output, Direction::input}) {
            int index = 0;
            for (const Pin& p : cell_.pins) {
                ++index;
                if (p.direction != direction)
                    continue;
                const bool output = direction == Direction::output;
                const Reader in = pin_reader(index);
                if (!joins_device(p.name, output))
                    in.fail("name", p.name + (output ? " is driven by no device" : " joins no device"));
                if (output)
                    check_function(in, p, terms);
            }
        }
        for (const std::string& n : cell_.nets)
            if (!joins_device(n, false))
                in_.fail("nets", "names " + n + ", which joins no device");
    }

    Reader pin_reader(int index) const
    {
        const toml::table* row = doc_["pin"].as_array()->get(index - 1)->as_table();
        return Reader(*row, path_, "pin " + std::to_string(index));
    }

    void check_function(const Reader& in, const Pin& p, const std::vector<std::string>& inputs) const
    {
        try {
            parse_function(p.function, inputs);
        } catch (const std::exception& error) {
            in.fail("function", error.what());
        }
    }

    bool joins_device(const std::string& net, bool diffusion_only) const
    {
        for (const Device& d : cell_.devices)
            if (d.drain == net || d.source == net || (!diffusion_only && d.gate == net))
                return true;
        return false;
    }

    const std::string& path_;
    const Template& t_;
    toml::table doc_;
    Reader in_;
    Cell cell_;
    std::set<std::string> nets_;
    std::map<std::string, int> fingers_;
};

}  // namespace

Cell load_cell(const std::string& path, const Template& t)
{
    return CellReader(path, t).run();
}

}  // namespace agave
