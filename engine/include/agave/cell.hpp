#pragma once

#include <optional>
#include <string>
#include <vector>

#include "agave/geometry.hpp"
#include "agave/template.hpp"

namespace agave {

enum class CellKind { logic, tap, fill };
enum class Direction { input, output };
enum class Polarity { nmos, pmos };

struct Pin {
    std::string name;
    Direction direction = Direction::input;
    int track = 0;
    std::string function;
    Coord bottom = 0;
    Coord top = 0;

    // left out of the source, for the search to choose
    bool open_track = false;
    bool open_stripe = false;
};

struct Device {
    std::string name;
    std::string model;
    Polarity polarity = Polarity::nmos;
    std::string drain;
    std::string gate;
    std::string source;
    std::string body;
    Coord w = 0;
    Coord l = 0;
    int nf = 1;

    Coord finger_width() const { return w / nf; }
};

struct Finger {
    std::string device;
    std::string left;
    std::string right;
};

// One poly column. Each finger's gate net is its device's g. A column whose
// nmos and pmos devices have different gates is split: its poly is cut
// between the two fingers and each piece has its own gate contact.
struct Column {
    std::optional<Finger> nmos;
    std::optional<Finger> pmos;

    // spare room left of the column, past its pitch
    Coord room = 0;
};

enum class StateKind { latch, flip_flop };

// The stored state of a sequential cell, as Liberty's latch and ff groups
// give it. Output functions may then name IQ and IQN.
struct State {
    StateKind kind = StateKind::latch;
    std::string clock;
    std::string data;
};

struct Cell {
    std::string source;
    std::string name;
    CellKind kind = CellKind::logic;
    int sites = 1;
    std::vector<Pin> pins;
    std::vector<std::string> nets;
    std::vector<std::string> probes;
    std::vector<std::string> clocks;
    int met1_tracks = -1;  // the most met1 tracks the router may take, or -1
    std::vector<Device> devices;
    std::vector<Column> columns;
    std::optional<State> state;

    // a logic cell whose source gives no columns or leaves a pin track open
    bool searched() const;

    // kit order: inputs, VGND, VNB, VPB, VPWR, outputs
    std::vector<std::string> ports() const;
    std::vector<std::string> supplies() const;
    const Device& device(const std::string& name) const;
    const Pin* pin(const std::string& name) const;

    // the gate net of a column's finger in one row, or nullptr where the
    // column has no finger there
    const std::string* gate(const Column& column, Polarity row) const;
    bool split(const Column& column) const;
};

extern const char* const kNmosModel;
extern const char* const kPmosModel;

// the most fingers of a device, checked before any arithmetic
constexpr long kMostFingers = 16;

// Reads and checks a cell source. Throws naming the file, the line, the key
// and the reason, and nothing is built from a source that fails.
Cell load_cell(const std::string& path, const Template& t);

}  // namespace agave
