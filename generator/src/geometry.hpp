#pragma once

#include <algorithm>
#include <cstdint>
#include <string>
#include <vector>

namespace slice {

using Coord = std::int64_t;  // nanometres

struct Box {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    Box grown(Coord dx, Coord dy) const { return {x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
    Box grown(Coord d) const { return grown(d, d); }
    Box moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }
    bool overlaps(const Box& other) const
    {
        return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
    }
    bool contains(const Box& other) const
    {
        return x0 <= other.x0 && y0 <= other.y0 && other.x1 <= x1 && other.y1 <= y1;
    }
    static Box centred(Coord cx, Coord cy, Coord w, Coord h)
    {
        return {cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h};
    }
    bool operator==(const Box& other) const
    {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

inline Box bound(const Box& a, const Box& b)
{
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

// Kit layer as GDS layer and datatype
struct Layer {
    int number = 0;
    int datatype = 0;
    std::string name;
    bool operator==(const Layer& other) const
    {
        return number == other.number && datatype == other.datatype;
    }
};

struct Shape {
    Layer layer;
    Box box;
    std::string net;  // empty for shapes that belong to no net (wells, implants)
};

struct Label {
    Layer layer;
    Coord x = 0, y = 0;
    std::string text;
};

enum class PinUse { Signal, Power, Ground };
enum class PinDirection { Input, Output, Inout };

struct Pin {
    std::string name;
    PinUse use = PinUse::Signal;
    PinDirection direction = PinDirection::Input;
    std::vector<Shape> shapes;  // on drawing layers, as the LEF PORT gives them
};

enum class CellClass { Core, WellTap, Spacer };

struct CellLayout {
    std::string name;
    CellClass cell_class = CellClass::Core;
    Coord width = 0, height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<Pin> pins;  // in the order of the .SUBCKT line

    void add(const Layer& layer, const Box& box, const std::string& net = "")
    {
        shapes.push_back({layer, box, net});
    }
};

// Round to a grid, towards minus or plus infinity
inline Coord floor_to(Coord value, Coord grid)
{
    Coord q = value / grid;
    if (value % grid != 0 && value < 0) --q;
    return q * grid;
}
inline Coord ceil_to(Coord value, Coord grid) { return -floor_to(-value, grid); }

}  // namespace slice
