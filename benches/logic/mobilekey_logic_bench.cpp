// ==============================================================================
// mobilekey_logic_bench.cpp -- sequencer against a reference model
// ==============================================================================

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <map>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vmobilekey_sequencer.h"
#include "verilated.h"

// ------------------------------------------------------------------------------
// Challenges and scrambler
// ------------------------------------------------------------------------------

static int ones(unsigned value) { return __builtin_popcount(value); }

// Bits 0-1 and 2-3 are the pull-up branches of sides A and B, bits 4-5 and 6-7
// their pull-down branches
static bool legal(unsigned challenge)
{
    const unsigned up_a = challenge & 3, up_b = (challenge >> 2) & 3;
    const unsigned down_a = (challenge >> 4) & 3, down_b = (challenge >> 6) & 3;
    return ones(up_a) == ones(up_b) && ones(up_a) >= 1
        && ones(down_a) == ones(down_b) && ones(down_a) >= 1;
}

static uint32_t lfsr_step(uint32_t state)
{
    return (state >> 1) ^ ((state & 1) ? 0xA3000000u : 0u);
}

static uint32_t scrambled(uint16_t raw, unsigned steps)
{
    if (steps == 0) return raw;
    uint32_t state = (uint32_t(raw) << 16) | uint16_t(~raw);
    for (unsigned step = 0; step < steps; ++step) state = lfsr_step(state);
    return state;
}

// Rank over GF(2)
static int rank(std::vector<uint32_t> rows)
{
    int found = 0;
    for (int bit = 31; bit >= 0 && found < int(rows.size()); --bit) {
        auto pivot = std::find_if(rows.begin() + found, rows.end(),
                                  [bit](uint32_t row) { return (row >> bit) & 1; });
        if (pivot == rows.end()) continue;
        std::iter_swap(rows.begin() + found, pivot);
        for (size_t index = 0; index < rows.size(); ++index)
            if (int(index) != found && ((rows[index] >> bit) & 1)) rows[index] ^= rows[found];
        ++found;
    }
    return found;
}

// ------------------------------------------------------------------------------
// Inputs and outputs
// ------------------------------------------------------------------------------

struct Inputs {
    bool     rst_n     = true;
    bool     pd        = true;
    bool     start     = false;
    bool     read      = false;
    unsigned row       = 0;
    unsigned challenge = 0x55;
    unsigned repeats   = 0;
    unsigned scramble  = 0;
};

struct Outputs {
    uint32_t response = 0;
    uint16_t unstable = 0;
    bool     valid = false, error = false, busy = true;
    bool     sleep = false, iso = true, pre_b = true, dis = true, sae = false, rail = false;
    uint8_t  line = 0, sel = 0;
};

// ------------------------------------------------------------------------------
// Array behind Q
// ------------------------------------------------------------------------------

struct Evaluation {
    unsigned row, challenge;
    uint16_t data;
};

class Array {
  public:
    explicit Array(uint32_t seed) : random_(seed)
    {
        // Three unstable cells in each row but the last, which has none
        for (int row = 0; row < 7; ++row)
            while (ones(unstable[row]) < 3) unstable[row] |= uint16_t(1u << (random_() % 16));
    }

    // Reacts to the control edges the way the core does
    void observe(const Outputs& now)
    {
        if (now.sleep && !last_.sleep) {
            std::fill(std::begin(known_), std::end(known_), false);
            latch_ = uint16_t(random_());
        }

        // With every challenge line low no branch holds a cell, with or without SLEEP
        if (now.line == 0) std::fill(std::begin(known_), std::end(known_), false);

        // Settle: every row resolves once on the first legal challenge after wake
        if (!now.sleep && legal(now.line))
            for (int row = 0; row < 8; ++row)
                if (!known_[row]) {
                    data[row]   = decide(row, now.line);
                    known_[row] = true;
                }

        if (now.rail && !last_.rail)
            for (int row = 0; row < 8; ++row)
                if ((now.sel >> row) & 1) rail_low_[row] = true;

        // The row decides when its rail rises again
        if (!now.rail && last_.rail)
            for (int row = 0; row < 8; ++row)
                if (rail_low_[row]) {
                    data[row]      = decide(row, now.line);
                    known_[row]    = true;
                    rail_low_[row] = false;
                    log.push_back({unsigned(row), now.line, data[row]});
                }

        if (now.sae && !last_.sae) {
            strobe_row = (ones(now.sel) == 1) ? __builtin_ctz(now.sel) : -1;
            latch_     = (strobe_row >= 0 && known_[strobe_row]) ? data[strobe_row]
                                                                 : uint16_t(random_());
        }

        if (now.sae != last_.sae) ++sae_edges;
        if (now.sel != last_.sel) ++sel_edges;
        if (now.rail != last_.rail) ++rail_edges;
        if (now.dis != last_.dis) ++dis_edges;
        iso_  = now.iso;
        last_ = now;
    }

    uint16_t q() const { return iso_ ? 0 : latch_; }

    // Stands for an evaluation that left this word in the row
    void force(unsigned row, uint16_t value)
    {
        data[row]   = value;
        known_[row] = true;
    }

    uint16_t                data[8] = {};
    uint16_t                unstable[8] = {};
    std::vector<Evaluation> log;
    int                     strobe_row = -1;
    long                    sae_edges = 0, sel_edges = 0, rail_edges = 0, dis_edges = 0;

  private:
    static uint16_t base(unsigned row, unsigned challenge)
    {
        uint64_t value = (uint64_t(row) << 8 | challenge) + 0x9E3779B97F4A7C15ull;
        value = (value ^ (value >> 30)) * 0xBF58476D1CE4E5B9ull;
        value = (value ^ (value >> 27)) * 0x94D049BB133111EBull;
        return uint16_t(value ^ (value >> 31));
    }

    // An unstable cell turns over in about a third of the evaluations
    uint16_t decide(unsigned row, unsigned challenge)
    {
        uint16_t flips = 0;
        for (int bit = 0; bit < 16; ++bit)
            if (random_() % 3 == 0) flips |= uint16_t(1u << bit);
        return base(row, challenge) ^ (flips & unstable[row]);
    }

    std::mt19937 random_;
    Outputs      last_;
    bool         known_[8] = {};
    bool         rail_low_[8] = {};
    bool         iso_ = true;
    uint16_t     latch_ = 0;
};

// ------------------------------------------------------------------------------
// Reference model
// ------------------------------------------------------------------------------

