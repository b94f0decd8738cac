// Verilator bench of ldo_ctrl against the reference model's vectors: prints `failures = N`
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <string>

#include "Vldo_ctrl.h"
#include "verilated.h"

namespace {

struct Expected {
    uint64_t therm;
    unsigned quarter, fine, ev2_mid, ev2;
};

bool bits(const char* text, unsigned width, unsigned* value) {
    char* end = nullptr;
    *value = std::strtoul(text, &end, 2);
    return end == text + width && *end == '\0';
}

bool matches(const Vldo_ctrl* d, const Expected& e, unsigned ev2) {
    return d->therm == e.therm && d->quarter == e.quarter && d->fine == e.fine && d->ev2 == ev2;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s VECTORS\n", argv[0]);
        return 2;
    }
    std::ifstream in(argv[1]);
    if (!in) {
        std::fprintf(stderr, "cannot read %s\n", argv[1]);
        return 2;
    }

    // two copies (design review R1): UP and UP2 change with CLK rising, or 9 ns after it
    auto ctx = std::make_unique<VerilatedContext>();
    auto early = std::make_unique<Vldo_ctrl>(ctx.get(), "early");
    auto late = std::make_unique<Vldo_ctrl>(ctx.get(), "late");
    Vldo_ctrl* duts[2] = {early.get(), late.get()};

    std::string line, name = "(none)";
    long cycles = 0, failures = 0, case_cycles = 0, case_failures = 0, early_late = 0, shown = 0;
    long cases = 0, missed_cases = 0;
    bool first = true;

    auto end_case = [&]() {
        if (case_cycles) {
            std::printf("case %-24s cycles %5ld failures %ld\n", name.c_str(), case_cycles,
                        case_failures);
            ++cases;
            missed_cases += case_failures > 0;
        }
        case_cycles = case_failures = 0;
    };

    while (std::getline(in, line)) {
        if (line.empty()) continue;
        if (line[0] == '#') {
            char text[128];
            if (std::sscanf(line.c_str(), "# case %127s", text) != 1) {
                std::fprintf(stderr, "bad case line: %s\n", line.c_str());
                return 2;
            }
            end_case();
            name = text;
            continue;
        }

        // one clock period: rst_n up up2 pulse keep init fine_init, then the model's outputs,
        // ev2 before and after the falling edge
        unsigned rst_n, up, up2, pulse, keep, init, fine_init;
        char therm_s[32], quarter_s[16], fine_s[16];
        Expected e;
        int used = 0;
        if (std::sscanf(line.c_str(), "%u %u %u %u %u %u %u %31s %15s %15s %u %u%n", &rst_n,
                        &up, &up2, &pulse, &keep, &init, &fine_init, therm_s, quarter_s, fine_s,
                        &e.ev2_mid, &e.ev2, &used) != 12
            || line.find_first_not_of(" \t\r", used) != std::string::npos
            || !bits(quarter_s, 5, &e.quarter) || !bits(fine_s, 2, &e.fine)) {
            std::fprintf(stderr, "bad vector line: %s\n", line.c_str());
            return 2;
        }
        char* end = nullptr;
        e.therm = std::strtoull(therm_s, &end, 16);
        if (*end != '\0') {
            std::fprintf(stderr, "bad vector line: %s\n", line.c_str());
            return 2;
        }

        // power-up: the first period's inputs, clock low
        if (first) {
            for (auto* d : duts) {
                d->clk = 0;
                d->rst_n = rst_n;
                d->up = up;
                d->up2 = up2;
                d->keep = keep;
                d->init = init;
                d->fine_init = fine_init;
                d->eval();
            }
            first = false;
        }

        // 0 ns: CLK rises; the early copy takes UP and UP2 in the same evaluation. A pulse
        // inverts UP2 from 0 to 1 ns, from 5 to 7 ns and from 13 to 16 ns on both copies.
        early->up = up;
        early->up2 = up2 ^ pulse;
        if (pulse) late->up2 ^= 1;
        for (auto* d : duts) {
            d->clk = 1;
            d->eval();
        }
        if (pulse) {
            early->up2 = up2;
            late->up2 ^= 1;
            for (auto* d : duts) d->eval();
        }

        // 3 ns: the straps and RST_N
        for (auto* d : duts) {
            d->rst_n = rst_n;
            d->keep = keep;
            d->init = init;
            d->fine_init = fine_init;
            d->eval();
        }

        // 5 ns: the second evaluation's time
        if (pulse) {
            for (auto* d : duts) {
                d->up2 ^= 1;
                d->eval();
            }
            for (auto* d : duts) {
                d->up2 ^= 1;
                d->eval();
            }
        }

        // 9 ns: UP and UP2 on the late copy, then a first compare
        late->up = up;
        late->up2 = up2;
        late->eval();
        bool bad = !matches(early.get(), e, e.ev2_mid) || !matches(late.get(), e, e.ev2_mid);

        // 10 ns: CLK falls
        for (auto* d : duts) {
            d->clk = 0;
            d->eval();
        }

        if (pulse) {
            for (auto* d : duts) {
                d->up2 ^= 1;
                d->eval();
            }
            for (auto* d : duts) {
                d->up2 ^= 1;
                d->eval();
            }
        }

        // 19 ns: the second compare
        bad = bad || !matches(early.get(), e, e.ev2) || !matches(late.get(), e, e.ev2);
        if (early->therm != late->therm || early->quarter != late->quarter
            || early->fine != late->fine || early->ev2 != late->ev2)
            ++early_late;
        if (bad) {
            ++failures;
            ++case_failures;
            if (shown++ < 20)
                std::printf("  mismatch in %s, cycle %ld: expected %016llx %02x %u %u%u, "
                            "early %016llx %02x %u %u, late %016llx %02x %u %u\n",
                            name.c_str(), cycles, (unsigned long long)e.therm, e.quarter, e.fine,
                            e.ev2_mid, e.ev2, (unsigned long long)early->therm, early->quarter, early->fine,
                            early->ev2, (unsigned long long)late->therm, late->quarter,
                            late->fine, late->ev2);
        }
        ++cycles;
        ++case_cycles;
    }
    end_case();
    early->final();
    late->final();

    if (cycles == 0 || cases == 0) {
        std::fprintf(stderr, "no vectors in %s\n", argv[1]);
        return 2;
    }
    std::printf("cycles = %ld\n", cycles);
    std::printf("cases = %ld\n", cases);
    std::printf("missed_cases = %ld\n", missed_cases);
    std::printf("r1_early_late_diff = %ld\n", early_late);
    std::printf("failures = %ld\n", failures);
    return failures ? 1 : 0;
}
