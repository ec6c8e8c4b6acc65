# ---------------------------------------------------------------------------
# Makefile : netlists, benches, logic and sign-off of nowtune
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
XSCHEM  ?= xschem
BUILD   := build

LEAVES  := nowtune_pair nowtune_bank nowtune_var nowtune_buf nowtune_div4
XSCHEMS := $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)

# ---- netlists ---------------------------------------------------------------
.PHONY: netlist
netlist: $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(LEAVES))) $(BUILD)/spice/nowtune_core.spice

# xschem writes the top schematic with its .subckt lines commented out, so
# they are restored here to make each leaf an includable subcircuit.
$(BUILD)/xschem/%.spice: xschem/%.sch $(XSCHEMS) xschem/xschemrc
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $< >/dev/null
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(@D)/$*.raw.spice > $@
	@rm -f $(@D)/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

$(BUILD)/spice/nowtune_core.spice: spice/nowtune_core.spice $(BUILD)/xschem/nowtune_pair.spice \
    $(BUILD)/xschem/nowtune_bank.spice $(BUILD)/xschem/nowtune_var.spice
	@mkdir -p $(@D)
	cat $^ > $@

# The reference of extract_match is the schematic core, under its own
# subcircuit names so that it can sit beside the extracted core that signoff
# supplies; the bench adds its estimated wire loads.
$(BUILD)/spice/nowtune_ref.spice: $(BUILD)/spice/nowtune_core.spice spice/nowtune.spice
	@mkdir -p $(@D)
	cat $(BUILD)/spice/nowtune_core.spice spice/nowtune.spice \
	  | sed -E 's/\b(nowtune|nowtune_core|nowtune_pair|nowtune_bank|nowtune_bank_unit|nowtune_var(_[a-z0-9_]+)?)\b/\1_ref/g' > $@

# ---- logic ------------------------------------------------------------------
$(BUILD)/cosim/nowtune_bandsel.vvp: rtl/nowtune_bandsel.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

$(BUILD)/cosim/count_probe.vvp: benches/count_probe.sv rtl/nowtune_bandsel.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s count_probe -o $@ $^

$(BUILD)/logic/logic_tb.vvp: rtl/nowtune_bandsel.sv rtl/nowtune_model.sv benches/logic_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s logic_tb -o $@ $^

$(BUILD)/logic/reset_x.vvp: rtl/nowtune_bandsel.sv benches/reset_x.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s reset_x -o $@ $^

# self-checking bench on the model, reset from unknown state, and the
# OpenROAD flow; each prints the figures that signoff judges
.PHONY: logic reset-x flow
logic: $(BUILD)/logic/logic_tb.vvp
	vvp -n $<

reset-x: $(BUILD)/logic/reset_x.vvp
	vvp -n $<

flow:
	PYTHON=$(PYTHON) flow/run.sh

# ---- layout -----------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout
layout: $(BUILD)/layout/nowtune_core.gds