enum class Phase { Down, Entry, Wake, Settle, Idle, Reset, Release, Resolve, Read, Capture, Steps };

static const char* phase_name(Phase phase)
{
    static const char* names[] = {"power-down", "entry", "wake", "settle", "idle", "reset",
                                  "release", "resolve", "read", "capture", "steps"};
    return names[int(phase)];
}

struct Command {
    bool     start = false, read = false;
    unsigned row = 0, challenge = 0, repeats = 0, steps = 0;
};

struct Event {
    enum Kind { None, Start, Read, Refused, Unread, Entry } kind = None;
    Command command;
    bool    valid_rose = false;
    bool    held = false;
    Phase   taken_in = Phase::Idle;
};

class Reference {
  public:
    static constexpr int WAKE_CYCLES = 2;

    Reference() { reset(); }

    void reset() { *this = Reference(0); }

    Event rise(const Inputs& in, uint16_t q)
    {
        Event      event;
        const bool pd_held = sync_[1];
        sync_[1] = sync_[0];
        sync_[0] = in.pd;

        Command live;
        live.start     = in.start;
        live.read      = in.read && !in.start;
        live.row       = in.row;
        live.challenge = in.challenge;
        live.repeats   = in.repeats;
        live.steps     = in.scramble;
        const Command command = held_ ? held_command_ : live;
        const Phase   now     = phase_;
        bool          used    = false;
        event.held     = held_;
        event.taken_in = now;

        auto take = [&]() -> Phase {
            if (pd_held) return Phase::Idle;
            if (command.start) {
                used = true;
                if (legal(command.challenge)) {
                    begin(command);
                    event.kind = Event::Start;
                    event.command = command;
                    return Phase::Reset;
                }
                error_ = true;
                valid_ = false;
                event.kind = Event::Refused;
                event.command = command;
                return Phase::Idle;
            }
            if (command.read) {
                used = true;

                // The array holds a START's word only until it next loses power
                if (!((readable_ >> command.row) & 1)) {
                    error_ = true;
                    valid_ = false;
                    event.kind = Event::Unread;
                    event.command = command;
                    return Phase::Idle;
                }
                row_   = command.row;
                steps_ = command.steps;
                valid_ = false;
                error_ = false;
                event.kind = Event::Read;
                event.command = command;
                return Phase::Read;
            }
            return Phase::Idle;
        };

        switch (now) {
        case Phase::Down:
            if (!pd_held) {
                phase_ = Phase::Wake;
                wake_  = 0;
            }
            break;
        case Phase::Entry: phase_ = Phase::Down; break;
        case Phase::Wake:
            if (++wake_ == WAKE_CYCLES) phase_ = Phase::Settle;
            break;
        case Phase::Settle:
            // A START whose challenge settle already applied goes on at once
            if (command.start && legal(command.challenge) && command.challenge == challenge_) {
                used = true;
                begin(command);
                event.kind = Event::Start;
                event.command = command;
                phase_ = Phase::Reset;
            } else {
                phase_ = Phase::Idle;
            }
            break;
        case Phase::Reset: phase_ = Phase::Release; break;
        case Phase::Release: phase_ = Phase::Resolve; break;
        case Phase::Resolve:
            if (index_ == 0) first_ = q;
            else             unstable_ |= uint16_t(q ^ first_);
            if (repeats_left_ == 0) {
                event.valid_rose = finish(index_ == 0 ? q : first_);
                readable_ |= uint8_t(1u << row_);
            }
            phase_ = Phase::Capture;
            break;
        case Phase::Read:
            event.valid_rose = finish(q);
            phase_ = Phase::Capture;
            break;
        case Phase::Capture:
            if (repeats_left_ > 0) {
                --repeats_left_;
                ++index_;
                phase_ = Phase::Reset;
            } else if (steps_left_ > 0) {
                event.valid_rose = step();
                phase_ = steps_left_ ? Phase::Steps : Phase::Idle;
            } else {
                phase_ = take();
            }
            break;
        case Phase::Steps:
            event.valid_rose = step();
            if (!steps_left_) phase_ = Phase::Idle;
            break;
        case Phase::Idle:
            if (pd_held) {
                phase_ = Phase::Entry;
                valid_ = false;
                held_  = false;
                event.kind = Event::Entry;
            } else {
                phase_ = take();
            }
            break;
        }

        // Power-down and wake leave every cell floating, so no row can be read
        if (phase_ == Phase::Entry || phase_ == Phase::Down || phase_ == Phase::Wake) readable_ = 0;

        // A command that arrives in the wait of wake or in settle is held
        const bool waiting = (now == Phase::Down && !pd_held) || now == Phase::Wake
                             || now == Phase::Settle;
        if (used && held_) {
            held_ = false;
        } else if (waiting && !held_ && !used && (live.start || live.read)) {
            held_         = true;
            held_command_ = live;
            if (now != Phase::Settle && live.start && legal(live.challenge))
                challenge_ = live.challenge;
        }
        return event;
    }

    Outputs expect(bool second_half, bool pd) const
    {
        Outputs out;
        const Phase p = phase_;
        out.response  = response_;
        out.unstable  = unstable_;
        out.valid     = valid_;
        out.error     = error_;
        out.busy      = !ready();
        out.sleep     = p == Phase::Down && pd;
        out.iso       = p == Phase::Down || p == Phase::Entry || p == Phase::Wake
                        || p == Phase::Settle;
        out.line      = (p == Phase::Down || p == Phase::Wake) ? 0
                        : (p == Phase::Reset && !second_half) ? 0xF0
                                                              : challenge_;
        out.sel       = (p == Phase::Reset || p == Phase::Resolve || p == Phase::Read)
                            ? uint8_t(1u << row_) : 0;
        out.pre_b     = !(p == Phase::Idle || p == Phase::Capture || p == Phase::Steps
                          || (p == Phase::Release && second_half));
        out.dis       = p == Phase::Down || p == Phase::Entry || p == Phase::Wake
                        || p == Phase::Settle || p == Phase::Reset
                        || (p == Phase::Release && !second_half);
        out.sae       = (p == Phase::Resolve || p == Phase::Read) && second_half;
        out.rail      = (p == Phase::Reset && second_half) || (p == Phase::Release && !second_half);
        return out;
    }

    Phase    phase() const { return phase_; }
    bool     pd_held() const { return sync_[1]; }
    unsigned repeats_left() const { return repeats_left_; }
    unsigned steps_left() const { return steps_left_; }
    bool     holding() const { return held_; }

