PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
OLAPRIM := $(BIN)/olaprim

# cells of the TIA, as the TIA uses them
TIA_CELLS := build/nbias.gds build/pcore.gds build/rbias.gds build/rfilt.gds build/cfilt.gds build/rref.gds \
	build/cref.gds build/pbias.gds build/inpair.gds build/nload.gds build/ccomp.gds build/cfb.gds build/fsink.gds \
	build/r2.gds build/nmult.gds build/supull.gds build/sukick.gds build/psource.gds build/nstage2.gds build/nfollow.gds
# further sizes of each generator, signed off with the TIA's cells
SIZE_CELLS := build/mirror_1x4.gds build/mirror_1x1.gds build/mirror_1x2x4.gds build/pair_interdig.gds build/pair_w50.gds \
	build/resarray_example.gds build/caparray_example.gds build/mos_nfet.gds build/mos_pfet_odd.gds

# cells without a MOS device, which the tap-ring check does not take
PASSIVE_CELLS := build/rbias.gds build/rfilt.gds build/cfilt.gds build/rref.gds build/cref.gds build/ccomp.gds \
	build/cfb.gds build/r2.gds build/resarray_example.gds build/caparray_example.gds

# cells of the CSA, the TIA's nmult, rbias, supull and sukick among them
CSA_CELLS := build/cncore.gds build/cpcore.gds build/cnu1.gds build/cnu3.gds build/cnu4.gds build/cnu5.gds \
	build/cnu6.gds build/cnleak.gds build/cpird.gds build/cm1.gds build/cmc.gds build/cmcb.gds build/cmnc.gds \
	build/cmsk.gds build/cmskr.gds build/cmncb.gds build/cmfo.gds build/cmpz.gds build/cmrd.gds build/cpair.gds \
	build/cload.gds build/cout.gds build/crdg.gds build/crdgr.gds build/crf18.gds build/crf9.gds build/crnc.gds \
	build/crz.gds build/crpre.gds build/crs.gds build/cra.gds build/cri.gds build/cro.gds build/cc30.gds \
	build/cc30x3.gds build/cc30x4.gds build/cc30x5.gds build/cc30x6.gds build/ccf.gds build/ccpz.gds build/ccs.gds \
	build/nmult.gds build/rbias.gds build/supull.gds build/sukick.gds
CSA_PASSIVE_CELLS := build/rbias.gds build/crdg.gds build/crdgr.gds build/crf18.gds build/crf9.gds build/crnc.gds \
	build/crz.gds build/crpre.gds build/crs.gds build/cra.gds build/cri.gds build/cro.gds build/cc30.gds \
	build/cc30x3.gds build/cc30x4.gds build/cc30x5.gds build/cc30x6.gds build/ccf.gds build/ccpz.gds build/ccs.gds

# a cell is rebuilt when the package or its command here changes
CELL_SOURCES := $(OLAPRIM) Makefile $(wildcard src/olaprimkit/*.py src/olaprimkit/*/*.py)

.PHONY: all tia csa install test pytest tapring signoff bench clean tia-schematic csa-schematic tia-tempco tia-pex \
	tia-views tia-lef datasheet datasheet-check csa-tempco

all: tia

$(OLAPRIM): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test,views]"
	touch $@

install: $(OLAPRIM)

tia: $(TIA_CELLS) $(SIZE_CELLS) build/tia.gds build/tia_xschem.spice

build/tia.gds: blocks/tia/layout.py $(TIA_CELLS)
	$(BIN)/python blocks/tia/layout.py build $@

# the schematic's netlist, exported by xschem; signoff holds the committed copy to it
build/tia_xschem.spice: blocks/tia/tia.sch blocks/tia/tia.sym blocks/tia/xschemrc blocks/export.sh
	mkdir -p $(HOME)/.xschem
	sh blocks/export.sh tia "VDD VSS IN OUT FB" $@

tia-schematic: build/tia_xschem.spice
	cp build/tia_xschem.spice blocks/tia/tia.spice

# views that signoff reads: the symbol's netlist, the LEF abstract and the compiled behavioural model
tia-views: build/tia_xschem.spice build/views/tia.lef build/views/tia.osdi

build/views/tia.lef: build/tia.gds src/olaprimkit/lef.py
	mkdir -p build/views
	$(BIN)/python -m olaprimkit.lef build/tia.gds -o $@ --power VDD --ground VSS --input IN,FB --output OUT

