# spotnoise
PYTHON ?= python3
CORNER ?= tt
RUN ?= build/run

.PHONY: sim test sweep soa-bench dac plots bench clean

# trim bench at one corner, with its figures
sim:
	$(PYTHON) scripts/spice_run.py benches/trim.sp --corner $(CORNER) --dir $(RUN)/trim-$(CORNER) > /dev/null
	$(PYTHON) benches/measure.py trim --dir $(RUN)/trim-$(CORNER)

# any bench at one corner
bench:
	$(PYTHON) scripts/spice_run.py benches/$(BENCH).sp --corner $(CORNER) --dir $(RUN)/$(BENCH)-$(CORNER) > /dev/null
	$(PYTHON) benches/measure.py $(BENCH) --dir $(RUN)/$(BENCH)-$(CORNER)

# what CI runs
test:
	$(PYTHON) -m pytest -q tests
	signoff run signoff/spotnoise.toml

# ENR against alpha and stage-1 current at five corners, and the code law fitted to it
sweep:
	$(PYTHON) scripts/sweep.py --dir build/sweep
	$(PYTHON) scripts/plots.py sweep doc/sweep.png

# generated sources
soa-bench:
	$(PYTHON) scripts/gen_soa.py

dac:
	$(PYTHON) scripts/gen_trim_dac.py

# datasheet plots, the trim curves from the last sign-off run
TRIM = build/signoff/spotnoise/spec/trim
plots:
	$(PYTHON) scripts/plots.py sweep doc/sweep.png
	$(PYTHON) scripts/plots.py trim doc/enr_code.png $(foreach c,tt slow_hot slow_cold fast_cold fast_hot,$(c)=$(TRIM)/$(c))

clean:
	rm -rf build spec
