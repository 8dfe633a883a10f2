// Tool tests
#include "context.hpp"
#include "harness.hpp"
#include "signals.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace {

using context::figure;
using context::run;

struct Tool {
    const char* name;
    const char* arguments;
};

// List every tool with its signals
const Tool tools[] = {
    {"zq_edges", "'v(ck)'"},
    {"zq_sample", "--clock 'v(ck)' 'v(d)'"},
    {"zq_interval", "--start 'v(ck)' --stop 'v(d)'"},
    {"zq_freq", "'v(ck)'"},
    {"zq_quad", "'v(ck)' 'v(d)' 'v(ck)' 'v(d)'"},
    {"zq_fit", ""},
    {"zq_spectrum", "--fs 156.25e6 --band 2e6"},
    {"zq_settle", "--avg 4 --window 10 --hold 5"},
    {"zq_margin", "--clock 'v(ck)' 'v(d)'"},
    {"zq_wander", "--unit-hz 1e6"},
};

void expect_failure(const std::string& tool, const std::string& arguments, const std::string& fragment)
{
    auto result = run(tool, arguments);
    check::is_true(result.status != 0, tool + " " + arguments + ": exit status 0");
    check::is_true(result.err.find(fragment) != std::string::npos,
                   tool + ": message '" + result.err + "' lacks '" + fragment + "'");
}

std::string clocks(const std::string& name, double period, double stop, double step,
                   const std::vector<double>& delays)
{
    auto t = signals::grid(stop, step);
    std::vector<std::string> names = {"time"};
    std::vector<std::vector<double>> columns = {t};
    for (std::size_t i = 0; i < delays.size(); ++i) {
        names.push_back("v(ck" + std::to_string(i) + ")");
        columns.push_back(signals::clock(t, period, delays[i]));
    }
    return context::write_wave(name, names, columns);
}

std::vector<std::string> lines(const std::string& text)
{
    std::vector<std::string> result;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line))
        result.push_back(line);
    return result;
}

std::string quad_file(const std::string& name, double d90, double d180, double d270)
{
    const double period = 400e-12;
    return clocks(name, period, 4e-9, 1e-12, {0, d90 / 360 * period, d180 / 360 * period, d270 / 360 * period});
}

}

// Check known answers

TEST(tool_freq_reports_ghz)
{
    auto path = clocks("freq.txt", 200e-12, 4e-9, 1e-12, {10e-12});
    auto result = run("zq_freq", path + " 'v(ck0)'");
    check::is_true(result.status == 0, "exit status: " + result.err);
    check::near(figure(result, "freq_ghz"), 5.0, 1e-6, "freq_ghz");
    check::near(figure(result, "period_jitter_ps"), 0, 1e-3, "period_jitter_ps");
    check::near(figure(result, "edges"), 20, 0, "edges");
    check::near(figure(run("zq_freq", path + " 'v(ck0)' --skip 5"), "edges"), 15, 0, "edges after skip");
}

TEST(tool_edges_prints_seconds)
{
    auto path = clocks("edges.txt", 400e-12, 2e-9, 1e-12, {50e-12});
    auto rising = lines(run("zq_edges", path + " 'v(ck0)'").out);
    auto falling = lines(run("zq_edges", path + " 'v(ck0)' --fall").out);
    check::is_true(rising.size() == 5, "five rising edges");
    check::near(std::stod(rising[0]), 65e-12, 1e-16, "first rising edge");
    check::near(std::stod(falling[0]), 265e-12, 1e-16, "first falling edge");
    auto high = lines(run("zq_edges", path + " 'v(ck0)' --level 1.1").out);
    check::near(std::stod(high[0]), 77.5e-12, 1e-16, "edge at 1.1 V");
}

TEST(tool_sample_with_delay)
{
    auto t = signals::grid(4e-9, 1e-12);
    auto path = context::write_wave("sample.txt", {"time", "v(ck)", "v(d)"},
                                    {t, signals::clock(t, 400e-12, 50e-12), signals::clock(t, 800e-12, 250e-12)});
    auto plain = lines(run("zq_sample", path + " --clock 'v(ck)' 'v(d)'").out);
    auto late = lines(run("zq_sample", path + " --clock 'v(ck)' --delay 300e-12 'v(d)'").out);
    check::is_true(plain.size() == 11 && plain[0] == "time v(d)", "header and ten rows");
    check::is_true(plain[1].substr(plain[1].size() - 2) == " 0", "first sample low: " + plain[1]);
    check::is_true(plain[2].substr(plain[2].size() - 2) == " 1", "second sample high: " + plain[2]);
    check::is_true(late[1].substr(late[1].size() - 2) == " 1", "delayed first sample high: " + late[1]);
    check::is_true(late[2].substr(late[2].size() - 2) == " 0", "delayed second sample low: " + late[2]);
    check::near(std::stod(late[1]), 365e-12, 1e-16, "sample time includes the delay");
}