build/views/tia.osdi: views/tia.va
	mkdir -p build/views
	openvaf views/tia.va -o $@

# the committed abstract, which signoff holds to the fresh one
tia-lef: build/views/tia.lef
	cp build/views/tia.lef views/tia.lef

# after a whole signoff run: the datasheet from its tables, and the committed one against them
datasheet:
	$(BIN)/python -m olaprimkit.datasheet write --run build/signoff/tia --config signoff/tia.toml \
		--template blocks/tia/datasheet.md --gds build/tia.gds --out views/tia-datasheet.md

datasheet-check:
	$(BIN)/python -m olaprimkit.datasheet compare --run build/signoff/tia --config signoff/tia.toml \
		--datasheet views/tia-datasheet.md

# every bench at tt_27 on the extracted netlist beside the schematic; it judges nothing
tia-pex: tia
	signoff extract signoff/tia.toml tia
	$(BIN)/python -m olaprimkit.pex --config signoff/tia.toml --corner tt_27 \
		--benches ac,tran,noise,loop,dc,psrr,startup > build/tia_pex.md || { cat build/tia_pex.md; exit 1; }
	cat build/tia_pex.md
	$(BIN)/python blocks/tia/study/parasitics.py build/tia.gds build/tia.trunks build/extracted/tia.spice

# own runs on the extracted netlist with the libs.tech/ngspice models, where res_xhigh_po keeps its temperature
# coefficient, and with every res_xhigh_po replaced by a plain resistor, whose thermal noise ngspice keeps
tia-tempco: tia
	signoff extract signoff/tia.toml tia
	$(BIN)/python -m olaprimkit.tempco --netlist build/extracted/tia.spice --decks ac,loop,tran,dc,noise --table dc \
		--out build/tempco
	$(BIN)/python -m olaprimkit.tempco --netlist build/extracted/tia.spice --decks noise_plain:noise --plain \
		--out build/tempco_plain

build/nbias.gds: $(CELL_SOURCES)
	$(OLAPRIM) mirror --dev nfet_01v8 --w 5 --l 0.5 --ratio 1:1:2 --fingers 4 --dummies 1 -o $@

build/pcore.gds: $(CELL_SOURCES)
	$(OLAPRIM) mirror --dev pfet_01v8 --w 2 --l 2 --ratio 1:1 --dummies 1 -o $@

build/rbias.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 1 --dummies 1 --l 4 -o $@

build/rfilt.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 4 --dummies 1 --w 0.35 --l 13 -o $@

build/cfilt.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 4 --w 25 --l 25 -o $@

build/rref.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 1 --dummies 1 --w 2.85 --l 3 -o $@

build/cref.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 2 --w 15 --l 15 -o $@

build/pbias.gds: $(CELL_SOURCES)
	$(OLAPRIM) mirror --dev pfet_01v8 --w 10 --l 0.5 --ratio 1:6:18:1 --dummies 1 -o $@

build/inpair.gds: $(CELL_SOURCES)
	$(OLAPRIM) pair --dev pfet_01v8 --style common-centroid --w 50 --l 0.5 --fingers 8 --guard ntap -o $@

build/nload.gds: $(CELL_SOURCES)
	$(OLAPRIM) mirror --dev nfet_01v8 --w 3 --l 1.5 --ratio 1:1 --fingers 4 --dummies 1 -o $@

build/ccomp.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 1 --w 17 --l 17 -o $@

build/fsink.gds: $(CELL_SOURCES)
	$(OLAPRIM) mirror --dev nfet_01v8 --w 8 --l 1 --ratio 1:3 --dummies 1 -o $@

build/nmult.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 5 --l 0.5 --fingers 32 --dummies 1 -o $@

# the start-up devices are not matched to anything, so they carry no dummies
build/supull.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev pfet_01v8 --w 0.42 --l 20 --fingers 1 --dummies 0 -o $@

build/sukick.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 1 --l 0.5 --fingers 1 --dummies 0 -o $@

build/psource.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev pfet_01v8 --w 2 --l 2 --fingers 16 --dummies 1 -o $@

build/nstage2.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 4 --l 0.5 --fingers 24 --dummies 1 -o $@

build/nfollow.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 12.5 --l 0.5 --fingers 16 --dummies 1 -o $@

build/mos_nfet.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 -o $@

build/mos_pfet_odd.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev pfet_01v8 --w 1 --l 1 --fingers 3 --dummies 2 -o $@

