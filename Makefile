XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists table slew test loop check plots noise clean

all: netlists table

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "no netlist for $*"; exit 1; }

# FILL TABLE
table: build/rtl/fill_table.csv

build/rtl/fill_table.csv: rtl/rawpi_fill.sv tools/fill_table.py rawpi/icarus.py
	$(PYTHON) tools/fill_table.py $@

# PHASE WRITE FROM 15 TO 79 FOR THE BUFFER BENCH
slew: build/rtl/slew_15_79.csv

build/rtl/slew_15_79.csv: $(wildcard rtl/*.sv) tools/slew_trace.py rawpi/icarus.py
	$(PYTHON) tools/slew_trace.py --start 15 --end 79 $@

# TESTS
test: all
	$(PYTHON) -m pytest -q tests

# TRANSISTOR LOOP AT THE TYPICAL CORNER
loop: all
	signoff sim signoff/rawpi.toml loop --corner typ --at fin=3e9

# WHAT CI RUNS
check:
	.ci/run

# PLOTS
plots: doc/tuning_curves.png doc/lock_transient.png

doc/tuning_curves.png: all tools/plot_tuning.py
	for corner in typ slow fast; do \
		signoff sim signoff/rawpi.toml line --corner $$corner --samples 0 --out build/plots/line_$$corner || exit 1; \
	done
	$(PYTHON) tools/plot_tuning.py build/plots/line_typ/spec/line/typ build/plots/line_slow/spec/line/slow \
		build/plots/line_fast/spec/line/fast $@

# signoff sim exits non-zero when a row is missed, so its status is ignored
# here and the plot checks that the loop run wrote its phase errors.
doc/lock_transient.png: all tools/plot_lock.py
	-signoff sim signoff/rawpi.toml loop --corner typ --at fin=3e9 --out build/plots/loop
	$(PYTHON) tools/plot_lock.py build/plots/loop/spec/loop/typ_fin_3000000000.0/phase_error.csv $@

# PHASE NOISE BY SOURCE
noise: doc/phase_noise.png

# signoff sim exits non-zero when a row is missed, so its status is ignored
# here and the plot checks that the bench itself finished.
doc/phase_noise.png: all tools/plot_noise.py
	-signoff sim signoff/rawpi.toml model --corner typ --at fin=3e9 --out build/plots/model
	$(PYTHON) tools/plot_noise.py build/plots/model/spec/model/typ* $@

clean:
	rm -rf build spec
