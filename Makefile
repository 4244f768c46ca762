CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= regulate
C ?= tt

.PHONY: all demo check model speed layout picture test sim worst crossings datasheet mismatch clean

all: check

demo:
	@for bench in startup loadstep; do \
	  signoff sim signoff/wacrail.toml $$bench --corner tt || exit 1; \
	done

check: model
	tclsh tests/all.tcl

# the real-number model's own testbench in Icarus
model:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/wacrail_tb.vvp model/wacrail.sv model/wacrail_tb.sv
	vvp -n build/model/wacrail_tb.vvp

# the model beside ngspice on the same 1 ms stimulus at tt, outside CI; it prints both
# times and their ratio, and needs the drawn leaves in build/gds
speed:
	tclsh speed/speed.tcl

# the drawn leaves and the macro with its abstract, from a clean folder so that no stale
# cell is read back
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := core:wacrail_core pass:wacrail_pass divider:wacrail_div wacrail:wacrail

layout:
	@rm -rf build/gds build/lef; mkdir -p build/gds build/lef
	@for pair in $(LAYOUTS); do \
	  script=$${pair%%:*}; cell=$${pair##*:}; \
	  ( cd build/gds && $(MAGIC) ../../layout/$$script.tcl > $$script.log 2>&1 ); \
	  test -s build/gds/$$cell.gds || \
	    { tail -n 20 build/gds/$$script.log; echo "layout: no GDS written for $$cell"; exit 1; }; \
	done
	@test -s build/lef/wacrail.lef || { tail -n 20 build/gds/wacrail.log; echo "layout: no LEF written"; exit 1; }

# doc/core.png and doc/wacrail.png from the drawn core and macro; needs the kit's Python
# with the klayout module
PYTHON_EXE ?= python3
COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- layout ip || echo ", with changes")
picture: layout
	$(PYTHON_EXE) scripts/layout_picture.py build/gds/wacrail_core.gds doc/core.png \
	  "wacrail_core, make picture on commit $(COMMIT)"
	$(PYTHON_EXE) scripts/layout_picture.py build/gds/wacrail.gds doc/wacrail.png \
	  "wacrail, make picture on commit $(COMMIT)"

test: check layout
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

sim:
	signoff sim signoff/wacrail.toml $(B) --corner $(C)