  private:
    explicit Reference(int) {}

    bool ready() const
    {
        return !sync_[1]
            && (phase_ == Phase::Idle
                || (phase_ == Phase::Capture && repeats_left_ == 0 && steps_left_ == 0));
    }

    void begin(const Command& command)
    {
        row_          = command.row;
        challenge_    = command.challenge;
        repeats_left_ = command.repeats;
        steps_        = command.steps;
        index_        = 0;
        unstable_     = 0;
        valid_        = false;
        error_        = false;
    }

    bool finish(uint16_t raw)
    {
        if (steps_ == 0) {
            response_ = raw;
            valid_    = true;
            return true;
        }
        lfsr_       = (uint32_t(raw) << 16) | uint16_t(~raw);
        steps_left_ = steps_;
        return false;
    }

    bool step()
    {
        lfsr_ = lfsr_step(lfsr_);
        if (--steps_left_ > 0) return false;
        response_ = lfsr_;
        valid_    = true;
        return true;
    }

    Phase    phase_ = Phase::Down;
    bool     sync_[2] = {true, true};
    int      wake_ = 0;
    unsigned row_ = 0, challenge_ = 0x55, repeats_left_ = 0, index_ = 0;
    unsigned steps_ = 0, steps_left_ = 0;
    uint16_t first_ = 0, unstable_ = 0;
    uint32_t response_ = 0, lfsr_ = 0;
    bool     valid_ = false, error_ = false;
    bool     held_ = false;
    Command  held_command_;
    uint8_t  readable_ = 0;
};

// ------------------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------------------

enum Kind { CONTROLS, RESULTS, ARRAY, SCRAMBLER, TIMING, INVARIANT, COVERAGE, TIMEOUT, KINDS };

static const char* kind_name(Kind kind)
{
    static const char* names[] = {"controls", "results", "array", "scrambler",
                                  "timing", "invariant", "coverage", "timeout"};
    return names[kind];
}

class Bench {
  public:
    Bench() : array_(7), random_(11)
    {
        context_ = std::make_unique<VerilatedContext>();
        dut_     = std::make_unique<Vmobilekey_sequencer>(context_.get());

        // RST_N falls at once, so that nothing is compared before a reset
        dut_->CLK = 0;
        drive();
        dut_->eval();
        in_.rst_n = false;
        drive();
        settle();
    }

    void run();
    int  report();

  private:
    // Clock and inputs
    void drive();
    void settle();
    void apply();
    void tick();
    void cycles(int count);
    bool wait_for(const std::function<bool()>& done, int limit, const char* what);

    // Checks
    void pass(Kind kind) { ++checks_[kind]; }
    void fail(Kind kind, const std::string& what);
    void check(Kind kind, bool ok, const std::string& what)
    {
        if (ok) pass(kind);
        else    fail(kind, what);
    }
    void check_read(Kind kind, bool ok, const std::string& what)
    {
        ++read_checks_;
        check(kind, ok, what);
    }
    void compare(bool second_half, const char* when);
    void watch(const Outputs& out, bool second_half);
    void on_event(const Event& event);
    void on_valid();
    void on_refused_read();
    Outputs sampled() const;

    // Commands
    void reset_pulse(int length);
    void power_up();
    void power_down();
    void start(unsigned row, unsigned challenge, unsigned repeats, unsigned steps, bool pulse = true);
    void read(unsigned row, unsigned steps, bool pulse = true);
    void finish_command(int limit);
    void expect_read(unsigned row, unsigned steps, bool answered, const char* what);

    // Tests
    void test_reset();
    void test_read_rule();
    void test_refusals();
    void test_challenges();
    void test_screening();
    void test_scrambler();
    void test_injective();
    void test_wake_commands();
    void test_long_idle();
    void test_busy_commands();
    void test_power_down_in_work();
    void test_random(long count);
    void test_coverage();

    // The command in hand, from the edge that took it to its VALID
    struct Open {
        bool    active = false;
        Command command;
        long    taken = 0;
        size_t  log_start = 0;
    };

    struct Failures {
        long count = 0, first_cycle = 0;
    };

    // Outputs and array edges before the edge that refused a READ
    struct Refusal {
        bool     active = false;
        uint32_t response = 0;
        uint16_t unstable = 0;
        size_t   log = 0;
        long     sae = 0, sel = 0, rail = 0, dis = 0;
    };
    Refusal snapshot() const;

    std::unique_ptr<VerilatedContext>     context_;
    std::unique_ptr<Vmobilekey_sequencer> dut_;
    Array                                 array_;
    Reference                             reference_;
    Inputs                                in_;
    std::mt19937                          random_;
    std::string                           test_ = "start";
    long                                  cycle_ = 0;

    Open     open_;
    Refusal  refusal_;
    bool     last_valid_ = false, last_iso_ = true, last_sleep_ = false;
    long     iso_rose_ = -1;
    bool     iso_low_seen_ = false;

    long                            checks_[KINDS] = {};
    long                            failures_[KINDS] = {};
    long                            phase_visits_[int(Phase::Steps) + 1][2] = {};
    std::map<std::string, Failures> failures_by_check_;
    std::map<std::string, int>      coverage_;
    long                            read_checks_ = 0;
    uint8_t                         started_rows_ = 0;
    Event::Kind                     last_command_ = Event::None;
    unsigned                        last_start_row_ = 0;
    int                             printed_ = 0;
    static constexpr int            PRINTED = 20;
};

void Bench::drive()
{
    dut_->RST_N     = in_.rst_n;
    dut_->PD        = in_.pd;
    dut_->START     = in_.start;
    dut_->READ      = in_.read;
    dut_->ROW       = in_.row;
    dut_->CHALLENGE = in_.challenge;
    dut_->REPEATS   = in_.repeats;
    dut_->SCRAMBLE  = in_.scramble;
}

Outputs Bench::sampled() const
{
    Outputs out;
    out.response = dut_->RESPONSE;
    out.unstable = dut_->UNSTABLE;
    out.valid    = dut_->VALID;
    out.error    = dut_->ERROR;
    out.busy     = dut_->BUSY;
    out.sleep    = dut_->SLEEP;
    out.iso      = dut_->ISO;
    out.line     = dut_->LINE;
    out.sel      = dut_->SEL;
    out.pre_b    = dut_->PRE_B;
    out.dis      = dut_->DIS;
    out.sae      = dut_->SAE;
    out.rail     = dut_->RAIL;
    return out;
}

