# knurlcell build

PYTHON ?= python3
SIGNOFF ?= signoff
STAMP := build/.installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install drp272 drp333 lef placement test unit hvtp signoff clean

all: drp272 drp333

# package and its imports
install: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@mkdir -p build && touch $@

# source library: GDS, .mag, LEF and a picture of every cell
drp272: $(STAMP)
	$(PYTHON) -m knurlcell.cli generate --out build/drp272

# target library: every source cell retargeted to 3.33 um rows, and the site
drp333: drp272
	$(PYTHON) -m knurlcell.cli retarget --source build/drp272 --out build/drp333
	$(PYTHON) -m knurlcell.cli site drp333 --out build/drp333/lef/site.lef

# refresh the committed LEF from the build
lef: drp272 drp333
	@mkdir -p lef/drp272 lef/drp333
	cp build/drp272/lef/*.lef lef/drp272/
	cp build/drp333/lef/*.lef lef/drp333/

# regenerate the DRP_AND2_1 placement description
placement:
	$(PYTHON) scripts/and2_placement.py cells/DRP_AND2_1.toml

unit: $(STAMP)
	$(PYTHON) -m pytest -v tests

# hvtp.3 and hvtp.4, which no deck of signoff checks
hvtp: drp272 drp333
	$(PYTHON) -m knurlcell.hvtp build/drp272/gds/*.gds build/drp333/gds/*.gds

signoff: drp272 drp333
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: drp272 drp333
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory hvtp
	$(MAKE) --no-print-directory signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
