# ------------------------------------------------------------------------------
# Makefile : kurrentscale build, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON ?= python3
KIT ?= sky130
POINT = designs/$(KIT)/ref3u.toml
SIGNOFF ?= signoff

.PHONY: all build netlists benches layouts ring-check test signoff check sky130 clean

all: check

# views of one kit
build: netlists benches layouts

netlists:
	$(PYTHON) -m kurrentscale netlist tcma $(POINT) build/$(KIT)/spice/tcma.spice

# gain_sweep is the second simulation of the gain bench
benches:
	$(PYTHON) -m kurrentscale bench gain $(POINT) build/$(KIT)/benches/gain.sp
	$(PYTHON) -m kurrentscale bench gain_sweep $(POINT) build/$(KIT)/benches/gain_sweep.sp

# no SG13G2 layout yet
layouts:
ifeq ($(KIT),sky130)
	$(PYTHON) -m kurrentscale.layout.tcma $(POINT) build/$(KIT)/gds/tcma.gds
endif

ring-check:
	$(PYTHON) -m kurrentscale.layout.ring_check build/$(KIT)/gds/tcma.gds tcma

test:
	$(PYTHON) -m pytest -q tests

# main job: build and sign off the bundled SKY130 mirror
sky130:
	$(MAKE) build KIT=sky130
	$(MAKE) ring-check KIT=sky130
	$(SIGNOFF) run signoff/bics_sky130.toml

# both configurations run whole, then the worse verdict stands
signoff:
	$(MAKE) build KIT=sky130
	$(MAKE) build KIT=sg13g2
	$(MAKE) ring-check KIT=sky130
	status=0; \
	$(SIGNOFF) run signoff/bics_sky130.toml || status=1; \
	$(SIGNOFF) run signoff/bics_sg13g2.toml || status=1; \
	exit $$status

# tests and both sign-off runs all run, then the worst status stands
check:
	status=0; \
	$(MAKE) test || status=1; \
	$(MAKE) signoff || status=1; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build spec
