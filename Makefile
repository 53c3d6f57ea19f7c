PYTHON ?= python3
CONFIG := signoff/lerpcurrent.toml
CONFIGS := signoff/lc_array.toml $(CONFIG)

GENERATED := cells/lc_array.sp benches/top_stimulus.inc benches/step_stimulus.inc \
	benches/driver_stimulus.inc benches/comp_stimulus.inc benches/drift.sp \
	benches/model_weights.sp benches/agree.sp benches/agree_stimulus.inc benches/array.sp

.PHONY: all build array stimulus cosim layout plot generated test signoff channel model logic flow figures crossings mismatch check clean

all: build

build: array stimulus cosim layout

array:
	$(PYTHON) cells/gen_array.py

stimulus:
	$(PYTHON) benches/gen_stimulus.py benches
	$(PYTHON) benches/gen_drift.py benches
	$(PYTHON) benches/gen_model.py benches
	$(PYTHON) benches/gen_agree.py benches
	$(PYTHON) benches/gen_array_bench.py benches

layout: array
	$(PYTHON) layout/lc_array.py

plot: layout
	$(PYTHON) layout/plot.py

cosim: build/rtl/lc_cal_cosim.vvp build/rtl/lc_cal_agree_cosim.vvp

build/rtl/lc_cal_cosim.vvp: rtl/lc_cal.sv benches/lc_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s lc_cal_cosim -o $@ $^

build/rtl/lc_cal_agree_cosim.vvp: rtl/lc_cal.sv benches/lc_cal_agree_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s lc_cal_agree_cosim -o $@ $^

# the generators' outputs must equal their committed copies
generated: array stimulus
	@changed=$$(git status --porcelain -- $(GENERATED)) || \
		{ echo "git cannot compare the generated files"; exit 1; }; \
	if [ -n "$$changed" ]; then \
		echo "generated files differ from their committed copies:"; echo "$$changed"; exit 1; \
	fi

test:
	$(PYTHON) -m pytest -q

signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# whole channel at typical: power-up, calibration, carry ramps, results
channel: build
	signoff sim $(CONFIG) top --corner tt --samples 0

# real-number model at typical with two mismatch samples
model: build
	signoff sim $(CONFIG) model --corner tt --samples 2

# trim logic in Icarus: the reset test and the self-checking bench around the model
logic:
	signoff sim $(CONFIG) logic

# the trim logic through the kit's stock OpenROAD flow
flow:
	signoff sim $(CONFIG) flow

# datasheet plots from the last sign-off run and make mismatch
figures:
	PYTHONPATH=python $(PYTHON) -m lerpcurrent.plots build/signoff

# corner crossings outside CI, written to doc/crossings.md
crossings: build
	$(PYTHON) benches/crossings.py

# major-carry DNL and trim codes over 100 mismatch samples a corner, written to doc/mismatch.md
mismatch: build
	PYTHONPATH=python $(PYTHON) -m lerpcurrent.mismatch --samples 100 -j 8

check: build generated test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
