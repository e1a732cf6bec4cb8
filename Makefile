XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all cells layout layout-png test pytest signoff transfer crossed dwa-short-delay sndr-spread tone tone-settings core-bias clock clean

all: cells dwa layout

cells: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.spice $<
	@test -s $@

# DRAWN CORE
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/integrator1_dac.gds

build/layout/integrator1_dac.gds: layout/integrator1_dac.tcl layout/dac_array.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/integrator1_dac.tcl > magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 30 build/layout/magic.log; exit 1; }

# MAIN JOB: DC transfer of the whole modulator at tt
transfer: all
	signoff sim signoff/ctdsm.toml dc_code --corner tt --at vin_dc=-0.6,0,0.4,0.6

layout-png: build/layout/integrator1_dac.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/integrator1_dac.png

# RECORDED RUNS
# Too long for CI. Each leaves its log in doc/runs/, committed with the run that made it, failures too.
CROSSED := ss_cold_hv,ff_hot_lv,ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh,ff_hot_rchigh,sf_tt,fs_tt
CROSSED_BENCHES := opamp1_loop opamp2_loop vtoi_loop startup dac_compliance clkbuf_duty dwa_cosim_check \
	summer_check headroom loop_delay thresholds
JOBS ?= 4
SPREAD_JOBS ?= 8
comma := ,

# dc_code adds the trim residue at each crossed corner; its loop transients take another 70 CPU-min.
crossed: all
	@mkdir -p doc/runs
	{ echo "# Written by make crossed on $$(date -u +%F)"; \
	  signoff sim signoff/crossed/corners.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 \
		-j $(JOBS) --out build/crossed 2>&1; } | tee doc/runs/crossed.log
	{ echo "# Written by make crossed on $$(date -u +%F)"; \
	  signoff sim signoff/crossed/corners.toml dc_code --corner $(CROSSED) --at vin_dc=0.4 \
		-j $(JOBS) --out build/crossed_trim 2>&1; } | tee doc/runs/crossed_trim.log

# The whole loop on transistors with a -6 dBFS tone at 46.875 kHz at every locked corner, two records of
# 2048 periods each (so 4096 in all) at the same time, and the model beside it (benches/tone.py). About
# 30 to 40 minutes on 8 cores of the faster machine; each corner runs two ngspice processes.
TONE_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
TONE_JOBS ?= 5
tone: all
	@mkdir -p doc/runs
	{ echo "# Written by make tone on $$(date -u +%F)"; \
	  signoff sim signoff/tone/tone.toml tone --corner $(TONE_CORNERS) --samples 0 -j $(TONE_JOBS) \
		--out build/tone 2>&1; \
	  $(PYTHON) benches/tone_table.py build/tone/spec/tone $(subst $(comma), ,$(TONE_CORNERS)) 2>&1; } \
	  | tee doc/runs/tone.log

# The tone run's settings against dc_code's loop transient settings (settings=1: reltol 1e-3 with device
# bypass) and a tighter tolerance (settings=2: reltol 1e-5), at ff_hot, where they differed most, one
# record each; make tone's two records at ff_hot have the tone run's own settings (settings=0).
tone-settings: all
	@mkdir -p doc/runs
	{ echo "# Written by make tone-settings on $$(date -u +%F)"; \
	  signoff sim signoff/tone/tone.toml tone --corner ff_hot --samples 0 --at settings=1,2 --at records=1 \
		-j 2 --out build/tone_settings 2>&1; } | tee doc/runs/tone_settings.log

# The drawn core's bench sources, from the bias cell at each locked corner (benches/core_bias.inc).
core-bias: all
	$(PYTHON) benches/core_bias.py --out build/core_bias

dwa-short-delay: all
	@mkdir -p doc/runs
	{ echo "# Written by make dwa-short-delay on $$(date -u +%F)"; \
	  signoff sim signoff/ctdsm.toml dc_code --corner ff_cold --at vin_dc=0.4 --at dwa_delay=0.689e-9 \
		--out build/dwa_short_delay 2>&1; } | tee doc/runs/dwa_short_delay.log

# The sndr_mismatch row over 30 fixed-seed mismatch samples at every corner, where CI holds 20, with
# each comparator's offset in every sample. About 40 minutes on 8 cores.
sndr-spread: all
	@mkdir -p doc/runs
	{ echo "# Written by make sndr-spread on $$(date -u +%F)"; \
	  signoff sim signoff/ctdsm.toml model --samples 30 -j $(SPREAD_JOBS) --out build/sndr_spread 2>&1; } \
	  | tee doc/runs/sndr_spread.log

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done

clock:
	$(PYTHON) benches/make_clock.py benches/clock_32mhz.inc

clean:
	rm -rf build spec
include mk/dwa.mk
include mk/dwa_logic.mk
