# knurlcell build

PYTHON ?= python3
SIGNOFF ?= signoff
STAMP := build/.installed
CONFIGS := $(filter-out %.limits.toml signoff/hd333.toml,$(wildcard signoff/*.toml))

# kit cells that the retargeter is tried on; never part of a knurlcell library
KIT_CELLS := inv_1 inv_4 nand2_1 nor2_1 nand3_1 or2_1 a21oi_1 o21ai_0 a22oi_1 mux2_1 xnor2_1 dfrtp_1
KIT_CHECKS := drc,abutment,lvs,lef

.PHONY: all install drp272 drp333 hd272 hd333 survey lef placement test unit hvtp signoff clean

all: drp272 drp333 hd333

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

# kit test library: GDS, LEF and SPICE of each kit cell, copied unchanged from PDK_ROOT
hd272: $(STAMP)
	$(PYTHON) scripts/kit_library.py --out build/hd272 $(KIT_CELLS)

# The kit test library in 3.33 um rows, with TAP. A cell that does not come out is left
# out and stands on signoff/pending; a run that ends without its summary fails.
hd333: hd272 drp272
	@mkdir -p build/hd333
	$(PYTHON) -m knurlcell.cli retarget --source build/hd272 --out build/hd333 | tee build/hd333/retarget.txt
	@grep -q '^retarget: [0-9]* of [0-9]* cells written' build/hd333/retarget.txt
	$(PYTHON) -m knurlcell.cli retarget --source build/drp272 --out build/hd333 TAP

# every kit hd cell through the retargeter, reported in reports/kit_survey.md
survey: $(STAMP)
	$(PYTHON) scripts/kit_survey.py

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

test: drp272 drp333 hd333
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory hvtp
	$(MAKE) --no-print-directory signoff
	@echo "== $(SIGNOFF) run signoff/hd333.toml --only $(KIT_CHECKS)"
	$(SIGNOFF) run signoff/hd333.toml --only $(KIT_CHECKS)
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
