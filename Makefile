SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
KIT     := $(PDK_ROOT)/ihp-sg13g2
PYTHON  ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT
BLOCKS  := gain_decoder bias_core bias_leg ota1 dcfb1 stage1 ota2 capbank dcfb2 stage2 pilnoa pilnoa4
NETLIST := build/netlists
BENCHES := ac tune noise thd reject loop startup power leak settle
# settle.toml first: its settle runs are the longest (R37)
CONFIGS := signoff/settle.toml $(filter-out %.limits.toml signoff/settle.toml,$(wildcard signoff/*.toml))
# cores each configuration takes side by side, 12 on the 8 cores: 24 runs at once made each run's
# CPU time 1.49 times its time alone, 8 runs 1.21 times (R37)
CORES_settle  := 2
CORES_pilnoa  := 5
CORES_pilnoa4 := 4
CORES_stage1  := 1
CORES_LIST = $(foreach c,$(CONFIGS),$c:$(CORES_$(basename $(notdir $c))))
# xschem needs a HOME with .xschem: one of its own, so an empty HOME works
XHOME   := $(CURDIR)/build/xhome

.PHONY: all netlist table test pytest signoff check-tools clean drift crossings follower layout layout-png model plots flow sweep logic settle thd-vtune
.DELETE_ON_ERROR:

all: table

check-tools:
	@for t in xschem ngspice iverilog vvp openvaf signoff $(KLAYOUT) $(PYTHON); do \
	  command -v $$t >/dev/null || { echo "error: $$t is not on PATH" >&2; exit 1; }; done
	@test -f $(KIT)/libs.tech/xschem/xschemrc || { echo "error: no IHP SG13G2 kit at $(KIT)" >&2; exit 1; }

netlist: check-tools $(addprefix $(NETLIST)/,$(addsuffix .spice,$(BLOCKS)))

$(NETLIST)/%.spice: design/%.sch design/%.sym design/xschemrc
	@mkdir -p $(NETLIST) $(XHOME)/.xschem
	@for f in $(filter %.sch,$^); do test -s $$f || { echo "error: missing $$f" >&2; exit 1; }; done
	@rm -f $@
	@echo "netlist $*"; HOME=$(XHOME) PDK_ROOT=$(PDK_ROOT) xschem --rcfile design/xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(NETLIST) -N $*.spice $< >build/xschem_$*.log 2>&1 \
	  || { cat build/xschem_$*.log >&2; echo "error: xschem failed on $<" >&2; exit 1; }
	@test -s $@ || { echo "error: xschem wrote no netlist for $<" >&2; exit 1; }
	@grep -qi "^\.subckt $* " $@ || { echo "error: $@ has no .subckt $*" >&2; exit 1; }
	@grep -q "^\.ends" $@ || { echo "error: $@ is cut off (no .ends)" >&2; exit 1; }

# hierarchy
$(NETLIST)/stage1.spice: design/ota1.sch design/dcfb1.sch design/ota1.sym design/dcfb1.sym
$(NETLIST)/stage2.spice: design/ota2.sch design/capbank.sch design/dcfb2.sch design/ota2.sym design/capbank.sym design/dcfb2.sym
$(NETLIST)/pilnoa.spice $(NETLIST)/pilnoa4.spice: design/bias_core.sch design/bias_leg.sch design/stage1.sch \
  design/stage2.sch design/gain_decoder.sch design/ota1.sch design/dcfb1.sch design/ota2.sch design/capbank.sch \
  design/dcfb2.sch design/bias_core.sym design/bias_leg.sym design/stage1.sym design/stage2.sym design/gain_decoder.sym

# every bench once at tt
table: netlist
	@rm -f build/typical.txt
	@for b in $(BENCHES); do \
	  signoff sim signoff/pilnoa.toml $$b --corner tt >build/sim_$$b.log 2>&1 \
	    || { cat build/sim_$$b.log >&2; echo "error: bench $$b failed at tt" >&2; exit 1; }; \
	  cat build/sim_$$b.log >>build/typical.txt; done
	@echo "Pilnoa at tt (1.2 V, 27 C), schematic, from signoff sim of each bench:"
	@grep -E "^row |^[a-z0-9_]+ tt:" build/typical.txt

# decoder logic bench
logic: $(NETLIST)/gain_decoder.spice
	@$(PYTHON) tools/logic_bench.py

pytest:
	$(PYTHON) -m pytest -q tests

# configurations side by side: each one's last long runs would leave most cores idle
signoff: netlist layout model
	@test -n "$(CONFIGS)" || { echo "error: no configuration in signoff/" >&2; exit 1; }
	@echo "== signoff/pending: figures not yet met and parts not yet built"; cat signoff/pending
	@mkdir -p build/ci
	@for cj in $(CORES_LIST); do test -n "$${cj##*:}" || \
	  { echo "error: no CORES_$$(basename $${cj%:*} .toml) in the Makefile for $${cj%:*}" >&2; exit 1; }; done
	@pids=""; for cj in $(CORES_LIST); do c=$${cj%:*}; j=$${cj##*:}; n=$$(basename $$c .toml); \
	  ( start=$$(date +%s); signoff run -j $$j $$c >build/ci/$$n.log 2>&1; rc=$$?; \
	    echo "wall time: $$(( $$(date +%s) - start )) s" >>build/ci/$$n.log; exit $$rc ) & pids="$$pids $$!"; done; \
	  rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	  for c in $(CONFIGS); do echo "== signoff run $$c"; cat build/ci/$$(basename $$c .toml).log; done; exit $$rc

test: netlist model pytest signoff

# behavioural model
model: build/model/pilnoa.osdi
build/model/pilnoa.osdi: model/pilnoa.va
	@mkdir -p build/model
	@echo "model pilnoa (openvaf)"; openvaf $< -o $@ >build/model/openvaf.log 2>&1 \
	  || { cat build/model/openvaf.log >&2; echo "error: openvaf failed on $<" >&2; exit 1; }
	@test -s $@ || { echo "error: openvaf wrote no $@" >&2; exit 1; }

# VG2 drift at full swing (R3, R21), outside CI
CORNER  ?= tt
VTUNE   ?= low
DRIFT_MS ?= 100
drift: netlist
	CORNER=$(CORNER) VTUNE=$(VTUNE) DRIFT_MS=$(DRIFT_MS) $(PYTHON) tools/drift.py

# crossings the five corners miss, outside CI
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_bcs,ff_hot_wcs
crossings: netlist
	@signoff sim crossings/crossings.toml startup ac tune leak loop --corner $(CROSSINGS) -j 6 \
	  --out build/signoff/crossings >build/crossings.log 2>&1; rc=$$?; \
	  grep -E "^row |^[a-z0-9_]+ [a-z_]+( vdd=[0-9.]+)?: " build/crossings.log; exit $$rc

# follower current at every code (R24), outside CI
FOLLOWER_CORNERS := tt,ss_cold,ff_hot,fs_cold,sf_hot
FOLLOWER_J ?= 2
follower: netlist layout
	@signoff sim benches/follower.toml follower --corner $(FOLLOWER_CORNERS) -j $(FOLLOWER_J) \
	  --out build/signoff/follower >build/follower.log 2>&1; rc=$$?; \
	  grep -E "^follower [a-z_]+: " build/follower.log; exit $$rc

# datasheet plots
PLOT_CORNERS := tt,ss_cold,ff_hot
PLOTS_J ?= 6
plots: netlist layout
	@mkdir -p build/plots
	@echo "signoff sim: ac noise settle, and thd with its six larger levels, at $(PLOT_CORNERS) (some 10 minutes on 6 cores)"
	@signoff sim signoff/pilnoa.toml ac noise settle --corner $(PLOT_CORNERS) -j $(PLOTS_J) \
	  --out build/plots/sim >build/plots/sim.log 2>&1 \
	  || { cat build/plots/sim.log >&2; echo "error: signoff sim of the plots' benches failed" >&2; exit 1; }
	@signoff sim signoff/pilnoa.toml thd --corner $(PLOT_CORNERS) -j $(PLOTS_J) --at levels=1 \
	  --out build/plots/thd >build/plots/thd.log 2>&1 \
	  || { cat build/plots/thd.log >&2; echo "error: signoff sim of the thd levels failed" >&2; exit 1; }
	@grep -E "^row " build/plots/sim.log build/plots/thd.log
	@mkdir -p build/plots/sim/spec/thd; for c in $$(echo $(PLOT_CORNERS) | tr ',' ' '); do \
	  src=$$(ls -d build/plots/thd/spec/thd/$${c}_levels_1* | grep -v vtsel | head -1); \
	  test -n "$$src" || { echo "error: no thd levels run at $$c" >&2; exit 1; }; \
	  rm -rf build/plots/sim/spec/thd/$$c; cp -r $$src build/plots/sim/spec/thd/$$c; done
	$(PYTHON) tools/plots.py --sim build/plots/sim --corners $(PLOT_CORNERS) --out doc

# THD against VTUNE: both ends and the middle of the window (R31)
THD_VTUNE_CORNERS ?= tt,fs_cold
THD_VTUNE_J ?= 2
thd-vtune: netlist layout
	@mkdir -p build/thd_vtune
	@echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- design benches || echo ' with changes')"
	@signoff sim signoff/pilnoa.toml thd --corner $(THD_VTUNE_CORNERS) -j $(THD_VTUNE_J) --at vtsel=0,0.5,1 \
	  --out build/thd_vtune/sim >build/thd_vtune/sim.log 2>&1; rc=$$?; \
	  grep -E "^thd [a-z_]+ " build/thd_vtune/sim.log; exit $$rc

# settle bench outside its row (R25)
# signoff sim judges the row on these runs too, so a run counts as done when every corner printed its figure
SETTLE_CORNERS ?= tt,ss_cold,ff_hot,fs_cold,sf_hot
SETTLE_RUNS := zero:trel=2.0e-3 high:vtsel=1 off:settle_on=0
SETTLE_J ?= 2
settle: netlist layout
	@mkdir -p build/settle
	@for r in $(SETTLE_RUNS); do name=$${r%%:*}; at=$${r#*:}; \
	  signoff sim signoff/pilnoa.toml settle --corner $(SETTLE_CORNERS) -j $(SETTLE_J) --at $$at \
	    --out build/settle/$$name >build/settle/$$name.log 2>&1 & done; wait
	@for r in $(SETTLE_RUNS); do name=$${r%%:*}; at=$${r#*:}; \
	  echo "== $$name ($$at)"; grep -E "^settle " build/settle/$$name.log; \
	  test "$$(grep -cE '^settle .*settle_recovery_ms=' build/settle/$$name.log)" -eq \
	    "$$(echo $(SETTLE_CORNERS) | tr ',' '\n' | wc -l)" \
	    || { echo "error: the settle run $$name lacks a corner (build/settle/$$name.log)" >&2; exit 1; }; done

# decoder through the stock flow
flow: $(NETLIST)/gain_decoder.spice $(NETLIST)/pilnoa.spice
	bash flow/run.sh build/flow

# model sweep over VTUNE and code
sweep: netlist layout model
	$(PYTHON) tools/model_sweep.py

# stage 1 layout
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(KIT)/libs.tech/klayout
export KLAYOUT_PATH
layout: build/layout/stage1.gds
build/layout/stage1.gds: layout/stage1.py
	@mkdir -p build/layout
	@echo "layout stage1 (layout/stage1.py)"; $(KLAYOUT) -zz -r layout/stage1.py

layout-png: build/layout/stage1.gds layout/plot.py
	$(KLAYOUT) -zz -r layout/plot.py

clean:
	rm -rf build
