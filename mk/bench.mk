# bench.mk: the benches' own compiled element. Included by the top Makefile.
#
#   make bench-lib   build/bench/latch_step.osdi from benches/latch_step.va (OpenVAF): the step
#                    bound that the regulator benches load with pre_osdi

OPENVAF ?= openvaf
BENCH_OSDI := build/bench/latch_step.osdi

.PHONY: bench-lib
bench-lib: $(BENCH_OSDI)

$(BENCH_OSDI): benches/latch_step.va
	@command -v $(OPENVAF) >/dev/null || { echo "bench-lib: $(OPENVAF) is missing"; exit 1; }
	mkdir -p build/bench
	$(OPENVAF) $< -o $@ > build/bench/openvaf.log 2>&1 || { cat build/bench/openvaf.log; exit 1; }