build/mirror_1x4.gds: $(CELL_SOURCES)
	$(OLAPRIM) mirror --dev nfet_01v8 --w 2 --l 1 --ratio 1:4 --dummies 1 -o $@

build/mirror_1x1.gds: $(CELL_SOURCES)
	$(OLAPRIM) mirror --dev nfet_01v8 --w 2 --l 1 --ratio 1:1 --dummies 1 -o $@

build/mirror_1x2x4.gds: $(CELL_SOURCES)
	$(OLAPRIM) mirror --dev nfet_01v8 --w 2 --l 1 --ratio 1:2:4 --dummies 1 -o $@

build/pair_interdig.gds: $(CELL_SOURCES)
	$(OLAPRIM) pair --dev pfet_01v8 --style interdigitated --fingers 8 --guard ntap -o $@

build/pair_w50.gds: $(CELL_SOURCES)
	$(OLAPRIM) pair --dev pfet_01v8 --style common-centroid --w 50 --l 0.5 --fingers 8 --guard ntap -o $@

build/r2.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 8 --dummies 2 --strings 2 -o $@

build/resarray_example.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 8 --dummies 2 -o $@

build/cfb.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 6 -o $@

build/caparray_example.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 6 -o $@

csa: $(CSA_CELLS) build/csa_xschem.spice

build/csa_xschem.spice: blocks/csa/csa.sch blocks/csa/csa.sym blocks/csa/xschemrc blocks/export.sh
	mkdir -p $(HOME)/.xschem
	sh blocks/export.sh csa "VDD VSS IN PRE OUT" $@

csa-schematic: build/csa_xschem.spice
	cp build/csa_xschem.spice blocks/csa/csa.spice

# csa mirrors
build/cncore.gds: $(CELL_SOURCES)
	$(OLAPRIM) mirror --dev nfet_01v8 --w 5 --l 0.5 --ratio 1:1 --fingers 4 --dummies 1 -o $@

build/cpcore.gds: $(CELL_SOURCES)
	$(OLAPRIM) mirror --dev pfet_01v8 --w 2 --l 2 --ratio 1:1:1:1 --fingers 2 --dummies 1 -o $@

build/cload.gds: $(CELL_SOURCES)
	$(OLAPRIM) mirror --dev pfet_01v8 --w 10 --l 1 --ratio 1:1 --fingers 4 --dummies 1 -o $@

# the input pair is drawn as 16 fingers of 12.5 um a side, because 25 um fingers put the row's middle beyond the
# ring's tap reach; a count that is no multiple of 4 would tie both dummies to DA
build/cpair.gds: $(CELL_SOURCES)
	$(OLAPRIM) pair --dev nfet_01v8 --style common-centroid --w 12.5 --l 2 --fingers 16 --guard ptap -o $@

# csa unit devices
build/cnu1.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 5 --l 0.5 --fingers 4 --dummies 1 -o $@

build/cnu3.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 5 --l 0.5 --fingers 12 --dummies 1 -o $@

build/cnu4.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 5 --l 0.5 --fingers 16 --dummies 1 -o $@

build/cnu5.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 5 --l 0.5 --fingers 20 --dummies 1 -o $@

build/cnu6.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 5 --l 0.5 --fingers 24 --dummies 1 -o $@

# csa single devices
build/cnleak.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 0.5 --l 20 --fingers 1 --dummies 0 -o $@

build/cpird.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev pfet_01v8 --w 0.42 --l 20 --fingers 100 --dummies 1 -o $@

# cm1 and cmc are drawn with 20 um fingers, because 25 um ones put the row's middle beyond the ring's tap reach;
# total W and L are as sized
build/cm1.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev pfet_01v8 --w 20 --l 0.55 --fingers 50 --dummies 1 -o $@

build/cmc.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev pfet_01v8 --w 20 --l 1 --fingers 50 --dummies 1 -o $@

build/cmcb.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev pfet_01v8 --w 6 --l 1 --fingers 1 --dummies 0 -o $@

build/cmnc.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 10 --l 1 --fingers 24 --dummies 1 -o $@

build/cmsk.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 5 --l 4 --fingers 40 --dummies 1 -o $@

build/cmskr.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 5 --l 4 --fingers 2 --dummies 1 -o $@

build/cmncb.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 10 --l 1 --fingers 1 --dummies 0 -o $@

build/cmfo.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 20 --l 0.15 --fingers 160 --dummies 1 -o $@

