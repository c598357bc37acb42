# knurlcell build

PYTHON ?= python3
SIGNOFF ?= signoff
STAMP := build/.installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install drp272 lef placement test unit hvtp signoff clean

all: drp272

# package and its imports
install: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@mkdir -p build && touch $@

# source library: GDS, .mag, LEF and a picture of every cell
drp272: $(STAMP)
	$(PYTHON) -m knurlcell.cli generate --out build/drp272

# refresh the committed LEF from the build
lef: drp272
	@mkdir -p lef/drp272
	cp build/drp272/lef/*.lef lef/drp272/

# regenerate the DRP_AND2_1 placement description
placement:
	$(PYTHON) scripts/and2_placement.py cells/DRP_AND2_1.toml

unit: $(STAMP)
	$(PYTHON) -m pytest -v tests

# hvtp.3 and hvtp.4, which no deck of signoff checks
hvtp: drp272
	$(PYTHON) -m knurlcell.hvtp build/drp272/gds/*.gds

signoff: drp272
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: drp272
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory hvtp
	$(MAKE) --no-print-directory signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
