# tonal-sweep builds and runs

PYTHON ?= python3
CORNER ?= tt

include rtl/logic.mk

.PHONY: all setup test loop settle model-loop blocks signoff clean

all: setup logic-cosim

# Python packages the measurements import
setup:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

# measurement and logic tests
test: setup
	$(PYTHON) -m pytest -v tests
	$(MAKE) logic-bench-verilator

# closed loop on transistors at one corner
loop: all
	$(PYTHON) benches/loop.py --bench loop --corner $(CORNER)

# model loop and its cases at one corner
model-loop: all
	$(PYTHON) benches/loop.py --bench model --corner $(CORNER)

# whole transistor settling run at tt from 1 ns for 1.3 us, about 66 CPU minutes, dated result
SETTLE_FOLDER := build/runs/loop/settle-tt
settle: all
	$(PYTHON) benches/loop.py --bench loop --corner tt --settle-only --plain-start \
	  --phase-error 1e-9 --settle 1.3e-6 --folder $(SETTLE_FOLDER)
	cat $(SETTLE_FOLDER)/results.txt

# every block bench at one corner
BLOCK_BENCHES := vco divider_chain mmd out_buffer pfd charge_pump loop_filter bias
blocks:
	for bench in $(BLOCK_BENCHES); do benches/run_deck.sh $(CORNER) benches/$$bench.sp build/runs/blocks-$(CORNER)/$$bench || exit 1; done

signoff: all
	signoff run signoff/tonal_sweep.toml

clean:
	rm -rf build
