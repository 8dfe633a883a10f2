// Verilated loop logic
#pragma once

#include <cstdint>
#include <memory>
#include <string>

namespace zqm {

// Bits of the zq_top vectors
namespace in {
constexpr int REF = 0, RSTN = 1, THERM = 2, QA = 18, QB = 20, UP = 22, DN = 23, TAP4 = 24, REG_WRITE = 25,
              REG_ADDR = 26, REG_WDATA = 31;
}
namespace out {
constexpr int FINE = 0, DITH = 64, COARSE = 65, SEL = 70, EN = 71, DIV_RSTN = 72, LOCKED = 73, ERROR = 74,
              TRACKING = 75, REG_RDATA = 76;
}

class Logic {
public:
    virtual ~Logic() = default;
    virtual void set(int bit, bool value) = 0;
    virtual bool get(int bit) const = 0;
    virtual bool input(int bit) const = 0;
    virtual void eval() = 0;
    virtual int input_width() const = 0;
    virtual int output_width() const = 0;

    void set_field(int bit, int width, unsigned value);
    unsigned field(int bit, int width) const;
    int fine_count() const;

    // both vectors in hex, most significant digit first
    std::string input_hex() const;
    std::string output_hex() const;
};

// variant "cold" runs the sequencer from reset, "preset" starts from the presets in acquisition
std::unique_ptr<Logic> make_logic(const std::string& variant);

}
