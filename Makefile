# VANTH track-and-hold build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
# signoff runs the post scripts as python3, so the venv comes first on PATH
export PATH := $(VENV)/bin:$(PATH)
CELLS := vanth_follower vanth_switch vanth_bootstrap vanth_wellbuf vanth_core vanth_clkgen vanth_bias
NETLISTS := $(CELLS:%=build/spice/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all netlist layout layout-png deps sim test pytest model-check followers switches blocks crossings overdrive tolerance tolerance-decks sweep amplitude settle-png run-times clean

# The configurations run side by side in CI, so list the longest first.
LONGEST := signoff/vanth.toml
CONFIGS := $(LONGEST) $(filter-out $(LONGEST) %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/vanth.sim.sfdr/spec/sfdr/tt

all: netlist layout

netlist: $(NETLISTS)

# Drawn core, written by Magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/vanth_core.gds

build/layout/vanth_core.gds: layout/vanth_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/vanth_core.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Picture of the drawn core for the documents
layout-png: build/layout/vanth_core.gds
	@test -n "$(PYTHON_EXE)" || { echo "layout-png needs PYTHON_EXE, a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py $< doc/vanth_core_layout.png

# Python packages in a venv of the project's own, because the system python3 refuses pip
deps: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
	@touch $@

# sfdr bench at tt, with its spectrum
sim: deps netlist layout
	signoff sim signoff/vanth.toml sfdr --corner tt --samples 0
	$(PYTHON) scripts/spectrum_png.py $(SIM_DIR)/wave.txt build/sfdr_tt.png

pytest: deps
	$(PYTHON) -m pytest -q tests

# Self-checking testbench of the real-number model
model-check:
	@mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/vanth_th_tb.vvp model/vanth_th.sv model/vanth_th_tb.sv
	vvp -n build/model/vanth_th_tb.vvp

# Python and model tests, then every configuration whole, then what is still open
test: pytest model-check netlist layout
	@mkdir -p build/ci
	@pids=""; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config started, log in build/ci/$$(basename $$config .toml).log"; \
	  ( start=$$(date +%s); signoff run $$config; status=$$?; \
	    echo "== signoff run $$config took $$(( $$(date +%s) - start )) s"; exit $$status ) \
	    > build/ci/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; set -- $(CONFIGS); \
	for pid in $$pids; do \
	  if wait $$pid; then result=ended; else result=failed; status=1; fi; \
	  echo "== signoff run $$1 $$result"; \
	  cat build/ci/$$(basename $$1 .toml).log; shift; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

CORNERS := tt ss_cold ss_hot ff_hot ff_cold

# DC sweep of both followers at every corner
followers: netlist
	@for corner in $(CORNERS); do \
	  signoff sim signoff/vanth.toml followers --corner $$corner || exit 1; \
	done

# On-resistance of every switch at both ends of the swing, every corner
switches: netlist layout
	@for corner in $(CORNERS); do \
	  signoff sim signoff/vanth.toml switches --corner $$corner || exit 1; \
	done

# Clock phases and bias currents at every corner
blocks: netlist
	@for bench in clkgen bias; do \
	  for corner in $(CORNERS); do \
	    signoff sim signoff/vanth.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# Each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ff_low_hot ss_high_hot sf fs ss_passives_low ff_passives_high
crossings: netlist layout deps
	@for corner in $(CROSSINGS); do \
	  for bench in followers switches clkgen bias stability settle stress; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# Stress with the pins driven to the rails, outside the input range
overdrive: netlist layout deps
	@for corner in $(CORNERS) ss_high_hot; do \
	  signoff sim benches/crossings.toml overdrive --corner $$corner || exit 1; \
	done

# Decks of the solver and step study
STUDY_DECKS := function sfdr thd settle stress mode_change mode_stress noise stability followers por core

# sfdr at tt against a copy with reltol and the maximum step halved, then every studied
# bench at its tightest corners (scripts/tolerance.py)
tolerance: netlist layout deps
	@mkdir -p build/tolerance
	sed -e 's/reltol=1e-4/reltol=5e-5/' -e 's/^tran 20p 3.41u 0 0.4n$$/tran 20p 3.41u 0 0.2n/' \
	  benches/sfdr.sp > build/tolerance/sfdr.sp
	@grep -q 'reltol=5e-5' build/tolerance/sfdr.sp && grep -q '^tran 20p 3.41u 0 0.2n$$' build/tolerance/sfdr.sp \
	  || { echo "benches/sfdr.sp no longer has the tolerances that make tolerance halves"; exit 1; }
	signoff sim signoff/vanth.toml sfdr --corner tt --samples 0
	signoff sim benches/crossings.toml sfdr_tight --corner tt --samples 0
	$(MAKE) --no-print-directory tolerance-decks
	$(PYTHON) scripts/tolerance.py

# Four copies of each studied deck: the reference (default solver and the step of each
# deck before the study), KLU, twice the reference step, and both. A committed deck whose
# tran line has neither step fails here rather than being studied unchanged.
tolerance-decks:
	@rm -rf build/tolerance/reference build/tolerance/klu build/tolerance/step build/tolerance/both
	@mkdir -p build/tolerance/reference build/tolerance/klu build/tolerance/step build/tolerance/both
	@for deck in $(STUDY_DECKS); do \
	  case $$deck in \
	    settle) tran='^(tran 20p 560n 0) (0\.1n|0\.2n)$$'; reference='\1 0.1n'; double='\1 0.2n';; \
	    followers) tran='^tran (0\.1n|0\.2n) 600n$$'; reference='tran 0.1n 600n'; double='tran 0.2n 600n';; \
	    por) tran='^tran (1n|2n) 17u$$'; reference='tran 1n 17u'; double='tran 2n 17u';; \
	    *) tran='^(tran 20p [0-9.]+[nu] 0) (0\.2n|0\.4n)$$'; reference='\1 0.2n'; double='\1 0.4n';; \
	  esac; \
	  grep -Eq "$$tran" benches/$$deck.sp \
	    || { echo "benches/$$deck.sp has no tran line matching $$tran"; exit 1; }; \
	  grep -q '^\.option num_threads=1' benches/$$deck.sp \
	    || { echo "benches/$$deck.sp has no .option num_threads=1 line"; exit 1; }; \
	  sed -E -e 's/^(\.option num_threads=1) klu/\1/' -e "s/$$tran/$$reference/" \
	    benches/$$deck.sp > build/tolerance/reference/$$deck.sp; \
	  sed -E "s/$$tran/$$double/" build/tolerance/reference/$$deck.sp > build/tolerance/step/$$deck.sp; \
	  cmp -s build/tolerance/reference/$$deck.sp build/tolerance/step/$$deck.sp \
	    && { echo "the step copy of benches/$$deck.sp is the reference"; exit 1; }; \
	  if test $$deck != noise; then \
	    sed 's/^\.option num_threads=1/& klu/' build/tolerance/reference/$$deck.sp > build/tolerance/klu/$$deck.sp; \
	    sed 's/^\.option num_threads=1/& klu/' build/tolerance/step/$$deck.sp > build/tolerance/both/$$deck.sp; \
	  fi; \
	  echo "wrote the study copies of benches/$$deck.sp"; \
	done

