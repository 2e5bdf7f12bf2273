# tonal-sweep builds and runs

PYTHON ?= python3
CORNER ?= tt

include rtl/logic.mk

.PHONY: all setup test loop model-loop blocks signoff clean

all: setup logic-cosim model-cosim

# Python packages the measurements import
setup:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

# measurement and logic tests
test: setup
	$(PYTHON) -m pytest -v tests
	$(MAKE) logic-bench-verilator

# closed loop on transistors at one corner
loop: all
	$(PYTHON) benches/loop.py --corner $(CORNER)

# every block bench at one corner
BLOCK_BENCHES := vco divider_chain mmd out_buffer pfd charge_pump loop_filter bias
blocks:
	for bench in $(BLOCK_BENCHES); do benches/run_deck.sh $(CORNER) benches/$$bench.sp build/runs/blocks-$(CORNER)/$$bench || exit 1; done

signoff: all
	signoff run signoff/tonal_sweep.toml

clean:
	rm -rf build
