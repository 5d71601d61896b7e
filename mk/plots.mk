# DATASHEET CURVES
# Each curve's runs have their own folder under build/plots, their data go to
# build/plots/data and the picture to doc/curve_NAME.png. Every step runs at most
# PLOT_JOBS ngspice processes at once, so these targets must not be run under make -j.
GNUPLOT ?= gnuplot
PLOTS := build/plots
PLOTS_DATA := $(PLOTS)/data
PLOT_NAMES := wakeup carrier detector amplitude_code spin_sweep
PLOT_TOOLS := doc/plots/curves.tcl doc/plots/extract.tcl meas/wave.tcl
PLOT_OSC_NETLISTS := $(filter-out build/cells/cinola_cmp.spice,$(CELLS:%=build/cells/%.spice)) \
  $(LAYOUT_CELLS:%=build/merged/%.spice) spice/coil.spice
PLOT_NETLISTS := $(PLOT_OSC_NETLISTS) build/cells/cinola_cmp.spice $(CTRL_BUILD)/cinola_ctrl.spice spice/cinola.spice
PLOT_CORNERS := tt ss_cold ff_hot
PLOT_JOBS ?= 3
DET_DRIVES := 0.23,0.34,0.45,0.57,0.74,0.91,1.08,1.25
DET_SAMPLES := 16
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: curves curves-test

curves: $(PLOT_NAMES:%=doc/curve_%.png)

curves-test:
	$(TCLSH) tests/run.tcl plots

# A run whose only fault is a missed row still draws its curve; a failed run
# leaves data missing, and the extraction that follows stops on that. The log
# is put in place last, so that an interrupted run is repeated.
define plot_sim
	@mkdir -p $(PLOTS)
	@rm -f $(PLOTS)/$(2).log
	signoff sim $(1) --out $(PLOTS)/$(2) > $(PLOTS)/$(2).out 2>&1 \
	  || grep -q '^row .*, missed:' $(PLOTS)/$(2).out || { cat $(PLOTS)/$(2).out; exit 1; }
	@grep '^row .*, missed:' $(PLOTS)/$(2).out || true
	@mv $(PLOTS)/$(2).out $(PLOTS)/$(2).log
endef

# RUNS
# The freq and model benches simulate the oscillator fixture, which has neither
# the comparator nor the controller. The top run gives iref and rcoil at their
# bench values so that the range rows' own points are not run as well.
$(PLOTS)/top.log: benches/top.sp benches/wake_fixture.spice benches/fixture.spice benches/trim_ac.ctl meas/post_top.tcl $(PLOT_NETLISTS)
	$(call plot_sim,signoff/cinola.toml top --corner tt --at iref=20u --at rcoil=1.047 -j 1,top)

$(PLOTS)/freq.log: benches/freq.tcl benches/osc_fixture.spice benches/fixture.spice $(PLOT_OSC_NETLISTS)
	$(call plot_sim,signoff/cinola.toml freq --corner tt -j 1,freq)

$(PLOTS)/det.log: benches/det_read.sp build/merged/cinola_det.spice
	$(call plot_sim,signoff/cinola_det.toml det_read --corner tt --samples $(DET_SAMPLES) --at drive=$(DET_DRIVES) -j $(PLOT_JOBS),det)

$(PLOTS)/model.log: benches/model.tcl benches/freq.tcl benches/osc_fixture.spice benches/fixture.spice \
  build/model/cinola_core.osdi $(PLOT_OSC_NETLISTS)
	$(call plot_sim,signoff/cinola.toml model --corner $(subst $(space),$(comma),$(PLOT_CORNERS)) -j $(PLOT_JOBS),model)

# DATA
# The labels file (NAME.gp) is written last, so it stands for the whole extraction.
$(PLOTS_DATA)/wakeup.gp: $(PLOTS)/top.log $(PLOT_TOOLS)
	@rm -f $@
	$(TCLSH) doc/plots/extract.tcl wakeup $< $(PLOTS_DATA) $(PLOTS)/top/spec/top/tt_iref_20u_rcoil_1.047

$(PLOTS_DATA)/carrier.gp: $(PLOTS)/freq.log doc/plots/carrier.tcl $(PLOT_TOOLS)
	@rm -f $@
	$(TCLSH) doc/plots/carrier.tcl $< $(PLOTS)/freq/spec/freq/tt $(PLOTS)/carrier $(PLOTS_DATA) $(PLOT_JOBS)

$(PLOTS_DATA)/detector.gp: $(PLOTS)/det.log $(PLOT_TOOLS)
	@rm -f $@
	$(TCLSH) doc/plots/extract.tcl detector $< $(PLOTS_DATA) $(PLOTS)/det/spec/det_read $(DET_SAMPLES)

$(PLOTS_DATA)/amplitude.gp: $(PLOTS)/model.log $(PLOT_TOOLS)
	@rm -f $@
	$(TCLSH) doc/plots/extract.tcl amplitude $< $(PLOTS_DATA) $(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOTS)/model/spec/model/$(corner))

$(PLOTS_DATA)/spin_sweep.gp: $(PLOTS)/model.log $(PLOT_TOOLS)
	@rm -f $@
	$(TCLSH) doc/plots/extract.tcl spin $< $(PLOTS_DATA) $(PLOTS)/model/spec/model/tt

# PICTURES
doc/curve_wakeup.png: $(PLOTS_DATA)/wakeup.gp
doc/curve_carrier.png: $(PLOTS_DATA)/carrier.gp
doc/curve_detector.png: $(PLOTS_DATA)/detector.gp
doc/curve_amplitude_code.png: $(PLOTS_DATA)/amplitude.gp
doc/curve_spin_sweep.png: $(PLOTS_DATA)/spin_sweep.gp

doc/curve_%.png: doc/plots/%.gp
	$(GNUPLOT) -e "data='$(PLOTS_DATA)'; out='$@.part'" $<
	mv $@.part $@
