# Honquad build and checks

CONFIG := signoff/honquad.toml
PYTHON ?= python3
CORNERS ?= tt,slow,fast
JOBS ?= 4

.PHONY: all check test signoff pending lo tuning clean

all: check

# run the known-answer tests, then the whole sign-off, then print what is open
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# run the LO at the typical corner
lo:
	signoff sim $(CONFIG) lo --corner tt --samples 0

# draw the core into build/layout
.PHONY: layout
layout:
	$(PYTHON) layout/honquad_core.py build/layout/honquad_core.gds

# sweep the tuning curves at codes 0, 8 and 15 and record them in doc/tuning.rst
tuning:
	signoff sim $(CONFIG) tuning --corner $(CORNERS) --at code=0,8,15 \
		--at vtune=0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.3,1.4,1.5,1.6 --out build/tuning -j $(JOBS)
	$(PYTHON) benches/tuning_table.py build/tuning > doc/tuning.rst

clean:
	rm -rf build
