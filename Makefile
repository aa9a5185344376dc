# Pilnoa: build the netlists from the schematics, print the typical results, run CI's test.
#   make           netlists, then every bench at tt through signoff sim, then the results table
#   make netlist   every block's netlist from its xschem schematic into build/netlists
#   make test      CI: netlists, the model, stage 1 layout, the known-answer tests, signoff run on every configuration
#   make model     the Verilog-A model: build/model/pilnoa.osdi from model/pilnoa.va (OpenVAF)
#   make layout    stage 1's layout: build/layout/stage1.gds from layout/stage1.py (KLayout, IHP PCells)
#   make layout-png  doc/stage1-layout.png from that GDS (KLayout's image export, layout/plot.py)
#   make logic     the gain decoder's Icarus benches (self-check and reset test) on the RTL and on the
#                  chain's kit cells, as signoff's logic bench runs them (tools/logic_bench.py; build/logic)
#   make drift     VG2 over a 100 ms full-swing run (design review, R3, R21); CORNER=tt|ss_cold|ff_hot|fs_cold|sf_hot
#                  and VTUNE=low|high pick the corner and VTUNE's end (default tt, low), DRIFT_MS the run's length
#                  (default 100); results in the review table
#   make crossings each block's shortest benches at the crossings of supply, temperature and passives
#                  that the five corners do not hold (crossings/crossings.toml; outside CI)
#   make follower  the LS2 followers' current at codes 0 to 3 at VTUNE_HIGH_FC, SETTLE high and after its fall,
#                  at the five corners (design review, R24; benches/follower.toml; outside CI)
#   make sweep     the Verilog-A model over the VTUNE window at each code at tt, fitted there by the model
#                  bench: doc/model-sweep.md and doc/fl-vs-vtune.png (tools/model_sweep.py; outside CI)
#   make plots     the datasheet's plots (doc/gain-vs-frequency.png, noise-density.png,
#                  thd-vs-amplitude.png) from the ac, noise and thd benches at tt, ss_cold and ff_hot
#                  (tools/plots.py; PLOTS_J= cores, default 6; outside CI)
#   make settle    the settle bench outside its row: the release at a zero crossing (2.0 ms), at
#                  VTUNE_HIGH_FC, and with SETTLE held low (SETTLE_CORNERS=, default all five; outside CI)
#   make flow      the gain decoder through the kit's stock OpenROAD flow, its slack at the slow and
#                  fast corners, route violations and the chain's decoder against it (flow/run.sh;
#                  results in build/flow; CI runs the same script as signoff's flow bench)
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
KIT     := $(PDK_ROOT)/ihp-sg13g2
PYTHON  ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT
BLOCKS  := gain_decoder bias_core bias_leg ota1 dcfb1 stage1 ota2 capbank dcfb2 stage2 pilnoa pilnoa4
NETLIST := build/netlists
BENCHES := ac tune noise thd reject loop startup power leak
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# xschem keeps state under HOME/.xschem; give it a folder of its own inside build/ so that the
# build works with any HOME, an empty one too.
XHOME   := $(CURDIR)/build/xhome

.PHONY: all netlist table test pytest signoff check-tools clean drift crossings follower layout layout-png model plots flow sweep logic settle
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

# the hierarchical levels need their children's schematics too
$(NETLIST)/stage1.spice: design/ota1.sch design/dcfb1.sch design/ota1.sym design/dcfb1.sym
$(NETLIST)/stage2.spice: design/ota2.sch design/capbank.sch design/dcfb2.sch design/ota2.sym design/capbank.sym design/dcfb2.sym
$(NETLIST)/pilnoa.spice $(NETLIST)/pilnoa4.spice: design/bias_core.sch design/bias_leg.sch design/stage1.sch \
  design/stage2.sch design/gain_decoder.sch design/ota1.sch design/dcfb1.sch design/ota2.sch design/capbank.sch \
  design/dcfb2.sch design/bias_core.sym design/bias_leg.sym design/stage1.sym design/stage2.sym design/gain_decoder.sym

# the typical results: each bench once at tt, then the table that signoff sim leaves
table: netlist
	@rm -f build/typical.txt
	@for b in $(BENCHES); do \
	  signoff sim signoff/pilnoa.toml $$b --corner tt >build/sim_$$b.log 2>&1 \
	    || { cat build/sim_$$b.log >&2; echo "error: bench $$b failed at tt" >&2; exit 1; }; \
	  cat build/sim_$$b.log >>build/typical.txt; done
	@echo "Pilnoa at tt (1.2 V, 27 C), schematic, from signoff sim of each bench:"
	@grep -E "^row |^[a-z0-9_]+ tt:" build/typical.txt

# the gain decoder's logic bench by hand (signoff's command bench logic runs the same script)
logic: $(NETLIST)/gain_decoder.spice
	@$(PYTHON) tools/logic_bench.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout model
	@test -n "$(CONFIGS)" || { echo "error: no configuration in signoff/" >&2; exit 1; }
	@echo "== signoff/pending: figures not yet met and parts not yet built"; cat signoff/pending
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: netlist model pytest signoff

