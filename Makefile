# skelvo build

PDK_ROOT ?= /opt/pdk
KIT ?= ihp-sg13g2
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
PDK := $(KIT)

# Magic 8.3 crashes at start-up when HOME is unset
HOME ?= /tmp
export PDK_ROOT PDK HOME

# Cells the synthesiser draws today; the rest of the library is in signoff/pending
CELLS := csl_inv_1 csl_nand2_1 csl_dffr_1 csl_bias csl_tap csl_fill csl_inv_2 csl_buf_1 csl_tie csl_dffs_1 csl_edff_1

# Cells of the raised-spacing run. A listed cell without its CDL fails the
# run, so the list is never cut down to the drawn cells.
CENTRAL := csl_inv_1 csl_nand2_1 csl_dffr_1 csl_bias csl_tap csl_fill csl_inv_2 csl_buf_1 csl_tie csl_dffs_1 csl_edff_1

RULES := build/rules/sg13g2.tcl
SYNTH := $(wildcard synth/*.tcl) tech/template.tcl
MAGS := $(CELLS:%=build/mag/%.mag)
LEFS := $(CELLS:%=build/lef/%.lef)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all rules cells views test unit model study repeat review mirror block signoff levels corners raised period lib libtt holdtime sta clean

all: rules cells

rules: $(RULES)

$(RULES): tech/rules.tcl
	@echo "== rule table for $(KIT)"
	tclsh tech/rules.tcl -kit $(KIT) -pdk_root $(PDK_ROOT) -out $@ -doc doc/rules.md

cells: $(MAGS) $(LEFS) build/lef/csl_site.lef

build/lef/csl_site.lef: tech/site_lef.tcl tech/template.tcl
	tclsh tech/site_lef.tcl $@

# One Magic process per cell, so make -j builds cells in parallel
build/mag/%.mag build/lef/%.lef: cells/%.cdl cells/csl_inv_1.cdl $(RULES) $(SYNTH)
	@echo "== synthesise $*"
	SKELVO_CELL='$*' magic -dnull -noconsole -rcfile $(MAGICRC) synth/skelvo.tcl </dev/null

# Cell GDS, written by Magic from the built layout
build/gds/%.gds: build/mag/%.mag tech/write_gds.tcl
	GDS_CELL='$*' GDS_MAG=build/mag GDS_OUT='$@' magic -dnull -noconsole -rcfile $(MAGICRC) tech/write_gds.tcl </dev/null

# Copy the built views over the committed ones
views: cells
	cp $(MAGS) mag/
	cp $(LEFS) build/lef/csl_site.lef lef/

unit:
	tclsh tests/run_unit.tcl

# Stage model and sizing study tests, each with a short ngspice run at tt
model:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Sizing study over the named points, written to doc/sizing.csv
study: rules
	python3 -m model.study --workers 6

# Build every cell a second time and compare the bytes
repeat: cells
	@echo "== repeat build"
	rm -rf build/repeat
	for cell in $(CELLS); do \
	  SKELVO_CELL="$$cell" SKELVO_OUT=build/repeat/mag SKELVO_LEF=build/repeat/lef \
	    magic -dnull -noconsole -rcfile $(MAGICRC) synth/skelvo.tcl </dev/null >/dev/null || exit 1; \
	  cmp build/mag/$$cell.mag build/repeat/mag/$$cell.mag || exit 1; \
	  cmp build/lef/$$cell.lef build/repeat/lef/$$cell.lef || exit 1; \
	done
	@echo "== repeat build: identical"

# Inverter chain of the design review, with its own checks
review:
	benches/review/run_chain.sh build/review

# Mirror of csl_bias on its hand CDL, with its own check
mirror:
	benches/bias/run_mirror.sh build/bias

# Counter placed and routed on the built cells, with its own gate, and the
# block ripple deck netlisted from it, which the sign-off compares with
# benches/block_ripple.sp
block: cells $(GDS)
	block/run.sh
	python3 block/block_spice.py --def build/block/csl_counter.def --out build/benches/block_ripple.sp \
	  --ripple benches/ripple.sp

signoff: all
	signoff run signoff/csl.toml

# CSL levels of every corner against the levels bench of the last sign-off
levels:
	python3 benches/levels_params.py check

# Logic and spec rows alone, at every corner of the limits, with every item
# printed. The sign-off of make test runs them at the same five corners.
corners: all
	signoff run signoff/csl.toml --only logic,spec -v
	signoff sim signoff/csl.toml block_ripple

# Liberty of every corner from ngspice runs on the extracted cells, then the
# Verilog models' specify delays from the typical one. It prints its
# core-minutes, and the files are committed.
lib: all
	python3 -m char --corners all --out lib
	python3 -m char.verilog lib/skelvo_csl_tt.lib

# The typical corner into build/lib, which the sign-off compares with lib/
libtt: all
	python3 -m char --corners tt --out build/lib

# Hold of csl_dffr_1's D in a bench of csl_inv_1 drivers against the
# typical Liberty, on netlists of its own so that it runs beside make libtt
holdtime:
	signoff extract signoff/csl.toml csl_dffr_1 csl_inv_1 csl_bias --to build/holdtime/extracted \
	  --out build/holdtime/extract
	python3 benches/hold_time.py --lib lib/skelvo_csl_tt.lib --netlists build/holdtime/extracted \
	  --out build/holdtime/runs

# Routed counter in OpenSTA with its parasitics at every corner, and the
# register bench's csl_buf_1 branch at ss_cold, logs and table in build/sta.
# It reads the views of make block.
STA_CORNERS := tt ss ss_cold ff_hot ff_cold
sta:
	@rm -rf build/sta && mkdir -p build/sta
	@for corner in $(STA_CORNERS); do \
	  echo "== sta: counter at $$corner"; \
	  STA_CORNER=$$corner sta -no_init -no_splash -exit block/sta_counter.tcl > build/sta/counter_$$corner.log 2>&1 \
	    || { tail -n 20 build/sta/counter_$$corner.log; echo "== sta: STA FAIL at $$corner"; exit 1; }; \
	done
	@echo "== sta: register_buf at ss_cold"
	@STA_CORNER=ss_cold sta -no_init -no_splash -exit block/sta_register.tcl > build/sta/register_ss_cold.log 2>&1 \
	  || { tail -n 20 build/sta/register_ss_cold.log; echo "== sta: STA FAIL for register_buf"; exit 1; }
	python3 block/sta_report.py --logs build/sta --out build/sta/sta_counter.md

# Least period of the two-flop register at tt and ss, -40 C for each clock
# driver, by bisection on the committed views
period:
	python3 benches/period.py --workers 4

# Every drawn cell on a rule table with M1.b raised by 0.05 um
raised: rules
	tclsh tests/raised_spacing.tcl $(CENTRAL)

# Run each part of the test and print its wall time
test:
	@for target in unit model all repeat review mirror block sta libtt holdtime signoff levels raised; do \
	  begin=$$(date +%s); \
	  $(MAKE) --no-print-directory $$target || exit 1; \
	  echo "== make $$target took $$(( $$(date +%s) - begin )) s"; \
	done

clean:
	rm -rf build
