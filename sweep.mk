# Cell sweeps and leakage

METRIC ?= srrv
CELL ?= r3c7
SIDE ?=
CORNER ?= tt
TEMP ?=
PYTHON ?= python3

SWEEP_OPTIONS = --metric $(METRIC) --cell $(CELL) --corner $(CORNER) $(if $(SIDE),--side $(SIDE)) $(if $(TEMP),--temp $(TEMP))
LEAK_OPTIONS = --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

.PHONY: sweep leak

sweep:
	$(PYTHON) -m bleta sweep $(SWEEP_OPTIONS)

leak:
	$(PYTHON) -m bleta leak $(LEAK_OPTIONS)