# Magic writes the kit's poly resistors without their EXTBlock and nSD
# layers, so finish_gds.py adds them to the raw GDS.
$(BUILD)/layout/nowtune_core.gds: layout/nowtune_core.tcl layout/finish_gds.py
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/nowtune_core.raw.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nowtune_core.tcl < /dev/null > $(@D)/magic.log 2>&1 \
	  || { tail -20 $(@D)/magic.log; exit 1; }
	@grep -q "nowtune_core bounding box" $(@D)/magic.log || { tail -20 $(@D)/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/finish_gds.py $(@D)/nowtune_core.raw.gds $@ nowtune_core

# Magic's extraction with the fingers and resistor segments merged, which
# the benches simulate in its place
.PHONY: extraction
extraction: $(BUILD)/extracted/nowtune_core.reduced.spice

$(BUILD)/extracted/nowtune_core.reduced.spice: $(BUILD)/layout/nowtune_core.gds \
    $(BUILD)/spice/nowtune_core.spice layout/reduce_extraction.py
	signoff extract signoff/nowtune_core.toml nowtune_core
	$(PYTHON) layout/reduce_extraction.py $(BUILD)/extracted/nowtune_core.spice $@

.PHONY: layout-png
layout-png: $(BUILD)/layout/nowtune_core.gds
	@mkdir -p $(RECORDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw_png.py \
	  -rd gds=$< -rd png=$(RECORDS)/core_layout.png

# ---- everything from source ------------------------------------------------
.PHONY: all test signoff check clean datasheet plots plot-waves plot-tuning
all: netlist layout extraction $(BUILD)/spice/nowtune_ref.spice $(BUILD)/cosim/nowtune_bandsel.vvp \
    $(BUILD)/cosim/count_probe.vvp $(BUILD)/logic/logic_tb.vvp $(BUILD)/logic/reset_x.vvp

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/nowtune_core.toml
	signoff run signoff/nowtune.toml

# The pending list is printed whatever the verdict, and the verdict's exit
# status is kept.
check: all
	$(PYTHON) -m pytest -q tests
	@status=0; signoff run signoff/nowtune_core.toml || status=$$?; \
	  signoff run signoff/nowtune.toml || status=$$?; \
	  echo "== supply pushing"; $(PYTHON) -m meas.pushing $(BUILD)/signoff/nowtune/spec/coverage || status=1; \
	  echo "== signoff/pending"; cat signoff/pending; exit $$status

# supply pushing from the coverage runs of the last signoff run
.PHONY: pushing
pushing:
	$(PYTHON) -m meas.pushing $(BUILD)/signoff/nowtune/spec/coverage

# CPU-minutes, reference points and span of each bench of the last signoff
# run; WHOLE gives the whole run's CPU-minutes
.PHONY: runtime
runtime:
	$(PYTHON) -m meas.runtime $(BUILD)/signoff/nowtune/spec $(if $(WHOLE),--whole $(WHOLE))

# ---- long records ------------------------------------------------------------
CORNERS := tt ss_cold ff_hot
CORNER  ?= tt
MODE    ?= wide
JOBS    ?= 2
RECORDS := doc/records
SWEEPS  := $(BUILD)/signoff/sweeps.sim

.PHONY: tank kvco length node-settle crossings backcalc model bandsel vpark-settle
tank: all
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER=$(CORNER); use one of: $(CORNERS)"; exit 2;; esac
	signoff sim sweeps/sweeps.toml tank --corner $(CORNER) --at group=0,1,2,3,4,5,6,7
	@mkdir -p $(RECORDS)
	$(PYTHON) -m meas.sweeps tank $(CORNER) $(SWEEPS).tank/spec/tank $(RECORDS)/tank_$(CORNER)

kvco: all
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER=$(CORNER); use one of: $(CORNERS)"; exit 2;; esac
	@case "$(MODE)" in wide|narrow) ;; \
	  *) echo "unknown MODE=$(MODE); use wide or narrow"; exit 2;; esac
	signoff sim sweeps/sweeps.toml kvco_curve --corner $(CORNER) --at code=0,32,63 \
	  --at wide_flag=$(if $(filter wide,$(MODE)),1,0)
	@mkdir -p $(RECORDS)
	$(PYTHON) -m meas.sweeps kvco $(CORNER) $(MODE) $(SWEEPS).kvco_curve/spec/kvco_curve \
	  $(RECORDS)/kvco_$(MODE)_$(CORNER)

clean:
	rm -rf $(BUILD)/xschem $(BUILD)/spice $(BUILD)/cosim $(BUILD)/logic $(BUILD)/flow $(BUILD)/signoff $(BUILD)/model_* $(BUILD)/bandsel $(BUILD)/vpark_* $(BUILD)/settle_*

# CI's 30 ns frequency points against settled ones: codes 0, 25 and 63,
# Vtune 0.3, 0.6 and 0.9 V, both modes, each point a run of 200 ns
length: all
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER=$(CORNER); use one of: $(CORNERS)"; exit 2;; esac
	signoff sim sweeps/sweeps.toml point_length --corner $(CORNER) -j $(JOBS) \
	  --at code=0,25,63 --at wide=1,0 --at tune=0.3,0.6,0.9 --out $(BUILD)/length_$(CORNER)
	@mkdir -p $(RECORDS)
	$(PYTHON) -m meas.sweeps length $(BUILD)/length_$(CORNER)/spec/point_length $(CORNER) \
	  $(RECORDS)/point_length_$(CORNER)