# Give xschem a private HOME, because it fails where HOME has no .xschem folder.
build/spice/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/spice $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# The core's netlist flattens its three leaf schematics
build/spice/vanth_core.spice: cells/vanth_switch.sch cells/vanth_bootstrap.sch cells/vanth_wellbuf.sch

# SFDR against input frequency at tt in both modes: the model's sweeps, the sfdr bench at
# three base-mode tones, and the sfdr deck with hf high at four tones
MODEL_DIR := build/signoff/vanth.sim.model/spec/model/tt
MODEL_HF_DIR := build/signoff/vanth.sim.model_hf/spec/model_hf/tt
HF_TONES := 9.6875e6,19.6875e6,29.6875e6,39.6875e6
sweep: netlist layout deps
	signoff sim signoff/vanth.toml model --corner tt --samples 0
	signoff sim signoff/vanth.toml model_hf --corner tt --samples 0
	@for csv in $(MODEL_DIR)/sweep.csv $(MODEL_HF_DIR)/sweep_hf.csv; do \
	  test -s $$csv || { echo "the model benches left no $$csv"; exit 1; }; \
	done
	signoff sim benches/sweep.toml sfdr --corner tt --samples 0
	signoff sim benches/sweep.toml sfdr_tone --corner tt --samples 0 --at tone=2.8125e6,6.5625e6
	signoff sim benches/sweep.toml sfdr_tone --corner tt --samples 0 --at hf=1 --at tone=$(HF_TONES) \
	  --out build/signoff/sweep.sim.sfdr_hf_tone
	@mkdir -p build/sweep
	@echo "freq_hz,sfdr_dbc,run" > build/sweep/transistor.csv
	@echo "freq_hz,sfdr_dbc,run" > build/sweep/transistor_hf.csv
	@for run in build/signoff/sweep.sim.sfdr/spec/sfdr/tt build/signoff/sweep.sim.sfdr_tone/spec/sfdr_tone/tt_tone_* \
	    build/signoff/sweep.sim.sfdr_hf_tone/spec/sfdr_tone/tt_hf_*; do \
	  tone=$$(sed -n 's/^\.param tone=//p' $$run/run.sp | tail -n 1); \
	  sfdr=$$(sed -n 's/^sfdr_dbc = //p' $$run/post.log); \
	  test -n "$$tone" && test -n "$$sfdr" || { echo "no tone in $$run/run.sp or no sfdr_dbc in $$run/post.log"; exit 1; }; \
	  case $$run in *sfdr_hf_tone*) csv=build/sweep/transistor_hf.csv;; *) csv=build/sweep/transistor.csv;; esac; \
	  echo "$$tone,$$sfdr,$$run" >> $$csv; \
	done
	@test $$(wc -l < build/sweep/transistor.csv) -eq 4 \
	  || { echo "build/sweep/transistor.csv does not hold the three base-mode tones"; exit 1; }
	@test $$(wc -l < build/sweep/transistor_hf.csv) -eq 5 \
	  || { echo "build/sweep/transistor_hf.csv does not hold the four high-frequency tones"; exit 1; }
	$(PYTHON) scripts/sweep_png.py doc/sfdr_sweep.png \
	  --model tt=$(MODEL_DIR)/sweep.csv --model-hf tt=$(MODEL_HF_DIR)/sweep_hf.csv \
	  --transistor build/sweep/transistor.csv --transistor-hf build/sweep/transistor_hf.csv