# the behavioural model, compiled for ngspice's OSDI interface (continuous time only: see the model)
model: build/model/pilnoa.osdi
build/model/pilnoa.osdi: model/pilnoa.va
	@mkdir -p build/model
	@echo "model pilnoa (openvaf)"; openvaf $< -o $@ >build/model/openvaf.log 2>&1 \
	  || { cat build/model/openvaf.log >&2; echo "error: openvaf failed on $<" >&2; exit 1; }
	@test -s $@ || { echo "error: openvaf wrote no $@" >&2; exit 1; }

# design review R3 and R21: VG2 over a 100 ms full-swing run and OTA2's tail headroom after it, at one
# corner and one VTUNE end (too long for CI; results recorded in the review table, failures too)
CORNER  ?= tt
VTUNE   ?= low
DRIFT_MS ?= 100
drift: netlist
	CORNER=$(CORNER) VTUNE=$(VTUNE) DRIFT_MS=$(DRIFT_MS) $(PYTHON) tools/drift.py

# the crossings (design review, R18 and the corners issue): recorded in doc/review.md, failures too
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_bcs,ff_hot_wcs
crossings: netlist
	@signoff sim crossings/crossings.toml startup ac tune leak loop --corner $(CROSSINGS) -j 6 \
	  --out build/signoff/crossings >build/crossings.log 2>&1; rc=$$?; \
	  grep -E "^row |^[a-z0-9_]+ [a-z_]+( vdd=[0-9.]+)?: " build/crossings.log; exit $$rc

# design review R24: the follower bench at every corner (recorded in the review table)
FOLLOWER_CORNERS := tt,ss_cold,ff_hot,fs_cold,sf_hot
follower: netlist layout
	@signoff sim benches/follower.toml follower --corner $(FOLLOWER_CORNERS) -j 2 \
	  --out build/signoff/follower >build/follower.log 2>&1; rc=$$?; \
	  grep -E "^follower [a-z_]+: " build/follower.log; exit $$rc

# the datasheet's plots: the ac, noise and thd benches at typical and the two extreme corners, stage 1
# extracted, then tools/plots.py reads their run folders (build/plots/sim/spec/BENCH/CORNER)
PLOT_CORNERS := tt,ss_cold,ff_hot
PLOTS_J ?= 6
plots: netlist layout
	@mkdir -p build/plots
	@echo "signoff sim: ac noise thd at $(PLOT_CORNERS) (some 5 minutes on 6 cores)"
	@signoff sim signoff/pilnoa.toml ac noise thd --corner $(PLOT_CORNERS) -j $(PLOTS_J) \
	  --out build/plots/sim >build/plots/sim.log 2>&1 \
	  || { cat build/plots/sim.log >&2; echo "error: signoff sim of the plots' benches failed" >&2; exit 1; }
	@grep -E "^row " build/plots/sim.log
	$(PYTHON) tools/plots.py --sim build/plots/sim --corners $(PLOT_CORNERS) --out doc

# the settle bench's runs outside its row, each at every corner of SETTLE_CORNERS, two at a time;
# signoff sim judges the row on them too, so a run counts as done when every corner printed its figure
SETTLE_CORNERS ?= tt,ss_cold,ff_hot,fs_cold,sf_hot
SETTLE_RUNS := zero:trel=2.0e-3 high:vtsel=1 off:settle_on=0
settle: netlist layout
	@mkdir -p build/settle
	@for r in $(SETTLE_RUNS); do name=$${r%%:*}; at=$${r#*:}; \
	  signoff sim signoff/pilnoa.toml settle --corner $(SETTLE_CORNERS) -j 2 --at $$at \
	    --out build/settle/$$name >build/settle/$$name.log 2>&1; \
	  echo "== $$name ($$at)"; grep -E "^settle " build/settle/$$name.log; \
	  test "$$(grep -cE '^settle .*settle_recovery_ms=' build/settle/$$name.log)" -eq \
	    "$$(echo $(SETTLE_CORNERS) | tr ',' '\n' | wc -l)" \
	    || { echo "error: the settle run $$name lacks a corner (build/settle/$$name.log)" >&2; exit 1; }; done

# the gain decoder through $(FLOW_HOME)'s stock ORFS flow (ihp-sg13g2), run in build/flow; the chain's
# decoder netlists (its own and its copy in the chain's top) are compared with the flow's, so they are built first
flow: $(NETLIST)/gain_decoder.spice $(NETLIST)/pilnoa.spice
	bash flow/run.sh build/flow

# the model over VTUNE and code at tt (the specification's make target; results recorded in doc/)
sweep: netlist layout model
	$(PYTHON) tools/model_sweep.py

# stage 1's layout: one KLayout script placing the kit's PCells (library SG13_dev, technology sg13g2)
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