// Q moves only when the array sees a strobe or the isolation change
void Bench::settle()
{
    dut_->eval();
    array_.observe(sampled());
    dut_->Q = array_.q();
    dut_->eval();
}

// Inputs change in the low half of the clock
void Bench::apply()
{
    const bool pd_before = dut_->PD;
    drive();
    settle();
    if (!in_.rst_n) {
        reference_.reset();
        open_.active   = false;
        started_rows_  = 0;
        last_command_  = Event::None;
    }
    compare(true, "after an input change");

    if (pd_before != in_.pd && reference_.phase() == Phase::Down && in_.rst_n)
        check(TIMING, dut_->SLEEP == in_.pd, "SLEEP follows PD at once in power-down");
}

Bench::Refusal Bench::snapshot() const
{
    Refusal before;
    before.response = dut_->RESPONSE;
    before.unstable = dut_->UNSTABLE;
    before.log      = array_.log.size();
    before.sae      = array_.sae_edges;
    before.sel      = array_.sel_edges;
    before.rail     = array_.rail_edges;
    before.dis      = array_.dis_edges;
    return before;
}

void Bench::tick()
{
    const uint16_t q    = dut_->Q;
    const Inputs   seen = in_;
    const Refusal  before = snapshot();

    dut_->CLK = 1;
    settle();
    ++cycle_;
    Event event;
    if (seen.rst_n) {
        event = reference_.rise(seen, q);
    } else {
        reference_.reset();
        open_.active  = false;
        started_rows_ = 0;
        last_command_ = Event::None;
    }
    compare(false, "after the rising edge");
    if (event.kind == Event::Unread) {
        refusal_        = before;
        refusal_.active = true;
    }
    on_event(event);

    dut_->CLK = 0;
    settle();
    compare(true, "after the falling edge");
    if (refusal_.active) on_refused_read();
}

void Bench::cycles(int count)
{
    for (int index = 0; index < count; ++index) tick();
}

bool Bench::wait_for(const std::function<bool()>& done, int limit, const char* what)
{
    for (int index = 0; index < limit; ++index) {
        if (done()) {
            pass(TIMEOUT);
            return true;
        }
        tick();
    }
    const bool ok = done();
    check(TIMEOUT, ok, std::string("waiting for ") + what);
    return ok;
}

// ------------------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------------------

// The first failures in full, the others counted by check and test
void Bench::fail(Kind kind, const std::string& what)
{
    ++checks_[kind];
    ++failures_[kind];
    Failures& failures = failures_by_check_[std::string(kind_name(kind)) + ", " + test_ + ", "
                                            + what.substr(0, what.find(": "))];
    if (failures.count++ == 0) failures.first_cycle = cycle_;
    if (printed_++ < PRINTED)
        std::printf("FAIL %-9s cycle %ld, %s, test %s: %s\n", kind_name(kind), cycle_,
                    phase_name(reference_.phase()), test_.c_str(), what.c_str());
}

void Bench::compare(bool second_half, const char* when)
{
    const Outputs expected = reference_.expect(second_half, in_.pd);
    const Outputs actual   = sampled();

    auto equal = [&](Kind kind, const char* name, uint32_t want, uint32_t got) {
        if (want == got) {
            pass(kind);
            return;
        }
        char text[160];
        std::snprintf(text, sizeof text, "%s %s: expected %x, got %x", name, when, want, got);
        fail(kind, text);
    };

    equal(RESULTS, "RESPONSE", expected.response, actual.response);
    equal(RESULTS, "UNSTABLE", expected.unstable, actual.unstable);
    equal(RESULTS, "VALID", expected.valid, actual.valid);
    equal(RESULTS, "ERROR", expected.error, actual.error);
    equal(RESULTS, "BUSY", expected.busy, actual.busy);
    equal(CONTROLS, "SLEEP", expected.sleep, actual.sleep);
    equal(CONTROLS, "ISO", expected.iso, actual.iso);
    equal(CONTROLS, "LINE", expected.line, actual.line);
    equal(CONTROLS, "SEL", expected.sel, actual.sel);
    equal(CONTROLS, "PRE_B", expected.pre_b, actual.pre_b);
    equal(CONTROLS, "DIS", expected.dis, actual.dis);
    equal(CONTROLS, "SAE", expected.sae, actual.sae);
    equal(CONTROLS, "RAIL", expected.rail, actual.rail);

    if (in_.rst_n) ++phase_visits_[int(reference_.phase())][second_half];
    watch(actual, second_half);
}

// Rules that hold over time rather than in one phase
void Bench::watch(const Outputs& out, bool second_half)
{
    const Phase phase   = reference_.phase();
    const bool  powered = in_.rst_n && phase != Phase::Down && phase != Phase::Wake;
    if (powered && !(phase == Phase::Reset && !second_half)) {
        if (legal(out.line)) {
            pass(INVARIANT);
        } else {
            char text[80];
            std::snprintf(text, sizeof text, "LINE legal while powered: %02x", out.line);
            fail(INVARIANT, text);
        }
    }

    // Entry from a powered state, which a reset does not count as
    if (!in_.rst_n) iso_low_seen_ = false;
    if (out.iso && !last_iso_) iso_rose_ = cycle_;
    if (!out.iso) iso_low_seen_ = true;
    if (out.sleep && !last_sleep_ && iso_low_seen_) {
        check(TIMING, iso_rose_ >= 0 && cycle_ - iso_rose_ >= 1,
              "ISO rises at least one cycle before SLEEP on entry");
        iso_low_seen_ = false;
    }

    if (out.valid && !last_valid_ && open_.active) on_valid();
    last_valid_ = out.valid;
    last_iso_   = out.iso;
    last_sleep_ = out.sleep;
}

