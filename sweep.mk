# Cell sweeps and leakage

METRIC ?= srrv
CELL ?= r3c7
SIDE ?=
CORNER ?= tt
TEMP ?=
VIEW ?=
ROOT ?=
PYTHON ?= python3

BLETA = $(PYTHON) -m bleta $(if $(ROOT),--root $(ROOT))
SWEEP_OPTIONS = --metric $(METRIC) --cell $(CELL) --corner $(CORNER) $(if $(SIDE),--side $(SIDE)) $(if $(TEMP),--temp $(TEMP)) $(if $(VIEW),--view $(VIEW))
LEAK_OPTIONS = --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

.PHONY: sweep leak

sweep:
	$(BLETA) sweep $(SWEEP_OPTIONS)

leak:
	$(BLETA) leak $(LEAK_OPTIONS)
