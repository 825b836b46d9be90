#include "gds.hpp"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <vector>

#include "error.hpp"

namespace slice {

namespace {

// RECORD TYPES
enum : std::uint16_t {
    HEADER = 0x0002,
    BGNLIB = 0x0102,
    LIBNAME = 0x0206,
    UNITS = 0x0305,
    ENDLIB = 0x0400,
    BGNSTR = 0x0502,
    STRNAME = 0x0606,
    ENDSTR = 0x0700,
    BOUNDARY = 0x0800,
    TEXT = 0x0C00,
    LAYER = 0x0D02,
    DATATYPE = 0x0E02,
    XY = 0x1003,
    ENDEL = 0x1100,
    TEXTTYPE = 0x1602,
    PRESENTATION = 0x1701,
    STRING = 0x1906,
};

class Stream {
public:
    std::vector<unsigned char> bytes;

    void record(std::uint16_t type, const std::vector<unsigned char>& body = {})
    {
        std::size_t length = body.size() + 4;
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        bytes.insert(bytes.end(), body.begin(), body.end());
    }
    void shorts(std::uint16_t type, const std::vector<std::int16_t>& values)
    {
        std::vector<unsigned char> body;
        for (auto v : values) append16(body, static_cast<std::uint16_t>(v));
        record(type, body);
    }
    void ints(std::uint16_t type, const std::vector<std::int32_t>& values)
    {
        std::vector<unsigned char> body;
        for (auto v : values) append32(body, static_cast<std::uint32_t>(v));
        record(type, body);
    }
    void text(std::uint16_t type, const std::string& value)
    {
        std::vector<unsigned char> body(value.begin(), value.end());
        if (body.size() % 2) body.push_back(0);
        record(type, body);
    }
    void reals(std::uint16_t type, const std::vector<double>& values)
    {
        std::vector<unsigned char> body;
        for (double v : values) {
            std::uint64_t word = real8(v);
            for (int shift = 56; shift >= 0; shift -= 8) body.push_back(static_cast<unsigned char>(word >> shift));
        }
        record(type, body);
    }

private:
    static void append16(std::vector<unsigned char>& out, std::uint16_t v)
    {
        out.push_back(static_cast<unsigned char>(v >> 8));
        out.push_back(static_cast<unsigned char>(v));
    }
    static void append32(std::vector<unsigned char>& out, std::uint32_t v)
    {
        append16(out, static_cast<std::uint16_t>(v >> 16));
        append16(out, static_cast<std::uint16_t>(v));
    }
    void put16(std::uint16_t v) { append16(bytes, v); }

    // GDSII excess-64 base-16 real
    static std::uint64_t real8(double value)
    {
        if (value == 0.0) return 0;
        std::uint64_t sign = 0;
        if (value < 0) {
            sign = 1ULL << 63;
            value = -value;
        }
        int exponent = 64;
        while (value >= 1.0) {
            value /= 16.0;
            ++exponent;
        }
        while (value < 1.0 / 16.0) {
            value *= 16.0;
            --exponent;
        }
        auto mantissa = static_cast<std::uint64_t>(std::llround(value * std::ldexp(1.0, 56)));
        if (mantissa >> 56) {
            mantissa >>= 4;
            ++exponent;
        }
        return sign | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
    }
};

std::int32_t coordinate(Coord value, const std::string& cell)
{
    if (value > INT32_MAX || value < INT32_MIN) fail(cell + ": coordinate " + std::to_string(value) + " nm does not fit GDSII");
    return static_cast<std::int32_t>(value);
}

}  // namespace

void write_gds(const CellLayout& cell, const std::string& path)
{
    Stream gds;
    // fixed dates keep the stream identical from run to run
    const std::vector<std::int16_t> dates = {1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0};

    gds.shorts(HEADER, {600});
    gds.shorts(BGNLIB, dates);
    gds.text(LIBNAME, "omnislice");
    gds.reals(UNITS, {1e-3, 1e-9});
    gds.shorts(BGNSTR, dates);
    gds.text(STRNAME, cell.name);

    for (const Shape& shape : cell.shapes) {
        const Box& b = shape.box;
        if (b.empty()) fail(cell.name + ": empty box on layer " + shape.layer.name);
        gds.record(BOUNDARY);
        gds.shorts(LAYER, {static_cast<std::int16_t>(shape.layer.number)});
        gds.shorts(DATATYPE, {static_cast<std::int16_t>(shape.layer.datatype)});
        std::int32_t x0 = coordinate(b.x0, cell.name), y0 = coordinate(b.y0, cell.name);
        std::int32_t x1 = coordinate(b.x1, cell.name), y1 = coordinate(b.y1, cell.name);
        gds.ints(XY, {x0, y0, x1, y0, x1, y1, x0, y1, x0, y0});
        gds.record(ENDEL);
    }
    for (const Label& label : cell.labels) {
        gds.record(TEXT);
        gds.shorts(LAYER, {static_cast<std::int16_t>(label.layer.number)});
        gds.shorts(TEXTTYPE, {static_cast<std::int16_t>(label.layer.datatype)});
        gds.shorts(PRESENTATION, {5});  // centred
        gds.ints(XY, {coordinate(label.x, cell.name), coordinate(label.y, cell.name)});
        gds.text(STRING, label.text);
        gds.record(ENDEL);
    }

    gds.record(ENDSTR);
    gds.record(ENDLIB);

    write_whole_file(path, std::string(gds.bytes.begin(), gds.bytes.end()));
}

}  // namespace slice
