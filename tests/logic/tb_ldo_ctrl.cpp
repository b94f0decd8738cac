// Self-checking Verilator bench of ldo_ctrl against its reference model's vectors.
//
// Usage: Vldo_ctrl VECTORS   (VECTORS from tests/logic/gen_vectors.py)
// Each vector line is one clock period: rst_n up keep init therm_hex frac_bits, the last two the
// reference model's outputs at the end of the period. Two copies of the design run side by side
// (design review R1):
//   early: UP changes in the same evaluation as CLK rising (0 ns after the edge),
//   late:  UP changes 9 ns after CLK rising, 1 ns before CLK falling.
// A period of 20 ns: 0 ns CLK rises; 3 ns RST_N, KEEP, INIT; 9 ns UP (late copy); 10 ns CLK
// falls; 19 ns outputs compared. A cycle fails when either copy differs from the model.
// Prints the failures of each case and `failures = N`; exits 1 on N > 0, 2 if it cannot run.
#include <cstdio>
#include <cstdint>
#include <cstring>
#include <fstream>
#include <sstream>
#include <string>
#include <memory>

#include "verilated.h"
#include "Vldo_ctrl.h"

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

    auto ctx = std::make_unique<VerilatedContext>();
    auto early = std::make_unique<Vldo_ctrl>(ctx.get(), "early");
    auto late = std::make_unique<Vldo_ctrl>(ctx.get(), "late");
    Vldo_ctrl* duts[2] = {early.get(), late.get()};

    std::string line, cas = "(none)";
    long cycles = 0, failures = 0, case_fail = 0, r1_diff = 0, shown = 0;
    bool first = true;

    auto end_case = [&]() {
        if (cycles) std::printf("case %-28s failures %ld\n", cas.c_str(), case_fail);
        case_fail = 0;
    };

    while (std::getline(in, line)) {
        if (line.empty()) continue;
        if (line[0] == '#') {
            char name[128];
            if (std::sscanf(line.c_str(), "# case %127s", name) == 1) {
                end_case();
                cas = name;
            }
            continue;
        }
        unsigned rst_n, up, keep, init;
        char therm_s[32], frac_s[8];
        if (std::sscanf(line.c_str(), "%u %u %u %u %31s %7s", &rst_n, &up, &keep, &init,
                        therm_s, frac_s) != 6 || std::strlen(frac_s) != 3) {
            std::fprintf(stderr, "bad vector line: %s\n", line.c_str());
            return 2;
        }
        const uint64_t exp_therm = std::strtoull(therm_s, nullptr, 16);
        const unsigned exp_frac = std::strtoul(frac_s, nullptr, 2);

        if (first) {  // power-up: inputs of the first period, clock low
            for (auto* d : duts) {
                d->clk = 0;
                d->rst_n = rst_n;
                d->up = up;
                d->keep = keep;
                d->init = init;
                d->eval();
            }
            first = false;
        }
        // 0 ns: CLK rises; the early copy sees UP change in the same evaluation
        early->up = up;
        for (auto* d : duts) {
            d->clk = 1;
            d->eval();
        }
        // 3 ns: RST_N, KEEP, INIT
        for (auto* d : duts) {
            d->rst_n = rst_n;
            d->keep = keep;
            d->init = init;
            d->eval();
        }
        // 9 ns: UP on the late copy
        late->up = up;
        late->eval();
        // 10 ns: CLK falls, UP captured
        for (auto* d : duts) {
            d->clk = 0;
            d->eval();
        }
        // 19 ns: compare
        bool bad = false;
        for (auto* d : duts) {
            if (d->therm != exp_therm || d->frac != exp_frac) bad = true;
        }
        if (early->therm != late->therm || early->frac != late->frac) ++r1_diff;
        if (bad) {
            ++failures;
            ++case_fail;
            if (shown++ < 10)
                std::printf("  mismatch in %s at cycle %ld: expected %016llx %u%u%u, "
                            "early %016llx %u, late %016llx %u\n",
                            cas.c_str(), cycles, (unsigned long long)exp_therm,
                            (exp_frac >> 2) & 1, (exp_frac >> 1) & 1, exp_frac & 1,
                            (unsigned long long)early->therm, early->frac,
                            (unsigned long long)late->therm, late->frac);
        }
        ++cycles;
    }
    end_case();
    early->final();
    late->final();

    if (cycles == 0) {
        std::fprintf(stderr, "no vectors in %s\n", argv[1]);
        return 2;
    }
    std::printf("cycles = %ld\n", cycles);
    std::printf("r1_early_late_diff = %ld\n", r1_diff);
    std::printf("failures = %ld\n", failures);
    return failures ? 1 : 0;
}