TEST(tool_interval_sign)
{
    auto path = clocks("interval.txt", 6.4e-9, 25.6e-9, 2e-12, {0, 120e-12});
    auto forward = run("zq_interval", path + " --start 'v(ck0)' --stop 'v(ck1)'");
    check::is_true(forward.status == 0, "exit status: " + forward.err);
    check::near(std::stod(lines(forward.out)[0]), 120, 1e-3, "first interval in ps");
    check::near(figure(forward, "mean_ps"), 120, 1e-3, "mean_ps");
    check::near(figure(forward, "std_ps"), 0, 1e-3, "std_ps");
    check::near(figure(forward, "intervals"), 4, 0, "intervals");
    auto reverse = run("zq_interval", path + " --start 'v(ck1)' --stop 'v(ck0)'");
    check::near(figure(reverse, "mean_ps"), 6280, 1e-3, "swapped start and stop");
}

TEST(tool_quad_worst_first)
{
    auto path = quad_file("quad_first.txt", 94, 183, 272);
    auto result = run("zq_quad", path + " 'v(ck0)' 'v(ck1)' 'v(ck2)' 'v(ck3)'");
    check::is_true(result.status == 0, "exit status: " + result.err);
    check::near(figure(result, "qerr_deg"), 4, 1e-6, "qerr_deg");
    check::near(figure(result, "worst_pair"), 1, 0, "worst_pair");
    check::near(figure(result, "phase_270_360_deg"), 88, 1e-6, "last pair");
}

TEST(tool_quad_worst_last)
{
    auto path = quad_file("quad_last.txt", 91, 181, 274);
    auto result = run("zq_quad", path + " 'v(ck0)' 'v(ck1)' 'v(ck2)' 'v(ck3)' --skip 2");
    check::near(figure(result, "qerr_deg"), 4, 1e-6, "qerr_deg");
    check::near(figure(result, "worst_pair"), 4, 0, "worst_pair");
    check::near(figure(result, "phase_270_360_deg"), 86, 1e-6, "last pair");
    check::near(figure(result, "cycles"), 7, 0, "cycles after skip");
}

TEST(tool_fit_line_file)
{
    auto result = run("zq_fit", context::cases + "/line.txt");
    check::is_true(result.status == 0, "exit status: " + result.err);
    check::near(figure(result, "gain"), 0.04, 1e-9, "gain");
    check::near(figure(result, "offset"), 4.952, 1e-9, "offset");
    check::near(figure(result, "max_abs_residual"), 0, 1e-9, "residual");
}

TEST(tool_spectrum_tone_and_spur)
{
    const std::size_t n = 1024;
    auto values = signals::tone(n, 1e-12, 6);
    std::vector<double> cycle(n);
    for (std::size_t i = 0; i < n; ++i)
        cycle[i] = static_cast<double>(i);
    auto path = context::write_wave("spectrum.txt", {"cycle", "error"}, {cycle, values});
    auto result = run("zq_spectrum", path + " --fs 156.25e6 --band 2e6 --carrier 5e9");
    check::is_true(result.status == 0, "exit status: " + result.err);
    check::near(figure(result, "inband_rms"), 1e-12 / std::sqrt(2.0), 1e-20, "inband_rms");
    check::near(figure(result, "peak_hz"), 6 * 156.25e6 / 1024, 1e-3, "peak_hz");
    check::near(figure(result, "spur_dbc"), -36.077, 1e-3, "spur_dbc");
    auto narrow = run("zq_spectrum", path + " --fs 156.25e6 --band 0.5e6");
    check::near(figure(narrow, "inband_rms"), 0, 1e-14, "tone above a narrow band");
}

