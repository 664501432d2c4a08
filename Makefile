# saddlenoise build and test

PYTHON ?= python3
CONFIG := signoff/saddlenoise.toml
BENCHES := sparam noise bias function detector twotone supply
PIP_PACKAGES := numpy==2.4.6 scikit-rf==2.2.0 pytest==9.2.0 matplotlib==3.11.2
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all install typical test unit layout signoff locus crossings calibrate windows reference model replica aggressor plots pictures clean

all: typical

# Install the Python packages the project imports
install:
	$(PYTHON) -m pip install --quiet $(PIP_PACKAGES)

# Run every bench at the typical corner and print its figures
typical:
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Build each drawn block's GDS from its Magic script
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "== magic $<"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "Error: $< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# Run the unit tests, then the whole sign-off on each configuration
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Regenerate the design data that is committed with its generator
locus:
	$(PYTHON) design/locus.py --workers 3

crossings: layout
	$(PYTHON) design/crossings.py

calibrate:
	$(PYTHON) design/calibrate.py

# Run the detector bench at reltol 1e-6 and a 10 ps step at tt and ss_hot, about 20 minutes each
# Signoff refuses a second [spice] options, so the deck takes its tolerance and step as parameters.
# Use make -j2 reference to run both corners at once, one core each.
REFERENCE_CORNERS := tt ss_hot

reference: $(addprefix reference-,$(REFERENCE_CORNERS))

reference-%: layout
	signoff sim $(CONFIG) detector --corner $* --samples 0 -j 1 --at detector_reltol=1e-6 --at detector_step=10p --out build/signoff/reference_$*

# Run the detector bench over the corners, crossings and seeds, and the sparam bench over the
# corners and crossings, then derive the tester's windows from those runs
WINDOW_COMMIT ?= $(shell git rev-parse --short HEAD)
WINDOW_DATE ?= $(shell date -u +%F)
WINDOW_SPEC := build/signoff/saddlenoise.sim.detector/spec build/signoff/saddlenoise.sim.sparam/spec \
	build/signoff/crossings.sim.detector/spec build/signoff/crossings.sim.sparam/spec

windows: layout
	signoff sim $(CONFIG) detector
	signoff sim $(CONFIG) sparam --samples 0
	signoff sim design/crossings.toml detector --samples 0
	signoff sim design/crossings.toml sparam --samples 0
	$(PYTHON) tester/derive.py $(foreach folder,$(WINDOW_SPEC),--run $(folder) $(WINDOW_COMMIT) $(WINDOW_DATE))

# Build the model at every corner, with its Touchstone files and band records, into build/model/
model: layout
	MODEL_RECORDS=$(CURDIR)/build/model signoff sim $(CONFIG) model --samples 0
	$(PYTHON) -m model.summary build/model

replica:
	$(PYTHON) design/current_replica.py

aggressor:
	$(PYTHON) design/aggressor.py

plots:
	$(PYTHON) design/plots.py

pictures: layout
	$(PYTHON_EXE) design/layout_pictures.py

clean:
	rm -rf build spec .pytest_cache
	find . -name __pycache__ -prune -exec rm -rf {} +