# the conditions where each loop row is tightest, one run folder each, in parallel
worst:
	@rm -rf build/worst; mkdir -p build/worst; \
	sim="signoff sim signoff/wacrail.toml"; \
	$$sim loop --corner ff_hot --at iload=1e-4 --at cload=1e-10 --out build/worst/outer -j 1 \
	  > build/worst/outer.log 2>&1 & \
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  $$sim loop --corner $$corner --at iload=1e-4,3e-4,1e-3,3e-3,1e-2 --at cload=1e-11,3e-11 \
	    --out build/worst/inner_$$corner -j 2 > build/worst/inner_$$corner.log 2>&1 & \
	done; \
	$$sim psr --corner ss_cold --at iload=5e-3 --at cload=1e-10 --out build/worst/psr -j 1 \
	  > build/worst/psr.log 2>&1 & \
	wait; status=0; \
	for log in build/worst/*.log; do \
	  grep -q '^Not a sign-off' $$log || { echo "$$log: the run did not finish"; status=1; }; \
	done; \
	grep -h '^row \(phase_margin\|phase_margin_inner\|psr\),' build/worst/*.log; \
	exit $$status

# each crossing corner once, one run folder each, outside CI
CROSSINGS := sf_cold sf_hot fs_cold fs_hot ss_cold_low_rc ss_hot_low_rc \
  ff_cold_high_rc ff_hot_high_rc ff_cold_low_vin ff_hot_low_vin

crossings:
	@rm -rf build/crossings; mkdir -p build/crossings; \
	sim="signoff sim crossings/wacrail.toml"; \
	for corner in $(CROSSINGS); do \
	  ( $$sim bias regulate startup --corner $$corner --out build/crossings/$$corner -j 1 \
	      > build/crossings/$$corner.log 2>&1; \
	    $$sim loop --corner $$corner --at iload=1e-4,3e-4,1e-3 --at cload=1e-11,3e-11,1e-10 \
	      --out build/crossings/$$corner.loop -j 1 >> build/crossings/$$corner.log 2>&1; \
	    $$sim brownout dropexit --corner $$corner --at vdd=1.8 --at iload=1e-4 --at cload=1e-11 \
	      --out build/crossings/$$corner.dips -j 1 >> build/crossings/$$corner.log 2>&1; \
	    $$sim linestep enable --corner $$corner --at iload=1e-4 --at cload=1e-11 \
	      --out build/crossings/$$corner.steps -j 1 >> build/crossings/$$corner.log 2>&1; \
	    $$sim fullstep --corner $$corner --at cload=1e-11 \
	      --out build/crossings/$$corner.load -j 1 >> build/crossings/$$corner.log 2>&1 ) & \
	done; \
	wait; status=0; \
	for corner in $(CROSSINGS); do \
	  test "$$(grep -c '^Not a sign-off' build/crossings/$$corner.log)" = 5 || \
	    { echo "$$corner: a run did not finish"; status=1; }; \
	done; \
	grep -h '^row' build/crossings/*.log | grep -v '^row function_tt' | sort; \
	test $$status = 0 || exit 1; \
	tclsh scripts/crossings.tcl doc/crossings.rst build/crossings $(CROSSINGS)

# The datasheet's plots and tables come from the whole sign-off run of the
# checked-out commit, and the load line from its own runs of the regulate bench.
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
DATASHEET_PLOTS := loop loadstep startup psr loadreg model transient

datasheet: layout
	@rm -rf build/datasheet; mkdir -p build/datasheet; \
	for config in wacrail wacrail_core wacrail_pass wacrail_div wacrail_macro; do \
	  echo "signoff run signoff/$$config.toml"; \
	  signoff run signoff/$$config.toml > build/datasheet/signoff-$$config.log 2>&1; \
	  tail -n 1 build/datasheet/signoff-$$config.log | grep -Eq 'SIGNOFF (PASS|OPEN)' || \
	    { tail -n 20 build/datasheet/signoff-$$config.log; echo "datasheet: signoff run of $$config failed"; exit 1; }; \
	done; \
	sim="signoff sim signoff/wacrail.toml regulate --corner $(DATASHEET_CORNERS) \
	  --at iload=1e-4,2e-4,5e-4,1e-3,2e-3,5e-3,1e-2 --at cload=1e-10 --out build/datasheet/loadreg -j 3"; \
	echo "$$sim"; \
	$$sim > build/datasheet/loadreg.log 2>&1 || \
	  { tail -n 20 build/datasheet/loadreg.log; echo "datasheet: the regulate runs failed"; exit 1; }
	tclsh scripts/datasheet.tcl plots build/signoff build/datasheet/loadreg build/datasheet/plot
	tclsh scripts/datasheet.tcl tables doc/datasheet.rst build/signoff build/lef/wacrail.lef
	tclsh scripts/datasheet.tcl readme README.md build/signoff
	@for plot in $(DATASHEET_PLOTS); do \
	  rm -f build/datasheet/plot/$$plot.png; \
	  gnuplot -e "dir = 'build/datasheet/plot'" doc/plots/$$plot.gp 2> build/datasheet/plot/$$plot.err; \
	  status=$$?; cat build/datasheet/plot/$$plot.err; \
	  test $$status = 0 -a ! -s build/datasheet/plot/$$plot.err -a -s build/datasheet/plot/$$plot.png || \
	    { echo "datasheet: gnuplot failed or warned on $$plot"; exit 1; }; \
	done; \
	for plot in $(DATASHEET_PLOTS); do cp build/datasheet/plot/$$plot.png doc/$$plot.png; done

# output spread over mismatch samples, outside CI
# A failed sample is counted in the summary, and the target then fails.
MISMATCH_SAMPLES := 300

mismatch: layout
	@rm -rf build/mismatch; mkdir -p build/mismatch; status=0; \
	sim="signoff sim signoff/wacrail.toml accuracy --samples $(MISMATCH_SAMPLES) -j 3"; \
	echo "$$sim --corner tt --at vdd=1.5,1.95 --out build/mismatch/tt"; \
	$$sim --corner tt --at vdd=1.5,1.95 --out build/mismatch/tt > build/mismatch/tt.log 2>&1 || status=1; \
	echo "$$sim --corner ss_cold --at vdd=1.5 --out build/mismatch/ss_cold"; \
	$$sim --corner ss_cold --at vdd=1.5 --out build/mismatch/ss_cold > build/mismatch/ss_cold.log 2>&1 || status=1; \
	tclsh scripts/datasheet.tcl mismatch build/mismatch $(MISMATCH_SAMPLES) build/mismatch/plot tt:1.5 tt:1.95 ss_cold:1.5 || status=1; \
	test -s build/mismatch/summary.txt || exit 1; \
	cat build/mismatch/summary.txt; \
	gnuplot -e "dir = 'build/mismatch/plot'" doc/plots/mismatch.gp 2> build/mismatch/plot/mismatch.err; \
	plotted=$$?; cat build/mismatch/plot/mismatch.err; \
	test $$plotted = 0 -a ! -s build/mismatch/plot/mismatch.err -a -s build/mismatch/plot/mismatch.png || \
	  { echo "mismatch: gnuplot failed or warned"; exit 1; }; \
	cp build/mismatch/plot/mismatch.png doc/mismatch.png; \
	tclsh scripts/datasheet.tcl summary doc/datasheet.rst build/mismatch/summary.txt || exit 1; \
	exit $$status

clean:
	rm -rf build
