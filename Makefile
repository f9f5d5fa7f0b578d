SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest converter converter-lowrail crossed resolution ctrl flow model model-case layout reduced plots clean

all: test

# dsp's tests, then every configuration in signoff/, whole; the verdict is
# each run's last line. The configurations run side by side, the drawn
# cells' at a lower priority than gonbeat's converter decks, and each one's
# output is printed when all have ended.
# both judge the GDS that layout draws, and gonbeat's benches simulate its
# reduced extraction, so these come first
test: layout reduced
	status=0; $(MAKE) pytest || status=1; \
	mkdir -p build/test; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  if [ $$name = gonbeat ]; then level=0; else level=10; fi; \
	  ( nice -n $$level $(SIGNOFF) run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/test/$$name.log; \
	  [ "$$(cat build/test/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# dsp's tests
pytest:
	OPENBLAS_NUM_THREADS=1 python3 -m pytest -p no:cacheprovider -q tests

# the real-number model with its block runs at the typical corner
model: reduced
	$(SIGNOFF) sim signoff/gonbeat.toml model --corner tt

# the model's typical parameters for the controller bench, from that run
model-case: model
	{ echo "# generated: make model-case (benches/model.py at tt through signoff sim, extracted vco); the model's block-run parameters at tt"; \
	  cat build/signoff/gonbeat.sim.model/spec/model/tt/gonbeat_model.txt; } > tests/cases/model_tt.txt

# the whole converter at the typical corner
converter: reduced
	$(SIGNOFF) sim signoff/gonbeat.toml converter --corner tt

# the converter at ss_cold with the 1.2 V rail at 1.08 V, outside CI
converter-lowrail: reduced
	GONBEAT_VDDD=1.08 $(SIGNOFF) sim signoff/gonbeat.toml converter --corner ss_cold --out build/converter_lowrail

# each block's shortest bench at the crossed corners, outside CI
crossed: reduced
	$(SIGNOFF) sim benches/crossed/crossed.toml vco_start beat_mc mixer_res fdc_res --out build/crossed

# the mixer's and the FDC's resolution and FD's launch delay, 5 mismatch
# samples a corner, outside CI
resolution: reduced
	$(SIGNOFF) sim benches/resolution/resolution.toml mixer_res fdc_res --out build/resolution

ctrl:
	bash benches/ctrl_rtl/run.sh

# gonbeat_dig through the stock OpenROAD flow, kept in build/flow
flow:
	rm -rf build/flow
	SIGNOFF_DIR=build/flow bash benches/ctrl_flow/run.sh

# the vco cell's GDS, build/layout/vco.gds; the kit's PCell library writes
# and deletes a fixed file in the temporary folder, so two layouts built at
# once (planted faults) each get their own
layout:
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/vco.py; status=$$?; rm -rf $$tmp; exit $$status

# Magic's extraction of the vco with its fingers merged, which gonbeat's
# benches simulate
reduced: layout
	$(SIGNOFF) extract signoff/vco.toml vco
	python3 layout/reduce.py build/extracted/vco.spice build/layout/vco_reduced.spice

# the datasheet's plots in doc/plots from the run folders in RUN, e.g.
# make plots RUN="build/m_ss_cold build/m_ff_hot build/signoff/gonbeat.sim.model"
RUN ?= build/signoff/gonbeat
plots:
	status=0; for plot in vto_f spectrum calibration; do python3 doc/plots/$$plot.py $(RUN) || status=1; done; exit $$status

clean:
	rm -rf build
