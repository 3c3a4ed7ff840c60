#pragma once

#include <map>
#include <string>
#include <vector>

#include "agave/cell.hpp"
#include "agave/geometry.hpp"
#include "agave/template.hpp"

namespace agave {

enum class Layer {
    nwell,
    pwell,
    ndiff,
    pdiff,
    ptap,
    ntap,
    ndiffc,
    pdiffc,
    ptapc,
    ntapc,
    poly,
    polycont,
    li1,
    mcon,
    met1,
};

struct Shape {
    Layer layer;
    Rect rect;
    std::string net;
};

enum class LabelKind { port, probe };

struct Label {
    Layer layer;
    Rect rect;
    std::string text;
    LabelKind kind = LabelKind::port;
};

struct Layout {
    std::string cell;
    std::string source;
    std::string site;
    Coord width = 0;
    Coord height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::map<std::string, std::vector<Rect>> hints;
    std::vector<std::string> routed_nets;

    std::vector<Rect> rects(Layer layer) const;
    std::vector<Rect> rects(Layer layer, const std::string& net) const;
};

// li1 and met1 carry wires and mcon joins them
bool is_conductor(Layer layer);

}  // namespace agave