TEST(tool_settle_column)
{
    std::vector<double> cycle(220);
    std::vector<double> error(220, 0.0);
    for (std::size_t i = 0; i < cycle.size(); ++i)
        cycle[i] = static_cast<double>(i);
    for (std::size_t i = 0; i < 20; ++i)
        error[i] = 100;
    error[100] = -30;
    auto path = context::write_wave("settle.txt", {"cycle", "error_ps"}, {cycle, error});
    auto result = run("zq_settle", path + " --avg 4 --window 10 --hold 50");
    check::is_true(result.status == 0, "exit status: " + result.err);
    check::near(figure(result, "settle_cycle"), 23, 0, "settle_cycle");
    check::near(figure(result, "held"), 1, 0, "held");
    check::near(figure(result, "worst_avg"), -7.5, 1e-9, "worst_avg");
    auto strict = run("zq_settle", path + " --avg 4 --window 5 --hold 150");
    check::near(figure(strict, "held"), 0, 0, "not held in a tighter window");
}

TEST(tool_wander_alternating_code)
{
    std::vector<double> cycle(128), fine(128), dith(128), code(128);
    for (std::size_t i = 0; i < cycle.size(); ++i) {
        cycle[i] = static_cast<double>(i);
        fine[i] = i % 2 ? 20 : 21;
        dith[i] = i % 4 == 1 ? 1 : 0;
        code[i] = fine[i] + dith[i];
    }
    auto path = context::write_wave("wander.txt", {"cycle", "fine", "dith", "code"}, {cycle, fine, dith, code});
    auto result = run("zq_wander", path + " --unit-hz 1e6");
    check::is_true(result.status == 0, "exit status: " + result.err);
    check::near(figure(result, "codes"), 128, 0, "codes");
    check::near(figure(result, "locked_wander_ps_pp"), 0.96, 1e-9, "three quarters of a unit");
    check::near(figure(result, "locked_tone_mhz"), 39.0625, 1e-6, "tone at fref/4");
    check::near(figure(result, "locked_tone_ps"), 1.28 * std::sqrt(2.0) / 4, 1e-9, "tone amplitude");
    check::near(figure(result, "locked_tone_dbc"), -48.985, 1e-3, "tone at the lane clock");
    auto fine_only = run("zq_wander", path + " --unit-hz 2e6 --column fine");
    check::near(figure(fine_only, "locked_wander_ps_pp"), 1.28, 1e-9, "half a unit of 2 MHz, by name");
    check::near(figure(fine_only, "locked_tone_mhz"), 78.125, 1e-6, "tone at fref/2, by name");
    check::near(figure(fine_only, "locked_tone_ps"), 0.64, 1e-9, "tone amplitude, by name");
    auto by_number = run("zq_wander", path + " --unit-hz 1e6 --column 2");
    check::near(figure(by_number, "locked_wander_ps_pp"), 0.64, 1e-9, "column by number");
}

TEST(tool_wander_one_code_a_line)
{
    std::string path = context::scratch + "/codes.txt";
    FILE* file = std::fopen(path.c_str(), "w");
    check::is_true(file != nullptr, "cannot write " + path);
    for (int i = 0; i < 64; ++i)
        std::fprintf(file, "%d\n", 30);
    std::fclose(file);
    auto result = run("zq_wander", path + " --unit-hz 1e6");
    check::is_true(result.status == 0, "exit status: " + result.err);
    check::near(figure(result, "locked_wander_ps_pp"), 0, 1e-12, "constant code");
    check::near(figure(result, "locked_tone_ps"), 0, 1e-12, "no tone");
}

TEST(tool_wander_refuses_bad_records)
{
    auto write = [](const std::string& name, const std::string& text) {
        std::string path = context::scratch + "/" + name;
        FILE* file = std::fopen(path.c_str(), "w");
        check::is_true(file != nullptr, "cannot write " + path);
        std::fputs(text.c_str(), file);
        std::fclose(file);
        return path;
    };
    std::string few;
    for (int i = 0; i < 15; ++i)
        few += i % 2 ? "20\n" : "22\n";
    expect_failure("zq_wander", write("few_codes.txt", few) + " --unit-hz 1e6", "at least 16 codes");
    std::string garbled;
    for (int i = 0; i < 32; ++i)
        garbled += i == 5 ? "21u\n" : "21\n";
    expect_failure("zq_wander", write("garbled_codes.txt", garbled) + " --unit-hz 1e6", ":6: field 1 is not a number");
    expect_failure("zq_wander", context::scratch + "/absent_codes.txt --unit-hz 1e6", "cannot open");
    expect_failure("zq_wander", write("codes_ok.txt", few + few) + " --unit-hz 0", "must be positive");
    auto missing = run("zq_wander", context::scratch + "/codes_ok.txt");
    check::is_true(missing.status == 2 && missing.err.find("usage: zq_wander") != std::string::npos,
                   "missing --unit-hz: " + missing.err);
}