void Bench::on_event(const Event& event)
{
    if (event.kind == Event::Start || event.kind == Event::Read) {
        open_.active    = true;
        open_.command   = event.command;
        open_.taken     = cycle_;
        open_.log_start = array_.log.size();
    }
    if (event.kind == Event::Refused) {
        open_.active = false;
        ++coverage_["refused " + std::to_string(event.command.challenge)];
    }

    // READs by the state of their row and what came before them
    if (event.kind == Event::Read || event.kind == Event::Unread) {
        const bool     answered = event.kind == Event::Read;
        const unsigned row      = event.command.row;
        if (answered)
            ++coverage_["READ answered, row evaluated since the last wake"];
        else if ((started_rows_ >> row) & 1)
            ++coverage_["READ refused, row evaluated before the last wake"];
        else
            ++coverage_["READ refused, row not evaluated since RST_N"];
        if (event.held && !answered) ++coverage_["held READ refused"];
        if (last_command_ == Event::Refused)
            ++coverage_[answered ? "READ answered after an illegal START" : "READ refused after an illegal START"];
        if (answered && event.taken_in == Phase::Capture && last_command_ == Event::Start
            && last_start_row_ == row)
            ++coverage_["READ taken in the capture cycle of its row's START"];
        if (!answered && event.command.steps) ++coverage_["READ refused with SCRAMBLE"];
    }
    if (event.kind == Event::Start) {
        started_rows_ |= uint8_t(1u << event.command.row);
        last_start_row_ = event.command.row;
    }
    if (event.kind == Event::Start || event.kind == Event::Read || event.kind == Event::Refused
        || event.kind == Event::Unread)
        last_command_ = event.kind;
    if (event.kind == Event::Entry) open_.active = false;

    // Power-down requests that must wait for the work in hand
    if (reference_.pd_held()) {
        const Phase phase = reference_.phase();
        if (phase == Phase::Steps) ++coverage_["PD during scrambler steps"];
        if ((phase == Phase::Reset || phase == Phase::Release || phase == Phase::Resolve)
            && reference_.repeats_left() > 0)
            ++coverage_["PD during repeats"];
        if (phase == Phase::Release) ++coverage_["PD during an evaluation"];
    }
}

// Results against the array and the plan, once VALID rises
void Bench::on_valid()
{
    const Command& command = open_.command;
    const long     latency = cycle_ - open_.taken;
    char           text[200];
    open_.active = false;

    if (command.start) {
        const long expected = 3 + 4 * long(command.repeats) + command.steps;
        std::snprintf(text, sizeof text, "latency of START: %ld cycles with %u repeats and %u steps, expected %ld",
                      latency, command.repeats, command.steps, expected);
        check(TIMING, latency == expected, text);

        const size_t evaluations = array_.log.size() - open_.log_start;
        std::snprintf(text, sizeof text, "evaluations for a START: %zu for %u repeats", evaluations,
                      command.repeats);
        check(ARRAY, evaluations == command.repeats + 1, text);
        if (evaluations != command.repeats + 1 || evaluations == 0) return;

        uint16_t unstable = 0;
        const uint16_t first = array_.log[open_.log_start].data;
        for (size_t index = open_.log_start; index < array_.log.size(); ++index) {
            const Evaluation& evaluation = array_.log[index];
            std::snprintf(text, sizeof text, "row and challenge of an evaluation: row %u with %02x, expected row %u with %02x",
                          evaluation.row, evaluation.challenge, command.row, command.challenge);
            check(ARRAY, evaluation.row == command.row && evaluation.challenge == command.challenge, text);
            unstable |= uint16_t(evaluation.data ^ first);
        }

        std::snprintf(text, sizeof text, "RESPONSE of a START: %08x from the first evaluation %04x with %u steps",
                      dut_->RESPONSE, first, command.steps);
        check(SCRAMBLER, dut_->RESPONSE == scrambled(first, command.steps), text);
        std::snprintf(text, sizeof text, "UNSTABLE against the evaluations: %04x, expected %04x", dut_->UNSTABLE,
                      unstable);
        check(ARRAY, dut_->UNSTABLE == unstable, text);
        std::snprintf(text, sizeof text, "UNSTABLE within the unstable cells: %04x, row %u has %04x",
                      dut_->UNSTABLE, command.row, array_.unstable[command.row]);
        check(ARRAY, (dut_->UNSTABLE & ~array_.unstable[command.row]) == 0, text);

        ++coverage_["repeats " + std::to_string(command.repeats)];
        ++coverage_["evaluated " + std::to_string(command.challenge)];
        if (dut_->UNSTABLE) ++coverage_["unstable cells flagged"];
    } else {
        const long expected = 1 + command.steps;
        std::snprintf(text, sizeof text, "latency of READ: %ld cycles with %u steps, expected %ld",
                      latency, command.steps, expected);
        check_read(TIMING, latency == expected, text);

        std::snprintf(text, sizeof text, "row strobed by READ: %d, expected %u", array_.strobe_row,
                      command.row);
        check_read(ARRAY, array_.strobe_row == int(command.row), text);
        std::snprintf(text, sizeof text, "RESPONSE of READ: %08x, row %u holds %04x, %u steps",
                      dut_->RESPONSE, command.row, array_.data[command.row], command.steps);
        check_read(ARRAY, dut_->RESPONSE == scrambled(array_.data[command.row], command.steps), text);
        check_read(RESULTS, !dut_->ERROR, "ERROR clear with the VALID of a READ");
    }
    for (unsigned steps : {0u, 1u, 15u, 16u, 255u})
        if (command.steps == steps) ++coverage_["steps " + std::to_string(steps)];
}

// A refused READ answers as an illegal START does, at the edge that takes it,
// and leaves the array alone through its cycle
void Bench::on_refused_read()
{
    const Refusal& before = refusal_;
    refusal_.active = false;
    check_read(RESULTS, dut_->ERROR && !dut_->VALID, "ERROR set and VALID clear by a refused READ");
    check_read(RESULTS, dut_->RESPONSE == before.response && dut_->UNSTABLE == before.unstable,
               "RESPONSE and UNSTABLE kept through a refused READ");
    check_read(TIMING, bool(dut_->BUSY) == reference_.pd_held(), "BUSY after a refused READ as after an illegal START");
    check_read(ARRAY, array_.log.size() == before.log && array_.sae_edges == before.sae
                          && array_.sel_edges == before.sel && array_.rail_edges == before.rail
                          && array_.dis_edges == before.dis,
               "no SAE, SEL, RAIL or DIS edge and no evaluation for a refused READ");
}

// ------------------------------------------------------------------------------
// Commands
// ------------------------------------------------------------------------------

void Bench::reset_pulse(int length)
{
    in_.rst_n = false;
    apply();
    cycles(length);
    in_.rst_n = true;
    apply();
}

void Bench::power_up()
{
    in_.pd = false;
    apply();
    wait_for([&] { return !dut_->BUSY; }, 20, "the end of wake");
}

void Bench::power_down()
{
    if (in_.pd && dut_->SLEEP) return;
    wait_for([&] { return !dut_->BUSY; }, 400, "idle before power-down");
    in_.pd = true;
    apply();
    wait_for([&] { return bool(dut_->SLEEP); }, 20, "SLEEP");
}

