# ============================================================================
# Makefile    build, main run and sign-off of heiss-phase
# ============================================================================

CONFIG   := signoff/heiss_phase.toml
BUILD    := build
IVERILOG ?= iverilog
PYTHON   ?= python3

COSIM_SOURCES := tb/heiss_cosim.sv rtl/heiss_ctrl.sv

.PHONY: all rtl logic logic_long decisions edges flow layout_png layout_chopper layout_chopper_png layout_gm layout_gm_png layout_integrator layout_integrator_png loop accuracy crossed datasheet_plots test clean

all: rtl

# ----------------------------------------------------------------------------
# Controller for the co-simulated benches
# ----------------------------------------------------------------------------

rtl: $(BUILD)/rtl/heiss_cosim.vvp

$(BUILD)/rtl/heiss_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $(COSIM_SOURCES)

# ----------------------------------------------------------------------------
# Controller bench, self-checking, in Icarus
# ----------------------------------------------------------------------------

LOGIC_OUT ?= $(BUILD)/logic
DECISIONS := tests/cases/loop_decisions_16384.hex

$(LOGIC_OUT)/heiss_ctrl_tb.vvp: tb/heiss_ctrl_tb.sv rtl/heiss_ctrl.sv
	mkdir -p $(LOGIC_OUT)
	$(IVERILOG) -g2012 -o $@ tb/heiss_ctrl_tb.sv rtl/heiss_ctrl.sv

logic: $(LOGIC_OUT)/heiss_ctrl_tb.vvp
	vvp -n $(LOGIC_OUT)/heiss_ctrl_tb.vvp +decisions=$(DECISIONS)

# The OSR 16384 conversion on the loop model's decisions at the controller's
# own 1440-tick period, which takes Icarus several minutes. Outside CI; the
# result is recorded in doc/controller.rst.
logic_long: $(LOGIC_OUT)/heiss_ctrl_tb.vvp
	vvp -n $(LOGIC_OUT)/heiss_ctrl_tb.vvp +decisions=$(DECISIONS) +long

# Regenerates the bench's loop-model decisions, and compares the controller's
# output edges with their record.
decisions:
	$(PYTHON) tb/loop_decisions.py

edges:
	$(PYTHON) tb/output_edges.py

# ----------------------------------------------------------------------------
# Controller through the OpenROAD flow, slow and fast corners
# ----------------------------------------------------------------------------

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

flow:
	flow/run.sh

layout_png:
	$(LAYOUT_PYTHON) doc/plot_layout.py $(BUILD)/flow doc/controller_layout.png

# ----------------------------------------------------------------------------
# Merged chopper drawn in Magic from the kit's device generators
# ----------------------------------------------------------------------------

MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CHOPPER_GDS := $(BUILD)/layout/chopper.gds

# Magic waits at its prompt after a Tcl error, so stdin is closed and the GDS
# is checked afterwards.
layout_chopper:
	mkdir -p $(dir $(CHOPPER_GDS))
	rm -f $(CHOPPER_GDS)
	git describe --always --dirty > $(dir $(CHOPPER_GDS))chopper_commit.txt 2>/dev/null || echo unknown > $(dir $(CHOPPER_GDS))chopper_commit.txt
	CHOPPER_GDS=$(CHOPPER_GDS) magic -dnull -noconsole -rcfile $(MAGICRC) layout/chopper.tcl < /dev/null
	test -s $(CHOPPER_GDS)

layout_chopper_png: layout_chopper
	$(LAYOUT_PYTHON) doc/plot_block.py chopper 960 600

# ----------------------------------------------------------------------------
# Transconductor drawn in Magic from the kit's device generators
# ----------------------------------------------------------------------------

GM_GDS := $(BUILD)/layout/gm.gds

# Magic leaves EXTBlock and nSD off its rhigh cells; rhigh_marks.py adds them.
layout_gm:
	mkdir -p $(dir $(GM_GDS))
	rm -f $(GM_GDS)
	git describe --always --dirty > $(dir $(GM_GDS))gm_commit.txt 2>/dev/null || echo unknown > $(dir $(GM_GDS))gm_commit.txt
	GM_GDS=$(GM_GDS) magic -dnull -noconsole -rcfile $(MAGICRC) layout/gm.tcl < /dev/null
	test -s $(GM_GDS)
	$(LAYOUT_PYTHON) layout/rhigh_marks.py $(GM_GDS)

layout_gm_png: layout_gm
	$(LAYOUT_PYTHON) doc/plot_block.py gm 480 960

# ----------------------------------------------------------------------------
# Integrator and its OTA drawn in Magic from the kit's device generators
# ----------------------------------------------------------------------------

INTEGRATOR_GDS := $(BUILD)/layout/integrator.gds

layout_integrator:
	mkdir -p $(dir $(INTEGRATOR_GDS))
	rm -f $(INTEGRATOR_GDS)
	git describe --always --dirty > $(dir $(INTEGRATOR_GDS))integrator_commit.txt 2>/dev/null || echo unknown > $(dir $(INTEGRATOR_GDS))integrator_commit.txt
	INTEGRATOR_GDS=$(INTEGRATOR_GDS) magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator.tcl < /dev/null
	test -s $(INTEGRATOR_GDS)