// Check missing and garbled input

TEST(tool_margin_early_and_late)
{
    // A code 1 ns after the rising edge settles 2.2 ns before the falling edge at 3.2 ns; one 3.5 ns
    // after it comes 0.3 ns late. Their own falling edges lie beyond the window and do not count.
    auto path = clocks("margin.txt", 6.4e-9, 32e-9, 2e-12, {0, 1e-9, 3.5e-9});
    auto early = run("zq_margin", path + " --clock 'v(ck0)' 'v(ck1)'");
    check::is_true(early.status == 0, "exit status: " + early.err);
    check::near(std::stod(lines(early.out)[0].substr(lines(early.out)[0].find(' ') + 1)), 2200, 0.5,
                "first margin in ps");
    check::near(figure(early, "worst_margin_ps"), 2200, 0.5, "early code");
    auto late = run("zq_margin", path + " --clock 'v(ck0)' 'v(ck1)' 'v(ck2)'");
    check::near(figure(late, "worst_margin_ps"), -300, 0.5, "late code is negative");
    check::near(figure(late, "conversions"), 5, 0, "conversions with a full window");
    auto narrow = run("zq_margin", path + " --clock 'v(ck0)' --window 0.2e-9 'v(ck1)' 'v(ck2)'");
    check::near(figure(narrow, "worst_margin_ps"), 2200, 0.5, "a change past the window is ignored");
}

TEST(tool_margin_on_the_next_rising_edge)
{
    // Captured on the next rising edge at 6.4 ns, a code with edges at 1.0 and 4.2 ns settles 2.2 ns early
    // and first moves 1.0 ns after the edge; one with edges at 0.3 and 3.5 ns settles 2.9 ns early and
    // moves 0.3 ns after it. The close signals rise 50 ps and 500 ps after the clock.
    auto path = clocks("margin_rise.txt", 6.4e-9, 32e-9, 2e-12, {0, 1e-9, 0.3e-9, 50e-12, 500e-12});
    for (const char* order : {" 'v(ck1)' 'v(ck2)'", " 'v(ck2)' 'v(ck1)'"}) {
        auto result = run("zq_margin", path + " --clock 'v(ck0)' --capture rise" + order);
        check::is_true(result.status == 0, "exit status: " + result.err);
        check::near(figure(result, "worst_margin_ps"), 2200, 0.5, std::string("margin, order") + order);
        check::near(figure(result, "worst_hold_ps"), 300, 0.5, std::string("hold, order") + order);
        check::near(figure(result, "conversions"), 4, 0, "conversions with a next rising edge");
    }
    auto single = run("zq_margin", path + " --clock 'v(ck0)' --capture rise 'v(ck1)'");
    auto first = lines(single.out)[0];
    check::near(std::stod(first.substr(first.rfind(' ') + 1)), 1000, 0.5, "first hold in ps");
    auto falling = run("zq_margin", path + " --clock 'v(ck0)' --window 0 'v(ck1)'");
    check::near(figure(falling, "worst_margin_ps"), 2200, 0.5, "same code on the falling edge");
    auto early = run("zq_margin", path + " --clock 'v(ck0)' --window 0 'v(ck2)'");
    check::near(figure(early, "worst_margin_ps"), 2900, 0.5, "falling edge takes the rise at 0.3 ns");
    auto closed = run("zq_margin", path + " --clock 'v(ck0)' --capture rise --close 'v(ck3)' 'v(ck1)' 'v(ck2)'");
    check::near(figure(closed, "worst_hold_ps"), 250, 0.5, "hold from a close 50 ps after the edge");
    auto negative = run("zq_margin", path + " --clock 'v(ck0)' --capture rise --close 'v(ck4)' 'v(ck2)'");
    check::near(figure(negative, "worst_hold_ps"), -200, 0.5, "a change before the close is a negative hold");
}