build/cmpz.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev nfet_01v8 --w 0.5 --l 20 --fingers 20 --dummies 1 -o $@

build/cmrd.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev pfet_01v8 --w 25 --l 0.5 --fingers 4 --dummies 1 -o $@

build/cout.gds: $(CELL_SOURCES)
	$(OLAPRIM) mos --dev pfet_01v8 --w 15 --l 1 --fingers 8 --dummies 1 -o $@

# csa resistors
build/crdg.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 4 --strings 4 --dummies 1 --w 1.41 --l 3.02 -o $@

build/crdgr.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 5 --dummies 1 --w 1.41 --l 3.02 -o $@

build/crf18.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 18 --dummies 1 --w 0.35 --l 97.2 -o $@

build/crf9.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 9 --dummies 1 --w 0.35 --l 97.2 -o $@

build/crnc.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 1 --dummies 1 --w 0.35 --l 10.5 -o $@

build/crpre.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 1 --dummies 1 --w 5.73 --l 8.5 -o $@

build/crz.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 1 --dummies 1 --w 2.85 --l 1.43 -o $@

build/crs.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 7 --dummies 1 --w 5.73 --l 31.2 -o $@

build/cra.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 1 --dummies 1 --w 5.73 --l 31.2 -o $@

build/cri.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 4 --dummies 1 --w 5.73 --l 31.2 -o $@

build/cro.gds: $(CELL_SOURCES)
	$(OLAPRIM) resarray --dev res_xhigh_po --segments 8 --dummies 1 --w 5.73 --l 31.2 -o $@

# csa capacitors
build/cc30.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 1 --w 30 --l 30 -o $@

build/cc30x3.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 3 --w 30 --l 30 -o $@

build/cc30x4.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 4 --w 30 --l 30 -o $@

build/cc30x5.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 5 --w 30 --l 30 -o $@

build/cc30x6.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 6 --w 30 --l 30 -o $@

build/ccf.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 1 --w 17 --l 17 -o $@

build/ccpz.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 20 --w 17 --l 17 -o $@

build/ccs.gds: $(CELL_SOURCES)
	$(OLAPRIM) caparray --dev cap_mim_m3_1 --units 4 --w 27 --l 27 -o $@

pytest: $(OLAPRIM) tia tia-views
	$(BIN)/python -m pytest -q --durations=15

# every MOS device of every cell and of the TIA in a closed guard ring of its own
tapring: tia $(CSA_CELLS)
	@for gds in $(filter-out $(PASSIVE_CELLS),$(TIA_CELLS) $(SIZE_CELLS)) build/tia.gds \
		$(filter-out $(TIA_CELLS) $(CSA_PASSIVE_CELLS),$(CSA_CELLS)); do \
		$(OLAPRIM) tapring $$gds || exit 1; \
	done

signoff: tia tia-views csa
	signoff run signoff/tia.toml
	$(BIN)/python -m olaprimkit.benchtime build/signoff/tia
	signoff run signoff/csa.toml
	$(BIN)/python -m olaprimkit.benchtime build/signoff/csa

# own runs of the CSA's schematic with the libs.tech/ngspice models, where res_xhigh_po keeps its temperature
# coefficient, and with every res_xhigh_po a plain resistor, whose noise ngspice keeps; a run that misses passes
# here only while its open:miss row stands in signoff/pending
csa-tempco: csa
	$(BIN)/python -m olaprimkit.tempco --netlist blocks/csa/csa.spice --limits signoff/csa.limits.toml \
		--benches blocks/csa/benches --decks pulse,dc --table pulse --table dc --out build/csa_tempco || \
		grep -q '^open:miss:csa_tempco ' signoff/pending
	$(BIN)/python -m olaprimkit.tempco --netlist blocks/csa/csa.spice --limits signoff/csa.limits.toml \
		--benches blocks/csa/benches --decks enc --plain --table enc --out build/csa_tempco_plain || \
		grep -q '^open:miss:csa_enc_plain ' signoff/pending

# the steps one after another, each with its time
TEST_STEPS := tia tia-views csa pytest tapring tia-tempco csa-tempco signoff datasheet-check

test:
	@for step in $(TEST_STEPS); do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "make test: $$step took $$(( $$(date +%s) - start )) s"; \
	done
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

bench: $(OLAPRIM)
	$(BIN)/python tests/bench_generate.py

clean:
	rm -rf build