// Waits for idle, then gives the command for one edge or holds it until taken
void Bench::start(unsigned row, unsigned challenge, unsigned repeats, unsigned steps, bool pulse)
{
    wait_for([&] { return !dut_->BUSY; }, 400, "idle before START");
    in_.start     = true;
    in_.row       = row;
    in_.challenge = challenge;
    in_.repeats   = repeats;
    in_.scramble  = steps;
    apply();
    tick();
    if (pulse) {
        in_.start = false;
        apply();
    }
}

void Bench::read(unsigned row, unsigned steps, bool pulse)
{
    wait_for([&] { return !dut_->BUSY; }, 400, "idle before READ");
    in_.read     = true;
    in_.row      = row;
    in_.scramble = steps;
    apply();
    tick();
    if (pulse) {
        in_.read = false;
        apply();
    }
}

void Bench::finish_command(int limit)
{
    wait_for([&] { return !dut_->BUSY; }, limit, "the end of a command");
    in_.start = false;
    in_.read  = false;
    apply();
}

// A READ and its outcome, answered with the row's word or refused
void Bench::expect_read(unsigned row, unsigned steps, bool answered, const char* what)
{
    char text[160];
    read(row, steps);
    if (answered) {
        wait_for([&] { return bool(dut_->VALID); }, int(steps) + 3, "the VALID of a READ");
        std::snprintf(text, sizeof text, "READ answered, %s: row %u", what, row);
        check_read(RESULTS, dut_->VALID && !dut_->ERROR
                                && dut_->RESPONSE == scrambled(array_.data[row], steps), text);
    } else {
        std::snprintf(text, sizeof text, "READ refused, %s: row %u", what, row);
        check_read(RESULTS, dut_->ERROR && !dut_->VALID, text);
        cycles(3);
        check_read(RESULTS, dut_->ERROR && !dut_->VALID && !dut_->BUSY, text);
    }
    finish_command(300);
}

// ------------------------------------------------------------------------------
// Directed tests
// ------------------------------------------------------------------------------

void Bench::test_reset()
{
    test_ = "reset";
    cycles(3);
    in_.rst_n = true;
    apply();
    cycles(3);
    reset_pulse(5);
    cycles(4);
    power_up();
    cycles(3);
}

// READs after RST_N, after a wake and after an illegal START, of rows
// evaluated and not evaluated since the wake
void Bench::test_read_rule()
{
    test_ = "read rule";
    in_.pd = true;
    apply();
    reset_pulse(2);
    power_up();
    for (unsigned row = 0; row < 8; ++row) expect_read(row, row % 2 ? 40 : 0, false, "after RST_N");
    check_read(RESULTS, dut_->RESPONSE == 0 && dut_->UNSTABLE == 0, "RESPONSE and UNSTABLE 0 after RST_N");

    // A READ in the capture cycle of its row's START, then the other rows
    start(2, 0x5A, 0, 0);
    finish_command(10);
    expect_read(2, 0, true, "in the capture cycle of its START");
    expect_read(3, 0, false, "of a row not evaluated");
    expect_read(2, 17, true, "again with SCRAMBLE");

    start(1, 0x00, 0, 0);
    cycles(2);
    expect_read(2, 0, true, "after an illegal START");
    start(1, 0x0F, 0, 0);
    cycles(2);
    expect_read(6, 0, false, "after an illegal START");

    start(6, 0x99, 3, 10);
    finish_command(40);
    expect_read(6, 0, true, "after repeats and scrambler steps");
    expect_read(2, 0, true, "of an earlier START");

    // Rows evaluated before a power-down
    power_down();
    power_up();
    expect_read(2, 0, false, "evaluated before the power-down");
    expect_read(6, 5, false, "evaluated before the power-down");
    start(6, 0x66, 0, 0);
    finish_command(10);
    expect_read(2, 0, false, "evaluated before the power-down");
    expect_read(6, 0, true, "evaluated after the wake");

    // A READ held through wake, then a START held as a level from the release
    // of PD
    power_down();
    in_.pd = false;
    apply();
    cycles(2);
    in_.read = true;
    in_.row  = 6;
    apply();
    tick();
    in_.read = false;
    apply();
    wait_for([&] { return !reference_.holding() && reference_.phase() == Phase::Idle; }, 10,
             "the held READ");
    check_read(RESULTS, dut_->ERROR && !dut_->VALID, "held READ of a row evaluated before the power-down refused");
    power_down();
    in_.pd        = false;
    in_.start     = true;
    in_.row       = 1;
    in_.challenge = 0xA5;
    apply();
    wait_for([&] { return bool(dut_->VALID); }, 20, "the VALID of the held START");
    in_.start = false;
    apply();
    expect_read(1, 0, true, "after a START held through wake");
    expect_read(6, 0, false, "evaluated before the power-down");

    // A power-down request too short for SLEEP still passes through power-down
    start(5, 0x55, 0, 0);
    finish_command(10);
    in_.pd = true;
    apply();
    cycles(3);
    in_.pd = false;
    apply();
    wait_for([&] { return !dut_->BUSY; }, 20, "the end of wake");
    expect_read(5, 0, false, "after a short power-down");

    // RST_N with the macro powered
    start(4, 0x96, 0, 0);
    finish_command(10);
    expect_read(4, 0, true, "before RST_N");
    reset_pulse(2);
    power_up();
    expect_read(4, 0, false, "after RST_N");
    power_down();
}

// An illegal START right after reset and after a good evaluation, SCRAMBLE 0 and 10
void Bench::test_refusals()
{
    test_ = "refusals";
    reset_pulse(2);
    power_up();
    for (int round = 0; round < 2; ++round) {
        if (round == 1) {
            start(2, 0x5A, 3, 10);
            finish_command(40);
        }
        for (unsigned steps : {0u, 10u}) {
            const uint32_t response = dut_->RESPONSE;
            const uint16_t unstable = dut_->UNSTABLE;
            const size_t   log      = array_.log.size();
            start(1, 0x00, 2, steps);
            cycles(3);
            check(ARRAY, array_.log.size() == log, "no evaluation for an illegal START");
            check(RESULTS, dut_->ERROR && !dut_->VALID, "ERROR set and VALID clear after an illegal START");
            check(RESULTS, dut_->RESPONSE == response && dut_->UNSTABLE == unstable,
                  "RESPONSE and UNSTABLE kept through an illegal START");
            check(RESULTS, !dut_->BUSY, "no scrambler step after an illegal START");
        }
    }
    power_down();
}