TEST(tool_margin_bad_capture_fails)
{
    auto path = clocks("margin_bad.txt", 6.4e-9, 32e-9, 2e-12, {0, 1e-9});
    auto sideways = run("zq_margin", path + " --clock 'v(ck0)' --capture sideways 'v(ck1)'");
    check::is_true(sideways.status == 2 && sideways.err.find("fall or rise") != std::string::npos,
                   "unknown capture: " + sideways.err);
    auto close = run("zq_margin", path + " --clock 'v(ck0)' --close 'v(ck0)' 'v(ck1)'");
    check::is_true(close.status == 2 && close.err.find("--close needs") != std::string::npos,
                   "close on a falling capture: " + close.err);
    expect_failure("zq_margin", path + " --clock 'v(ck0)' --capture rise --close 'v(nope)' 'v(ck1)'",
                   "no signal 'v(nope)'");
    expect_failure("zq_margin", context::cases + "/garbled_field.txt --clock 'v(ck)' --capture rise 'v(d)'",
                   ":4: field 2 is not a number");
    expect_failure("zq_margin", context::cases + "/flat.txt --clock 'v(ck)' --capture rise 'v(d)'", "no full cycle");
}

TEST(tool_missing_file_fails)
{
    for (const auto& tool : tools)
        expect_failure(tool.name, context::cases + "/absent.txt " + tool.arguments, "cannot open");
}

TEST(tool_non_numeric_field_fails)
{
    for (const auto& tool : tools)
        expect_failure(tool.name, context::cases + "/garbled_field.txt " + tool.arguments, ":4: field 2 is not a number");
}

TEST(tool_missing_column_fails)
{
    for (const auto& tool : tools)
        expect_failure(tool.name, context::cases + "/short_row.txt " + tool.arguments, "expected 3 fields, found 2");
}

TEST(tool_header_only_fails)
{
    for (const auto& tool : tools)
        expect_failure(tool.name, context::cases + "/header_only.txt " + tool.arguments, "no data rows");
}

TEST(tool_unknown_signal_fails)
{
    auto path = context::cases + "/flat.txt";
    expect_failure("zq_edges", path + " 'v(nope)'", "no signal 'v(nope)'");
    expect_failure("zq_freq", path + " 'v(nope)'", "no signal 'v(nope)'");
    expect_failure("zq_sample", path + " --clock 'v(ck)' 'v(nope)'", "no signal 'v(nope)'");
    expect_failure("zq_interval", path + " --start 'v(ck)' --stop 'v(nope)'", "no signal 'v(nope)'");
    expect_failure("zq_quad", path + " 'v(ck)' 'v(d)' 'v(nope)' 'v(d)'", "no signal 'v(nope)'");
    expect_failure("zq_settle", path + " --avg 4 --window 10 --hold 5 --column 'v(nope)'", "no signal 'v(nope)'");
}

TEST(tool_no_edges_fails)
{
    auto path = context::cases + "/flat.txt";
    expect_failure("zq_edges", path + " 'v(ck)'", "never crosses");
    expect_failure("zq_freq", path + " 'v(ck)'", "fewer than two edges");
    expect_failure("zq_sample", path + " --clock 'v(ck)' 'v(d)'", "no edges");
    expect_failure("zq_interval", path + " --start 'v(ck)' --stop 'v(d)'", "no rising edge");
    expect_failure("zq_quad", path + " 'v(ck)' 'v(d)' 'v(ck)' 'v(d)'", "no rising edge");
    expect_failure("zq_margin", path + " --clock 'v(ck)' 'v(d)'", "no full cycle");
}

TEST(tool_usage_errors)
{
    auto path = context::cases + "/line.txt";
    auto unknown = run("zq_fit", path + " --bogus 1");
    check::is_true(unknown.status == 2 && unknown.err.find("unknown option --bogus") != std::string::npos,
                   "unknown option: " + unknown.err);
    auto number = run("zq_edges", path + " freq_ghz --level abc");
    check::is_true(number.status == 2 && number.err.find("needs a number") != std::string::npos,
                   "bad number: " + number.err);
    auto missing = run("zq_spectrum", path + " --fs 1e6");
    check::is_true(missing.status == 2 && missing.err.find("usage: zq_spectrum") != std::string::npos,
                   "missing option: " + missing.err);
}