# bias nodes of the tank over 1 us from the operating point, code 16, Vtune 0.6 V
node-settle: all
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER=$(CORNER); use one of: $(CORNERS)"; exit 2;; esac
	signoff sim sweeps/sweeps.toml node_settle --corner $(CORNER) --out $(BUILD)/settle_$(CORNER)
	@mkdir -p $(RECORDS)
	$(PYTHON) -m meas.sweeps settle $(CORNER) $(BUILD)/settle_$(CORNER)/spec/node_settle/$(CORNER)/c16.wrdata \
	  $(RECORDS)/node_settle_$(CORNER)

# a loop filter of 10, 47 and 100 pF switched onto vpark from either rail
vpark-settle: all
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER=$(CORNER); use one of: $(CORNERS)"; exit 2;; esac
	signoff sim sweeps/sweeps.toml vpark_settle --corner $(CORNER) --out $(BUILD)/vpark_$(CORNER)
	@mkdir -p $(RECORDS)
	$(PYTHON) -m meas.vpark $(BUILD)/vpark_$(CORNER)/spec/vpark_settle/$(CORNER) $(RECORDS)/vpark_settle_$(CORNER)

# each block's shortest bench where the ranges cross, once, outside CI. The
# code step is left to ss_cold in CI, where the line reference's resistors
# are highest and its drivers weakest.
CROSSINGS := ff_hot_low ff_passive_wcs ss_passive_bcs
crossings: all
	@failed=""; for corner in $(CROSSINGS); do \
	  for bench in coverage prescaler; do \
	    signoff sim sweeps/sweeps.toml $$bench --corner $$corner || failed="$$failed $$bench@$$corner"; \
	  done; \
	done; \
	signoff sim sweeps/sweeps.toml startup --corner ss_passive_bcs --at legs=1,2 --at code=0,63 \
	  || failed="$$failed startup@ss_passive_bcs"; \
	if [ -n "$$failed" ]; then echo "crossings that missed a row or printed no figure:$$failed"; exit 1; fi

# tank capacitance from 1/f^2 against code: extracted core, schematic core
# and Magic's wiring capacitance on tp and tn
BACKCALC := $(BUILD)/backcalc
backcalc: all
	@[ "$(CORNER)" = tt ] || { echo "backcalc runs at CORNER=tt only, not $(CORNER)"; exit 2; }
	@[ -s $(BUILD)/extracted/nowtune_core.spice ] || { echo "no extraction of the core; run make extraction"; exit 1; }
	signoff sim sweeps/sweeps.toml backcalc --corner tt --out $(BACKCALC)/extracted
	signoff sim sweeps/sweeps.toml backcalc --corner tt --schematic --out $(BACKCALC)/schematic
	@mkdir -p $(RECORDS)
	$(PYTHON) -m meas.backcalc tt $(BACKCALC)/extracted/spec/backcalc/tt \
	  $(BACKCALC)/schematic/spec/backcalc/tt $(BUILD)/extracted/nowtune_core.spice $(RECORDS)/backcalc_tt

# The search's code step from enable, after the start wait, against code 16
# held, and the shortened sequence of CI's codestep bench, both at ss_cold
SEQUENCE := $(BUILD)/codestep_sequence
.PHONY: codestep-sequence
codestep-sequence: all
	signoff sim sweeps/sweeps.toml codestep_sequence --corner ss_cold --at run=1,0 -j 2 --out $(SEQUENCE)/full
	signoff sim signoff/nowtune.toml codestep --corner ss_cold --at settle_code=28 --out $(SEQUENCE)/short
	@mkdir -p $(SEQUENCE)/joined $(RECORDS)
	cp $(SEQUENCE)/full/spec/codestep_sequence/ss_cold_run_1*/step.wrdata \
	  $(SEQUENCE)/full/spec/codestep_sequence/ss_cold_run_0*/held.wrdata $(SEQUENCE)/joined/
	$(PYTHON) -m meas.figures codestep_sequence $(SEQUENCE)/joined $(RECORDS)/codestep_sequence_ss_cold.csv
	$(PYTHON) -m meas.figures codestep_sequence $(SEQUENCE)/short/spec/codestep/ss_cold* \
	  $(RECORDS)/codestep_short_ss_cold.csv