// Every challenge: the 25 legal ones evaluate, the others are refused untouched
void Bench::test_challenges()
{
    test_ = "challenges";
    power_up();
    int count = 0;
    for (unsigned challenge = 0; challenge < 256; ++challenge) {
        const long   sel = array_.sel_edges, rail = array_.rail_edges, dis = array_.dis_edges;
        const size_t log = array_.log.size();
        start(challenge % 8, challenge, challenge % 3, (challenge % 5 == 0) ? challenge : 0);
        if (legal(challenge)) {
            ++count;
            finish_command(300);
            continue;
        }
        cycles(3);
        char text[80];
        std::snprintf(text, sizeof text, "illegal challenge refused with no SEL, RAIL or DIS edge: %02x", challenge);
        check(ARRAY, dut_->ERROR && array_.log.size() == log && array_.sel_edges == sel
                           && array_.rail_edges == rail && array_.dis_edges == dis, text);
    }
    check(COVERAGE, count == 25, "25 legal challenges");
    power_down();
}

// 0 to 15 repeats on every row
void Bench::test_screening()
{
    test_ = "screening";
    power_up();
    static const unsigned challenges[] = {0x55, 0xFF, 0x99, 0x66, 0xA5, 0x5F};
    for (int round = 0; round < 4; ++round)
        for (unsigned repeats = 0; repeats < 16; ++repeats)
            for (unsigned row = 0; row < 8; ++row) {
                start(row, challenges[(row + repeats + round) % 6], repeats, round == 3 ? 7 : 0);
                finish_command(80);
            }
    power_down();
}

void Bench::test_scrambler()
{
    test_ = "scrambler";

    // Known answers of the polynomial: the low half alone collides
    check(SCRAMBLER, scrambled(0x0000, 1) == 0xA3007FFFu, "one step from 0000");
    check(SCRAMBLER, (scrambled(0x18F3, 255) & 0xFFFF) == 0xD141
                           && (scrambled(0x8000, 255) & 0xFFFF) == 0xD141,
          "low halves of 18f3 and 8000 after 255 steps");
    check(SCRAMBLER, (scrambled(0x7FFF, 32) & 0xFFFF) == 0x6100
                           && (scrambled(0x8000, 32) & 0xFFFF) == 0x6100,
          "low halves of 7fff and 8000 after 32 steps");

    power_up();
    for (unsigned steps : {0u, 1u, 15u, 16u, 255u}) {
        for (unsigned row = 0; row < 8; ++row) {
            start(row, 0x96, row % 3, steps);
            finish_command(400);
            read(row, steps);
            finish_command(300);
        }
    }
    for (int index = 0; index < 200; ++index) {
        const unsigned steps = random_() % 256, row = random_() % 8;
        start(row, 0x5A, random_() % 4, steps);
        finish_command(400);
        read(random_() % 8, random_() % 256);
        finish_command(300);
    }

    // A READ of the row just evaluated returns the same word where no cell flipped
    for (int index = 0; index < 64; ++index) {
        const unsigned steps = random_() % 256;
        start(7, 0x69, 0, steps);
        finish_command(300);
        const uint32_t response = dut_->RESPONSE;
        read(7, steps);
        finish_command(300);
        check(SCRAMBLER, dut_->RESPONSE == response, "READ after START on a stable row, same SCRAMBLE");
    }
    power_down();
}

// Every step count maps the 16 unit responses to independent words
void Bench::test_injective()
{
    test_ = "injective";
    power_up();
    start(5, 0x99, 0, 0);
    finish_command(10);
    for (unsigned steps = 1; steps < 256; ++steps) {
        std::vector<uint32_t> images;
        uint32_t              zero = 0;
        for (int bit = -1; bit < 16; ++bit) {
            array_.force(5, bit < 0 ? 0 : uint16_t(1u << bit));
            read(5, steps);
            finish_command(300);
            if (bit < 0) zero = dut_->RESPONSE;
            else         images.push_back(dut_->RESPONSE ^ zero);
        }
        char text[80];
        std::snprintf(text, sizeof text, "rank 16 of the unit responses: %u steps", steps);
        check(SCRAMBLER, rank(images) == 16, text);
    }
    power_down();
}

// Commands that arrive during wake are held, and late ones run as usual
void Bench::test_wake_commands()
{
    test_ = "wake commands";
    for (int offset = 0; offset < 10; ++offset)
        for (int kind = 0; kind < 3; ++kind) {
            power_down();
            cycles(3);
            in_.pd = false;
            apply();
            cycles(offset);
            in_.start     = kind != 1;
            in_.read      = kind != 0;
            in_.row       = (offset + kind) % 8;
            in_.challenge = (offset % 2) ? 0x55 : 0xAA;
            in_.repeats   = offset % 3;
            in_.scramble  = kind == 2 ? 9 : 0;
            apply();
            const bool held_before = reference_.holding();
            tick();
            if (reference_.holding() && !held_before) ++coverage_["command held in wake"];
            in_.start = false;
            in_.read  = false;
            apply();
            wait_for([&] { return !dut_->BUSY && reference_.phase() == Phase::Idle; }, 100,
                     "the end of the command given in wake");
        }

    // The macro host's way: START held as a level from the release of PD
    power_down();
    in_.start     = true;
    in_.row       = 0;
    in_.challenge = 0xFF;
    in_.repeats   = 0;
    in_.scramble  = 0;
    in_.pd        = false;
    apply();
    wait_for([&] { return bool(dut_->VALID); }, 20, "the first VALID after wake");
    in_.start = false;
    apply();
    cycles(2);

    for (int late : {1, 2, 5, 30, 100}) {
        power_down();
        power_up();
        cycles(late);
        start(late % 8, 0x5F, 1, late % 4);
        finish_command(50);
    }
}

// A READ after a long idle, with LINE watched through it
void Bench::test_long_idle()
{
    test_ = "long idle";
    power_down();
    power_up();
    start(4, 0x9F, 0, 0);
    finish_command(10);
    cycles(20000);
    read(4, 0);
    finish_command(10);
    cycles(5000);
    read(6, 33);
    finish_command(50);
}