layout_integrator_png: layout_integrator
	$(LAYOUT_PYTHON) doc/plot_block.py integrator 640 800

# ----------------------------------------------------------------------------
# Main run: the loop at the typical corner
# ----------------------------------------------------------------------------

# The configuration stops the loop bench after 5 minutes in CI; this copy
# lets one run go on for the hours it needs.
loop: rtl
	sed '/^name    = "loop"/,/^minutes/s/^minutes = .*/minutes = 600/' $(CONFIG) > $(BUILD)/heiss_phase_loop.toml
	signoff sim $(BUILD)/heiss_phase_loop.toml loop --corner tt --samples 0

# ----------------------------------------------------------------------------
# Simulator settings of the long decks against a tight run
# ----------------------------------------------------------------------------

# The first three decisions at tt with the loop decks' settings and again with
# trtol 1 and a 10 ns maximum step. Outside CI; the result is recorded in
# doc/run_record.rst.
ACCURACY := $(BUILD)/signoff/heiss_phase_accuracy

accuracy: rtl
	mkdir -p $(BUILD)
	cp $(CONFIG) $(BUILD)/heiss_phase_accuracy.toml
	printf '\n[[bench]]\nname    = "%s"\ndeck    = "benches/%s.spice"\nminutes = 180\n' \
	    settle settle settle_tight settle_tight >> $(BUILD)/heiss_phase_accuracy.toml
	signoff sim $(BUILD)/heiss_phase_accuracy.toml settle --corner tt --samples 0 & \
	signoff sim $(BUILD)/heiss_phase_accuracy.toml settle_tight --corner tt --samples 0; wait
	$(PYTHON) benches/settle_compare.py $(ACCURACY).sim.settle/spec/settle/tt/run.log \
	    $(ACCURACY).sim.settle_tight/spec/settle_tight/tt/run.log

# ----------------------------------------------------------------------------
# Block benches at the crossed corners
# ----------------------------------------------------------------------------

# Each block's shortest bench that a row judges, at the four corners of
# benches/crossed_corners.toml, added to copies of both configurations. The
# included limits keep their own corners, and --corner runs every row at the
# crossed ones. A missed row makes the target fail after every table is
# printed. Outside CI; the result is recorded in doc/run_record.rst.
CROSSED         := $(BUILD)/crossed
CROSSED_CORNERS := ss_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs
CROSSED_BENCHES := drive sink_rout gm_dc noise startup pd model offset_pump
CROSSED_JOBS    ?= 2

crossed: rtl
	mkdir -p $(CROSSED)
	{ git rev-parse --short HEAD; \
	  test -z "$$(git status --porcelain -- cells benches model signoff)" || echo "with local changes"; \
	} > $(CROSSED)/commit.txt
	cat $(CONFIG) benches/crossed_corners.toml > $(CROSSED)/heiss_phase.toml
	cat signoff/chopper.toml benches/crossed_corners.toml > $(CROSSED)/chopper.toml
	status=0; \
	for bench in $(CROSSED_BENCHES); do \
	    signoff sim $(CROSSED)/heiss_phase.toml $$bench --corner $(CROSSED_CORNERS) \
	        -j $(CROSSED_JOBS) --out $(CROSSED)/$$bench || status=1; \
	done; \
	signoff sim $(CROSSED)/chopper.toml chopper_ron --schematic --corner $(CROSSED_CORNERS) \
	    -j $(CROSSED_JOBS) --out $(CROSSED)/chopper_ron || status=1; \
	echo "crossed corners, commit $$(head -1 $(CROSSED)/commit.txt)"; \
	for bench in $(CROSSED_BENCHES) chopper_ron; do \
	    echo; echo "$$bench"; cat $(CROSSED)/$$bench/spec/table.md || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# The model bench and a .noise sweep of the gm at tt, each on one ngspice
# thread, then doc/datasheet_curve.png and doc/datasheet_noise.png. Outside
# CI; the plot script needs matplotlib (PLOT_PYTHON, README section 4).
DATASHEET   := $(BUILD)/datasheet
PLOT_PYTHON ?= $(PYTHON)

datasheet_plots:
	mkdir -p $(DATASHEET)
	{ git rev-parse --short HEAD; \
	  test -z "$$(git status --porcelain -- cells benches model signoff doc/plot_datasheet.py)" || echo "with local changes"; \
	} > $(DATASHEET)/commit.txt
	cp $(CONFIG) $(BUILD)/heiss_phase_datasheet.toml
	printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.spice"\n' \
	    noise_spectrum noise_spectrum >> $(BUILD)/heiss_phase_datasheet.toml
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(DATASHEET)/model
	signoff sim $(BUILD)/heiss_phase_datasheet.toml noise_spectrum --corner tt -j 1 --out $(DATASHEET)/noise
	OMP_NUM_THREADS=1 $(PLOT_PYTHON) doc/plot_datasheet.py $(DATASHEET) doc

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: rtl layout_chopper layout_gm layout_integrator
	$(PYTHON) -m pytest -q tests
	cat signoff/pending
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config; \
	done

clean:
	rm -rf $(BUILD)
