# Integer-N ring synthesizer

PYTHON ?= python3
CORNER ?= tt
SEEDS ?= 1-5

# WIRE_LOAD=1 runs the detector and pump at the single wire load, outside sign-off only.
# Make passes it to the benches through the environment.

.PHONY: deps all lock ring ring-cold bias bias-seeds bias-loop bypass divider fcount pump pfd pfd-window model loop loop-whole seeds filter behavioural logic flow layout-plot trim-plot noise model-params preset outbuf cmp dcc pytest signoff test plots clean

all: lock

# install the Python packages that the benches, tests and plots import
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --no-cache-dir -q numpy pytest matplotlib

# typical lock on transistors
lock: deps loop

ring:
	$(PYTHON) benches/ring.py --corner $(CORNER)

# slow and cold crossing, outside CI
ring-cold:
	$(PYTHON) benches/ring.py --corner ss --temp -40

bias:
	$(PYTHON) -m pll.spice benches/bias.sp --corner $(CORNER)

# settling of the low-pass lines after boost over seeds (1 to 5 unless SEEDS is given), outside CI
bias-seeds:
	$(PYTHON) benches/aid/bias_seeds.py --corner $(CORNER) --seeds $(SEEDS)

# margin of the bias's reference loop with the ring's low-pass bypassed and open
bias-loop:
	$(PYTHON) benches/aid/bias_loop.py --corner $(CORNER)

# ring frequency step when the low-pass bypass opens
bypass:
	mkdir -p build/aid/bfilt_bypass_$(CORNER) && $(PYTHON) -c "from pll import ringsim, spice; print(ringsim.load_shunts(spice.netlist_text()))" > build/aid/bfilt_bypass_$(CORNER)/load_shunts.sp && $(PYTHON) -m pll.spice benches/aid/bfilt_bypass.sp --corner $(CORNER)

# comparator trip points through the duty detector over seeds, and the detector's step; FAULT=patch runs a planted fault
cmp:
	$(PYTHON) benches/aid/cmp_offset.py --corner $(CORNER) --seeds $(SEEDS) $(if $(FAULT),--fault $(FAULT))

divider:
	$(PYTHON) benches/divider.py --corner $(CORNER)

fcount:
	$(PYTHON) benches/fcount.py --corner $(CORNER)

pump:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/pump.py

pfd:
	$(PYTHON) -m pll.spice benches/pfd.sp --corner $(CORNER)

# lock flag against feedback lead, the detector bench's detectors in their places
pfd-window:
	$(PYTHON) -m pll.spice benches/aid/pfd_window.sp --corner $(CORNER)

model:
	$(PYTHON) benches/loop.py --stage model --corner $(CORNER)

loop:
	$(PYTHON) benches/loop.py --corner $(CORNER)

# whole transistor loop from the preset, about 50 CPU minutes
loop-whole:
	$(PYTHON) benches/loop.py --whole --corner tt

# calibration seeds from the typical ring
seeds:
	$(PYTHON) benches/seed_table.py

filter:
	$(PYTHON) -m pll.loopfilter

behavioural:
	$(PYTHON) -m pll.spice benches/aid/loop_behavioural.sp --corner tt

# reset test, latch check and closed-loop cases around the model
logic:
	$(PYTHON) benches/logic.py

# stock OpenROAD flow of pll_logic on ASAP7, with the slow, fast and typical corner timing
flow:
	$(PYTHON) benches/flow.py

# plot of the flow's final layout, from build/flow
# trim curve from the sign-off run's corrector bench
trim-plot: deps
	$(PYTHON) doc/plot_trim.py build/signoff/pll/spec/dcc

layout-plot:
	$$PYTHON_EXE doc/plot_layout.py

noise:
	$(PYTHON) benches/noise.py --corner $(CORNER)

# typical parameter file of the logic bench, from the model bench at tt
model-params:
	$(PYTHON) benches/loop.py --stage model --corner tt
	cp build/loop/model_tt/model_params.sv tests/cases/model_params_tt.sv

# two-phase preset of the filter from power-on
preset:
	$(PYTHON) -m pll.spice benches/aid/cp_preset.sp --corner $(CORNER)

# ladder and trim sweeps of the output buffer at the seed in SIGNOFF_SEED (1 unless given), outside CI
OUTBUF_DIR = build/aid/outbuf_sweep_$(CORNER)_seed$(or $(SIGNOFF_SEED),1)
outbuf:
	mkdir -p $(OUTBUF_DIR) && $(PYTHON) -c "from pll import spice; print(spice.kit_cell('BUFx16f_ASAP7_75t_L') + spice.kit_cell('INVx2_ASAP7_75t_L'))" > $(OUTBUF_DIR)/outbuf_kit.sp && $(PYTHON) -m pll.spice benches/aid/outbuf_ladder.sp --corner $(CORNER) --dir $(CURDIR)/$(OUTBUF_DIR) && $(PYTHON) -m pll.spice benches/aid/outbuf_sweep.sp --corner $(CORNER) --dir $(CURDIR)/$(OUTBUF_DIR)

# corrector and buffer bench over the corner's mismatch seeds
dcc:
	$(PYTHON) benches/dcc.py --corner $(CORNER)

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pll.toml

# what CI runs
test: pytest signoff

plots: deps
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
