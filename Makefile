# gonbeat: the converter's benches, tests and logic.
# make converter   the whole converter at the typical corner (transistors, ~1.3 h)
# make test        the sign-off run of every row (the README's test command)
# make ctrl        the controller's RTL bench alone
# make layout      the vco cell's GDS (build/layout/vco.gds) from layout/vco.py
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG  := signoff/gonbeat.toml

.PHONY: all test converter ctrl layout clean

all: test

test:
	$(SIGNOFF) run $(CONFIG)

converter:
	$(SIGNOFF) sim $(CONFIG) converter --corner tt

ctrl:
	bash benches/ctrl_rtl/run.sh

layout:
	$(PYTHON_EXE) layout/vco.py

clean:
	rm -rf build
