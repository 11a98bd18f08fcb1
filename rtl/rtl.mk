# =============================================================================
# rtl.mk              Conversion logic builds, for inclusion
# =============================================================================

IVERILOG       ?= iverilog
RTL_FLAGS      := -g2012 -Wall
RTL_BUILD      := build/rtl

# Leaf modules first, top last
RTL_SOURCES    := rtl/synchroniser.sv \
                  rtl/ring_counter.sv \
                  rtl/clock_watchdog.sv \
                  rtl/ring_channel.sv \
                  rtl/temperature_arithmetic.sv \
                  rtl/conversion_sequencer.sv \
                  rtl/riotherm_logic.sv

RTL_COSIM      := $(RTL_BUILD)/riotherm_cosim.vvp
RTL_HARNESS    := $(RTL_BUILD)/arithmetic_harness.vvp
RTL_SMOKE      := $(RTL_BUILD)/riotherm_logic_smoke.vvp

.PHONY: rtl rtl-harness rtl-smoke rtl-synth logic-bench

rtl: $(RTL_COSIM) $(RTL_HARNESS)

rtl-harness: $(RTL_HARNESS)

# d_cosim takes the first top module, so the wrapper is built alone
$(RTL_COSIM): $(RTL_SOURCES) rtl/riotherm_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s riotherm_cosim -o $@ $^

$(RTL_HARNESS): rtl/temperature_arithmetic.sv rtl/harness/arithmetic_harness.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s arithmetic_harness -o $@ $^

$(RTL_SMOKE): $(RTL_SOURCES) tests/rtl/riotherm_logic_smoke.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s riotherm_logic_smoke -o $@ $^

rtl-smoke: $(RTL_SMOKE) $(RTL_COSIM)
	vvp -n $(RTL_SMOKE)
	ngspice -b tests/rtl/cosim_smoke.sp

# Latch-free synthesis check
RTL_SYNTH      := read_slang $(RTL_SOURCES); synth -top riotherm_logic; \
                  select -assert-none t:$$dlatch t:$$_DLATCH_*; stat

rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p '$(RTL_SYNTH)'

# cocotb bench and reset test, built in build/logic_bench
logic-bench: $(RTL_SOURCES)
	python3 benches/logic_bench.py
