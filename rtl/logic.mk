# Loop logic builds

LOGIC_BUILD   := build/logic
LOGIC_RTL     := rtl/clock_gate.sv rtl/crossing.sv rtl/mash.sv rtl/reg_block.sv rtl/band_search.sv rtl/lock_detect.sv \
                 rtl/ssc_profile.sv rtl/sequencer.sv rtl/tonal_sweep_logic.sv
LOGIC_SOURCES := $(LOGIC_RTL) model/loop_logic.sv
LOGIC_BENCH   := tests/logic/logic_tb.sv
LOGIC_RESET   := tests/logic/reset_tb.sv
BRINGUP       := bringup/bringup.hpp bringup/bringup.cpp bringup/harness.cpp
BRINGUP_BUILD := $(LOGIC_BUILD)/bringup
VLNGGEN       ?= /usr/local/share/ngspice/scripts/vlnggen

# Verilator options for the cosimulation object, such as -GMMD_LATENCY=2
LOGIC_VERILATOR_FLAGS ?=

.PHONY: logic-cosim logic-bench logic-bench-verilator logic-reset logic-bringup logic-synth

logic-cosim: $(LOGIC_BUILD)/loop_logic.so

# vlnggen names its output after a .v file, and these sources end in .sv,
# so it writes .so and _obj_dir. Build in a scratch folder and rename.
$(LOGIC_BUILD)/loop_logic.so: $(LOGIC_SOURCES) rtl/logic.mk
	rm -rf $(LOGIC_BUILD)/loop_logic.work
	mkdir -p $(LOGIC_BUILD)/loop_logic.work
	cd $(LOGIC_BUILD)/loop_logic.work && ngspice -b $(VLNGGEN) -- --top-module loop_logic \
	  $(LOGIC_VERILATOR_FLAGS) $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1
	test -f $(LOGIC_BUILD)/loop_logic.work/.so || { tail -n 20 $(LOGIC_BUILD)/loop_logic.work/vlnggen.log; exit 1; }
	mv $(LOGIC_BUILD)/loop_logic.work/.so $@

# self-checking bench in Verilator, the reset test in Icarus and the bring-up run
logic-bench-verilator: $(LOGIC_RTL) $(LOGIC_BENCH) logic-reset logic-bringup
	rm -rf $(LOGIC_BUILD)/logic_tb.verilator
	mkdir -p $(LOGIC_BUILD)
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module logic_tb \
	  --Mdir $(LOGIC_BUILD)/logic_tb.verilator $(LOGIC_RTL) $(LOGIC_BENCH) > $(LOGIC_BUILD)/logic_tb.verilator.log 2>&1
	$(LOGIC_BUILD)/logic_tb.verilator/Vlogic_tb +verilator+quiet | tee $(LOGIC_BUILD)/logic_tb.verilator.out
	tail -n 1 $(LOGIC_BUILD)/logic_tb.verilator.out | grep -q ', 0 failed'

# same bench in Icarus, much slower
logic-bench: $(LOGIC_RTL) $(LOGIC_BENCH)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $(LOGIC_BUILD)/logic_tb.vvp $(LOGIC_RTL) $(LOGIC_BENCH)
	vvp -n $(LOGIC_BUILD)/logic_tb.vvp | tee $(LOGIC_BUILD)/logic_tb.log
	tail -n 1 $(LOGIC_BUILD)/logic_tb.log | grep -q ', 0 failed'

logic-reset: $(LOGIC_RTL) $(LOGIC_RESET)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $(LOGIC_BUILD)/reset_tb.vvp $(LOGIC_RTL) $(LOGIC_RESET)
	vvp -n $(LOGIC_BUILD)/reset_tb.vvp | tee $(LOGIC_BUILD)/reset_tb.log
	grep -q '^reset_unknown_outputs = 0$$' $(LOGIC_BUILD)/reset_tb.log

# Bring-up code alone with every warning, then linked into the Verilated top
# as its bus master. The harness runs in a fraction of a second, so its
# generated code is compiled without optimisation.
logic-bringup: $(LOGIC_RTL) $(BRINGUP)
	rm -rf $(BRINGUP_BUILD)
	mkdir -p $(BRINGUP_BUILD)
	g++ -std=c++17 -Wall -Wextra -Wpedantic -Werror -c bringup/bringup.cpp -o $(BRINGUP_BUILD)/bringup.o
	verilator --cc --exe --build -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module tonal_sweep_logic \
	  --Mdir $(BRINGUP_BUILD)/verilator -o bringup_harness -CFLAGS "-std=c++17 -I$(abspath bringup)" \
	  -MAKEFLAGS CXX=g++ -MAKEFLAGS LINK=g++ -MAKEFLAGS OPT_FAST=-O0 -MAKEFLAGS OPT_SLOW=-O0 -MAKEFLAGS OPT_GLOBAL=-O0 \
	  $(LOGIC_RTL) $(abspath bringup/harness.cpp bringup/bringup.cpp) > $(BRINGUP_BUILD)/build.log 2>&1 \
	  || { tail -n 20 $(BRINGUP_BUILD)/build.log; exit 1; }
	$(BRINGUP_BUILD)/verilator/bringup_harness > $(BRINGUP_BUILD)/bringup.out 2>&1 \
	  || { cat $(BRINGUP_BUILD)/bringup.out; echo "bring-up harness crashed"; exit 1; }
	cat $(BRINGUP_BUILD)/bringup.out
	tail -n 1 $(BRINGUP_BUILD)/bringup.out | grep -q ', 0 failed'

# synthesis check of the top with the built-in slang front end
logic-synth: $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -p "read_slang $(LOGIC_RTL) --top tonal_sweep_logic; \
	  synth -top tonal_sweep_logic; stat" > /dev/null