# SFDR against amplitude at tt in both modes at 9.6875 and 39.6875 MHz: the model benches'
# records and the sfdr deck at 0, -3, -6 and -12 dBFS (0.25 V per pin at full scale)
AMPLITUDES := 0.25,0.17698,0.1253,0.0628
AMPLITUDE_TONES := 9.6875e6,39.6875e6
AMPLITUDE_RUNS := build/signoff/amplitude.sim
amplitude: netlist layout deps
	signoff sim signoff/vanth.toml model --corner tt --samples 0
	signoff sim signoff/vanth.toml model_hf --corner tt --samples 0
	@for csv in $(MODEL_DIR)/amplitude.csv $(MODEL_HF_DIR)/amplitude_hf.csv; do \
	  test -s $$csv || { echo "the model benches left no $$csv"; exit 1; }; \
	done
	signoff sim benches/sweep.toml sfdr_amplitude --corner tt --samples 0 --at hf=0,1 \
	  --at tone=$(AMPLITUDE_TONES) --at amp=$(AMPLITUDES) --out $(AMPLITUDE_RUNS)
	@mkdir -p build/amplitude
	@echo "hf,amp_v,freq_hz,sfdr_dbc,run" > build/amplitude/transistor.csv
	@for run in $(AMPLITUDE_RUNS)/spec/sfdr_amplitude/tt_*; do \
	  hf=$$(sed -n 's/^\.param hf=//p' $$run/run.sp | tail -n 1); \
	  amp=$$(sed -n 's/^\.param amp=//p' $$run/run.sp | tail -n 1); \
	  tone=$$(sed -n 's/^\.param tone=//p' $$run/run.sp | tail -n 1); \
	  sfdr=$$(sed -n 's/^sfdr_dbc = //p' $$run/post.log); \
	  test -n "$$hf" && test -n "$$amp" && test -n "$$tone" && test -n "$$sfdr" \
	    || { echo "no hf, amp or tone in $$run/run.sp or no sfdr_dbc in $$run/post.log"; exit 1; }; \
	  echo "$$hf,$$amp,$$tone,$$sfdr,$$run" >> build/amplitude/transistor.csv; \
	done
	@test $$(wc -l < build/amplitude/transistor.csv) -eq 17 \
	  || { echo "build/amplitude/transistor.csv does not hold the sixteen points"; exit 1; }
	$(PYTHON) scripts/amplitude_png.py doc/sfdr_amplitude.png \
	  --model $(MODEL_DIR)/amplitude.csv --model-hf $(MODEL_HF_DIR)/amplitude_hf.csv \
	  --transistor build/amplitude/transistor.csv

# Runs, run-seconds and the longest run of each bench, from the run folders of the
# last signoff runs, for the README's cycle table
run-times:
	python3 scripts/run_times.py build/signoff

# Settling of the settle bench at tt, for the documents
settle-png: netlist layout deps
	signoff sim signoff/vanth.toml settle --corner tt --samples 0
	$(PYTHON) scripts/settle_png.py build/signoff/vanth.sim.settle/spec/settle/tt/wave.txt doc/settle_tt.png

clean:
	rm -rf build
