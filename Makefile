# gonbeat: the converter's benches, tests and logic.
# make converter   the whole converter at the typical corner (transistors, ~1.3 h)
# make test        the sign-off run of every row (the README's test command)
# make ctrl        the controller's RTL bench alone
SIGNOFF ?= signoff
CONFIG  := signoff/gonbeat.toml

.PHONY: all test converter ctrl clean

all: test

test:
	$(SIGNOFF) run $(CONFIG)

converter:
	$(SIGNOFF) sim $(CONFIG) converter --corner tt

ctrl:
	bash benches/ctrl_rtl/run.sh

clean:
	rm -rf build
