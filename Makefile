PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit layout signoff trim noise levels chain spacing compression isolation pad sim clean

test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# the drawn cells, the macro with its LEF, their C-only extractions and the own checks of
# the buffer's well junctions
layout:
	$(MAKE) -f layout/Makefile

# every configuration runs, and a failure in any fails the target
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# production trim outside signoff, on the extracted core and buffer (make layout first)
trim:
	$(PYTHON) -m noolin_lna.bench --corner $(CORNER) --folder build/trim/$(CORNER) --extracted

# noise contributions at 1.5 GHz and Mmain's k, x and drop, e.g. make noise CORNER=ss_hot
noise:
	$(PYTHON) -m noolin_lna.bench --corner $(CORNER) --folder build/noise/$(CORNER) --noise --extracted

# Outside signoff these run on the extracted core and buffer, so make layout must come first.
# IIP3 at three input levels at both auxiliary codes, which must agree within 0.3 dB
levels:
	$(PYTHON) -m noolin_lna.bench --corner $(CORNER) --folder build/levels/$(CORNER) --levels -31 -28 -25 --extracted

# IIP3 at src, out_cg and out for every auxiliary code at the trimmed gain code
chain:
	$(PYTHON) -m noolin_lna.bench --corner $(CORNER) --folder build/chain/$(CORNER) --chain --extracted

# the model's IIP3 against tone spacing about 1.6 GHz, with the transistors at 100 and 400 MHz
spacing:
	$(PYTHON) -m noolin_lna.model --corner $(CORNER) --folder build/spacing/$(CORNER) --spacing --extracted

# Datasheet figures at the trimmed codes, one corner per process, e.g. make pad CORNER=ss_hot.
# input 1 dB compression at 1.5 GHz
compression:
	$(PYTHON) -m noolin_lna.datasheet compression --corner $(CORNER) --folder build/compression/$(CORNER) --extracted

# S12 with 50 ohm at both ports over the band
isolation:
	$(PYTHON) -m noolin_lna.datasheet isolation --corner $(CORNER) --folder build/isolation/$(CORNER) --extracted

# S11, gain and NF over the band with 150 fF at rf_in, trimmed with and without it
pad:
	$(PYTHON) -m noolin_lna.datasheet pad --corner $(CORNER) --folder build/pad/$(CORNER) --extracted

# one bench at one corner while designing, e.g. make sim BENCH=function CORNER=tt
sim:
	signoff sim signoff/lna.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