# ---- model ------------------------------------------------------------------
# The fitted parameters of each corner are committed, because the logic
# benches read them at every corner without running the fit.
PARAMS    := rtl/params
MODEL_RUN  = $(BUILD)/model_$(CORNER)
MODEL_DIR  = $(MODEL_RUN)/spec/model/$(CORNER)

model: all
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER=$(CORNER); use one of: $(CORNERS)"; exit 2;; esac
	signoff sim signoff/nowtune.toml model --corner $(CORNER) --out $(MODEL_RUN)
	@[ -s $(MODEL_DIR)/nowtune_$(CORNER).params ] || \
	  { echo "the model bench wrote no parameters; see $(MODEL_DIR)/command.log"; exit 1; }
	@mkdir -p $(PARAMS) $(RECORDS)
	cp $(MODEL_DIR)/nowtune_$(CORNER).params $(PARAMS)/nowtune_$(CORNER).params
	$(PYTHON) -m meas.model record $(MODEL_DIR) $(RECORDS)/model_$(CORNER)

bandsel:
	@[ -n "$(TARGET)" ] || { echo "give a target, for example make bandsel TARGET=1.575G"; exit 2; }
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER=$(CORNER); use one of: $(CORNERS)"; exit 2;; esac
	@[ -s $(PARAMS)/nowtune_$(CORNER).params ] || \
	  { echo "no $(PARAMS)/nowtune_$(CORNER).params; run make model CORNER=$(CORNER)"; exit 1; }
	$(PYTHON) -m meas.model bandsel $(TARGET) $(PARAMS)/nowtune_$(CORNER).params

# ---- datasheet ----------------------------------------------------------------
# The tables and plots are drawn from a sign-off run folder, by default the
# last run here, and the tuning curves from the model's parameter files.
RUN       ?= $(BUILD)/signoff/nowtune/spec
RUN_LABEL ?=
MODEL_RTL ?= rtl/nowtune_model.sv rtl/nowtune_bandsel.sv
DOC_BUILD := $(BUILD)/doc
LABEL_ARG  = $(if $(RUN_LABEL),--label "$(RUN_LABEL)")

datasheet: $(DOC_BUILD)/search_time.log
	$(PYTHON) -m meas.results $(RUN) doc/results.rst --search $< $(LABEL_ARG)

$(DOC_BUILD)/search_time.log: benches/search_time.sv rtl/nowtune_bandsel.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s search_time -o $(DOC_BUILD)/search_time.vvp $^
	vvp -n $(DOC_BUILD)/search_time.vvp > $@.part
	mv $@.part $@

plots: plot-waves plot-tuning

plot-waves:
	$(PYTHON) -m meas.plots waves $(RUN) $(RECORDS) $(LABEL_ARG)

plot-tuning:
	@mkdir -p $(DOC_BUILD)
	@for file in $(MODEL_RTL) $(foreach corner,$(CORNERS),$(PARAMS)/nowtune_$(corner).params); do \
	  [ -s $$file ] || { echo "no $$file: the model and its fitted parameters are needed"; exit 1; }; \
	done
	for corner in $(CORNERS); do \
	  iverilog -g2012 -s model_curves -DMODEL_PARAMS=\"$(PARAMS)/nowtune_$$corner.params\" \
	    -o $(DOC_BUILD)/model_curves.vvp benches/model_curves.sv $(MODEL_RTL) || exit 1; \
	  vvp -n $(DOC_BUILD)/model_curves.vvp > $(DOC_BUILD)/model_$$corner.txt || exit 1; \
	done
	$(PYTHON) -m meas.plots tuning $(DOC_BUILD) $(RECORDS) --label "model, $(PARAMS)"