// START and READ given while BUSY is high are ignored
void Bench::test_busy_commands()
{
    test_ = "busy commands";
    power_down();
    power_up();
    for (int offset = 1; offset < 60; ++offset) {
        start(3, 0x66, 4, 30);
        cycles(offset - 1);
        if (dut_->BUSY) {
            in_.start     = offset % 2;
            in_.read      = !(offset % 2) || offset % 5 == 0;
            in_.row       = 6;
            in_.challenge = (offset % 3) ? 0xAA : 0x0F;
            apply();
            tick();
            in_.start = false;
            in_.read  = false;
            apply();
            ++coverage_["command while busy"];
        }
        finish_command(100);
    }
}

// PD waits for an evaluation, its repeats and the scrambler steps
void Bench::test_power_down_in_work()
{
    test_ = "power-down in work";
    for (int offset = 0; offset < 40; offset += 3) {
        power_up();
        start(offset % 8, 0xA5, offset < 20 ? offset % 4 : 2, offset < 10 ? 0 : 25);
        cycles(offset / 4);
        in_.pd = true;
        apply();
        wait_for([&] { return bool(dut_->SLEEP); }, 200, "SLEEP after PD in work");
        check(TIMING, !open_.active, "power-down only once VALID has risen");
        in_.pd = false;
        apply();
        wait_for([&] { return !dut_->BUSY; }, 20, "the end of wake");
    }
}

// ------------------------------------------------------------------------------
// Random commands
// ------------------------------------------------------------------------------

void Bench::test_random(long count)
{
    test_ = "random";
    std::uniform_int_distribution<int> percent(0, 99);
    int  hold = 0, pd_hold = 50, reset_hold = 0;
    auto pick_challenge = [&]() -> unsigned {
        static const unsigned pairs[] = {1, 2, 3};
        if (percent(random_) < 20) return random_() % 256;
        const unsigned up = pairs[random_() % 3], down = pairs[random_() % 3];
        const unsigned up_b = up == 3 ? 3 : pairs[random_() % 2];
        const unsigned down_b = down == 3 ? 3 : pairs[random_() % 2];
        return up | up_b << 2 | down << 4 | down_b << 6;
    };

    for (long index = 0; index < count; ++index) {
        // Command pulses and levels, often while BUSY
        if (hold > 0 && --hold == 0) {
            in_.start = false;
            in_.read  = false;
        } else if (hold == 0 && percent(random_) < 10) {
            const int kind = percent(random_);
            in_.start     = kind < 70 || kind >= 97;
            in_.read      = kind >= 70;
            in_.row       = random_() % 8;
            in_.challenge = pick_challenge();
            const int length = percent(random_);
            in_.repeats   = length < 50 ? 0 : length < 80 ? 1 + random_() % 3 : random_() % 16;
            const int steps = percent(random_);
            in_.scramble  = steps < 50 ? 0 : steps < 80 ? 1 + random_() % 20 : random_() % 256;
            hold          = percent(random_) < 50 ? 1 : 1 + random_() % 60;
        } else if (hold > 0 && percent(random_) < 3) {
            in_.challenge = pick_challenge();
            in_.row       = random_() % 8;
        }

        // Power-down requests of any length
        if (--pd_hold <= 0) {
            in_.pd  = !in_.pd;
            pd_hold = in_.pd ? 1 + random_() % 100 : 20 + random_() % 2000;
        }

        // A rare reset with the clock running
        if (reset_hold > 0) {
            if (--reset_hold == 0) in_.rst_n = true;
        } else if (random_() % 5000 == 0) {
            in_.rst_n  = false;
            reset_hold = 1 + random_() % 4;
        }

        apply();
        tick();
    }
    in_ = Inputs();
    in_.pd = false;
    apply();
    cycles(300);
}

// Every phase, challenge, repeat count and special case was reached
void Bench::test_coverage()
{
    test_ = "coverage";
    std::vector<std::string> items = {"command held in wake", "command while busy",
                                      "PD during an evaluation", "PD during repeats",
                                      "PD during scrambler steps", "unstable cells flagged",
                                      "READ refused, row not evaluated since RST_N",
                                      "READ refused, row evaluated before the last wake",
                                      "READ answered, row evaluated since the last wake",
                                      "READ taken in the capture cycle of its row's START",
                                      "held READ refused", "READ answered after an illegal START",
                                      "READ refused after an illegal START", "READ refused with SCRAMBLE"};
    for (int phase = 0; phase <= int(Phase::Steps); ++phase)
        for (int half = 0; half < 2; ++half) {
            const std::string item = std::string("phase ") + phase_name(Phase(phase))
                                     + (half ? ", second half" : ", first half");
            coverage_[item] = phase_visits_[phase][half] > 0;
            items.push_back(item);
        }
    for (unsigned challenge = 0; challenge < 256; ++challenge)
        items.push_back((legal(challenge) ? "evaluated " : "refused ") + std::to_string(challenge));
    for (unsigned repeats = 0; repeats < 16; ++repeats)
        items.push_back("repeats " + std::to_string(repeats));
    for (unsigned steps : {0u, 1u, 15u, 16u, 255u})
        items.push_back("steps " + std::to_string(steps));

    for (const std::string& item : items) check(COVERAGE, coverage_[item] > 0, item);
}

void Bench::run()
{
    test_reset();
    test_read_rule();
    test_refusals();
    test_challenges();
    test_screening();
    test_scrambler();
    test_injective();
    test_wake_commands();
    test_long_idle();
    test_busy_commands();
    test_power_down_in_work();
    test_random(300000);
    test_coverage();
}

int Bench::report()
{
    long checks = 0, failures = 0;
    std::printf("checks by kind:\n");
    for (int kind = 0; kind < KINDS; ++kind) {
        std::printf("  %-10s %10ld checks %8ld failures\n", kind_name(Kind(kind)), checks_[kind],
                    failures_[kind]);
        checks += checks_[kind];
        failures += failures_[kind];
    }
    if (!failures_by_check_.empty()) {
        std::printf("failures by check and test:\n");
        for (const auto& [what, failures] : failures_by_check_)
            std::printf("  %8ld from cycle %-8ld %s\n", failures.count, failures.first_cycle,
                        what.c_str());
    }
    std::printf("cycles simulated: %ld\n", cycle_);
    std::printf("logic_read_after_wake_checks = %ld\n", read_checks_);
    std::printf("bench_checks = %ld\n", checks);
    std::printf("bench_failures = %ld\n", failures);
    return 0;
}

int main(int argc, char** argv)
{
    Verilated::commandArgs(argc, argv);
    Bench bench;
    bench.run();
    return bench.report();
}
