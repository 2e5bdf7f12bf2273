# Loop logic builds

LOGIC_BUILD   := build/logic
LOGIC_SOURCES := rtl/mash.sv rtl/loop_logic.sv
LOGIC_BENCH   := tests/logic/logic_tb.sv
VLNGGEN       ?= /usr/local/share/ngspice/scripts/vlnggen

# Verilator options for the cosimulation object, such as -GFRACTION=1.0
LOGIC_VERILATOR_FLAGS ?=

.PHONY: logic-cosim logic-bench logic-bench-verilator model-cosim

logic-cosim: $(LOGIC_BUILD)/loop_logic.so

model-cosim: $(LOGIC_BUILD)/loop_logic.so $(LOGIC_BUILD)/mmd_model.vvp

# vlnggen names its output after a .v file, and these sources end in .sv,
# so it writes .so and _obj_dir. Build in a scratch folder and rename.
$(LOGIC_BUILD)/loop_logic.so: $(LOGIC_SOURCES) rtl/logic.mk
	rm -rf $(LOGIC_BUILD)/loop_logic.work
	mkdir -p $(LOGIC_BUILD)/loop_logic.work
	cd $(LOGIC_BUILD)/loop_logic.work && ngspice -b $(VLNGGEN) -- --top-module loop_logic \
	  $(LOGIC_VERILATOR_FLAGS) $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1
	mv $(LOGIC_BUILD)/loop_logic.work/.so $@

# Every vlnggen object names its model Vlng and d_cosim loads it RTLD_GLOBAL,
# so a second Verilator object in the same run calls the first one's code.
# The divider stand-in therefore runs in Icarus through ivlng.
$(LOGIC_BUILD)/mmd_model.vvp: model/mmd_model.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $@ model/mmd_model.sv

# self-checking modulator bench
logic-bench: $(LOGIC_SOURCES) $(LOGIC_BENCH)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $(LOGIC_BUILD)/logic_tb.vvp $(LOGIC_SOURCES) $(LOGIC_BENCH)
	vvp -n $(LOGIC_BUILD)/logic_tb.vvp | tee $(LOGIC_BUILD)/logic_tb.log
	tail -n 1 $(LOGIC_BUILD)/logic_tb.log | grep -q ', 0 failed'

# same bench in Verilator, much faster than Icarus
logic-bench-verilator: $(LOGIC_SOURCES) $(LOGIC_BENCH)
	rm -rf $(LOGIC_BUILD)/logic_tb.verilator
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module logic_tb \
	  --Mdir $(LOGIC_BUILD)/logic_tb.verilator $(LOGIC_SOURCES) $(LOGIC_BENCH) > $(LOGIC_BUILD)/logic_tb.verilator.log 2>&1
	$(LOGIC_BUILD)/logic_tb.verilator/Vlogic_tb +verilator+quiet | tee $(LOGIC_BUILD)/logic_tb.verilator.out
	tail -n 1 $(LOGIC_BUILD)/logic_tb.verilator.out | grep -q ', 0 failed'

# behavioural loop around the cosimulated logic
.PHONY: model-loop
model-loop: model-cosim
	benches/run_deck.sh tt model/behavioural_loop.sp build/runs/model
