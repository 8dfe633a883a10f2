// Verilated loop logic
#include "logic.hpp"

#include "Vzq_cold.h"
#include "Vzq_preset.h"
#include "verilated.h"

#include <stdexcept>
#include <type_traits>

namespace zqm {

namespace {

template <typename Word>
void put(Word& word, int bit, bool value)
{
    if constexpr (std::is_integral_v<Word>) {
        const Word mask = static_cast<Word>(Word(1) << bit);
        word = value ? static_cast<Word>(word | mask) : static_cast<Word>(word & ~mask);
    } else {
        auto& part = word[bit / 32];
        const std::uint32_t mask = 1u << (bit % 32);
        part = value ? (part | mask) : (part & ~mask);
    }
}

template <typename Word>
bool take(const Word& word, int bit)
{
    if constexpr (std::is_integral_v<Word>)
        return (word >> bit) & 1;
    else
        return (word[bit / 32] >> (bit % 32)) & 1;
}

template <typename Word>
constexpr int width_of()
{
    if constexpr (std::is_integral_v<Word>)
        return 8 * sizeof(Word);
    else
        return 32 * static_cast<int>(sizeof(Word) / sizeof(std::uint32_t));
}

template <typename Top>
class Verilated : public Logic {
public:
    Verilated() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Top>(context_.get())) {}
    ~Verilated() override { top_->final(); }

    void set(int bit, bool value) override
    {
        if (bit >= input_width())
            return;
        put(top_->inputs, bit, value);
    }
    bool get(int bit) const override { return bit < output_width() && take(top_->outputs, bit); }
    bool input(int bit) const override { return bit < input_width() && take(top_->inputs, bit); }
    void eval() override { top_->eval(); }
    int input_width() const override { return width_of<std::decay_t<decltype(top_->inputs)>>(); }
    int output_width() const override { return width_of<std::decay_t<decltype(top_->outputs)>>(); }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Top> top_;
};

}

void Logic::set_field(int bit, int width, unsigned value)
{
    for (int i = 0; i < width; ++i)
        set(bit + i, (value >> i) & 1);
}

unsigned Logic::field(int bit, int width) const
{
    unsigned value = 0;
    for (int i = 0; i < width; ++i)
        value |= static_cast<unsigned>(get(bit + i)) << i;
    return value;
}

int Logic::fine_count() const
{
    int count = 0;
    for (int i = 0; i < 64; ++i)
        count += get(out::FINE + i);
    return count;
}

namespace {

template <typename Read>
std::string hex_of(int width, Read read)
{
    static const char DIGITS[] = "0123456789abcdef";
    std::string text;
    for (int top = (width + 3) / 4 * 4 - 4; top >= 0; top -= 4) {
        int digit = 0;
        for (int i = 3; i >= 0; --i)
            digit = 2 * digit + (top + i < width && read(top + i));
        text += DIGITS[digit];
    }
    return text;
}

}

std::string Logic::input_hex() const
{
    return hex_of(input_width(), [this](int bit) { return input(bit); });
}

std::string Logic::output_hex() const
{
    return hex_of(output_width(), [this](int bit) { return get(bit); });
}

std::unique_ptr<Logic> make_logic(const std::string& variant)
{
    if (variant == "cold")
        return std::make_unique<Verilated<Vzq_cold>>();
    if (variant == "preset")
        return std::make_unique<Verilated<Vzq_preset>>();
    throw std::invalid_argument("unknown logic variant " + variant);
}

}
