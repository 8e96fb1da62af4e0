# ----------------------------------------------------------------------------
# Makefile : views, tests and sign-off of the cutclock library
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
PYTHON312  ?= /root/.pyenv/versions/3.12.1/bin/python3.12
FLOW_HOME  ?= /opt/orfs/flow
WORKERS    ?= $(shell nproc)
export PDK_ROOT PYTHON_EXE FLOW_HOME

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG  := signoff/cutclock.toml

CELLS   := $(patsubst layout/%.mag,%,$(wildcard layout/*.mag))
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)

EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KPEX_VENV := build/venv-kpex
KPEXED    := $(CELLS:%=build/kpex/%.spice)

PLANS   := $(wildcard char/cells/*.tcl)
PLANNED := $(patsubst char/cells/%.tcl,%,$(PLANS))
LIBS    := build/lib/cutclock_typ_1p20V_25C.lib build/lib/cutclock_slow_1p08V_125C.lib

SHEETS   := $(PLANNED:%=build/datasheets/%.md)
PICTURES := $(PLANNED:%=build/datasheets/%.png)
LYP      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

BLOCK_WORK := build/block
BLOCK_RUN  := $(BLOCK_WORK)/results/ihp-sg13g2/capture_control/base

STUDY       := build/clock_study
STUDY_KIT   := build/extracted/sg13g2_buf_4.spice build/extracted/sg13g2_dfrbp_1.spice
FIRST       := benches/clock_study/first_drawing
FIRST_OUT   := $(STUDY)/first_drawing
FIRST_GDS   := $(FIRST_OUT)/cu_clkdrv_first.gds $(FIRST_OUT)/cu_dff4_first.gds
FIRST_SPICE := $(FIRST_GDS:%.gds=%.spice)

.PHONY: all views gds lef char step datasheets block venv kpex study update test signoff corners lvs rows extraction area check clean
.DELETE_ON_ERROR:

# ============================================================================
# Entry points
# ============================================================================

all: views char datasheets block signoff

# Each step is timed, so that CI's log gives the run time of every step
CHECK_STEPS := views char datasheets block kpex test signoff corners lvs rows extraction area

check:
	@for step in $(CHECK_STEPS); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || exit 1; \
	    echo "check: $$step in $$(( $$(date +%s) - start )) s"; \
	done

# ============================================================================
# Views
# ============================================================================

views: gds lef

gds: $(GDS)

lef: $(LEF)

# Magic prints pages of set-up messages, so its output goes to a log that is
# shown only when the script fails.
build/gds/%.gds: layout/%.mag magic/gds.tcl magic/cell.tcl
	@mkdir -p build/log
	@echo "gds  $*"
	@CELL=$* $(MAGIC) magic/gds.tcl > build/log/gds.$*.log 2>&1 \
	    || (tail -20 build/log/gds.$*.log; exit 1)

build/lef/%.lef: layout/%.mag magic/lef.tcl magic/cell.tcl
	@mkdir -p build/log
	@echo "lef  $*"
	@CELL=$* $(MAGIC) magic/lef.tcl > build/log/lef.$*.log 2>&1 \
	    || (tail -20 build/log/lef.$*.log; exit 1)

# ============================================================================
# Second extraction
# ============================================================================

# klayout-pex needs Python 3.12, which the machine keeps under pyenv and off
# PATH. HOME is empty, so that no user setting reaches pip.
venv: $(KPEX_VENV)/done

$(KPEX_VENV)/done:
	@mkdir -p build/log
	@echo "venv  klayout-pex"
	@rm -rf $(KPEX_VENV)
	@test -x $(PYTHON312) || (echo "no Python 3.12 at $(PYTHON312), give PYTHON312"; exit 1)
	@home=$$(mktemp -d) && \
	    env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$$home $(PYTHON312) -m venv $(KPEX_VENV) \
	        > build/log/venv-kpex.log 2>&1 && \
	    env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$$home $(KPEX_VENV)/bin/pip install \
	        klayout-pex==0.6.12 >> build/log/venv-kpex.log 2>&1 \
	    || (tail -20 build/log/venv-kpex.log; exit 1)
	@touch $@

# Each run takes one thread, and as many run at once as there are workers
kpex: $(KPEX_VENV)/done
	@$(MAKE) --no-print-directory -j $(WORKERS) $(KPEXED)

build/kpex/%.spice: build/gds/%.gds cells/%.cdl extract/kpex.tcl $(KPEX_VENV)/done
	@tclsh extract/kpex.tcl $*

# ============================================================================
# Characterisation
# ============================================================================

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	@mkdir -p build/log
	@echo "extract  $*"
	@signoff extract $(CONFIG) $* > build/log/extract.$*.log 2>&1 \
	    || (tail -20 build/log/extract.$*.log; exit 1)

# One run writes both Liberty files and the Verilog models
char: build/char/done

build/char/done: $(PLANNED:%=build/extracted/%.spice) $(PLANNED:%=lef/%.lef) \
                 $(PLANS) $(wildcard char/*.tcl)
	tclsh char/char.tcl -workers $(WORKERS)
	@touch $@

# Not part of check: it characterises the library twice, with the chosen
# largest steps and with every one halved. Its report is committed beside
# its script.
step: $(PLANNED:%=build/extracted/%.spice) $(PLANNED:%=lef/%.lef)
	tclsh char/step_convergence.tcl -workers $(WORKERS)
	cp build/step/step_convergence.txt char/

# ============================================================================
# Datasheets
# ============================================================================

# The pages read the committed Liberty files and LEF, which [[rebuilt]]
# holds equal to the built ones, and name the last commit of the
# characterisation's inputs. That commit is no file, so the pages are
# written on every call.
datasheets: $(PICTURES)
	@tclsh char/datasheet.tcl -out build/datasheets $(PLANNED)

build/datasheets/%.png: build/gds/%.gds char/datasheet_picture.py
	@mkdir -p build/datasheets build/log
	@echo "picture  $*"
	@$(PYTHON_EXE) char/datasheet_picture.py $* $< $(LYP) $@ > build/log/picture.$*.log 2>&1 \
	    || (tail -20 build/log/picture.$*.log; exit 1)

# ============================================================================
# Routed block
# ============================================================================

# The flow keeps its own state under build/block, so a changed input starts it
# afresh. TMPDIR is short because Yosys's abc can hang under a long one.
block: $(BLOCK_WORK)/done

$(BLOCK_WORK)/done: $(wildcard block/*) $(wildcard lef/*.lef) $(wildcard lib/*.lib) $(GDS)
	@mkdir -p build/log
	@echo "block  capture_control on $(WORKERS) cores"
	@rm -rf $(BLOCK_WORK)
	@start=$$(date +%s); \
	TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
	    NUM_CORES=$(WORKERS) > build/log/block.log 2>&1 \
	    || (tail -40 build/log/block.log; exit 1); \
	echo "block  finished in $$(( $$(date +%s) - start )) s"
	@test -s $(BLOCK_RUN)/6_final.gds && test -s $(BLOCK_RUN)/6_final.odb
	@touch $@

# ============================================================================
# Clock study
# ============================================================================

# The kit's buffer and flip-flop, extracted as signoff extracts them, are
# the kit side of the study's clock-to-Q bench
build/extracted/sg13g2_%.spice:
	@mkdir -p build/log
	@echo "extract  sg13g2_$*"
	@signoff extract $(CONFIG) sg13g2_$* > build/log/extract.sg13g2_$*.log 2>&1 \
	    || (tail -20 build/log/extract.sg13g2_$*.log; exit 1)

# The study's extracted group holds cu_clkdrv_x4 as drawn at commit 480be74
# and cu_dff4_mb as first drawn. Both drawings are study inputs under names
# of their own and no cells of the library, so they are extracted with a
# configuration of their own.
$(FIRST_GDS): $(FIRST_OUT)/%.gds: $(FIRST)/%.mag magic/gds.tcl magic/cell.tcl
	@mkdir -p build/log
	@echo "gds  $*"
	@CELL=$* LAYOUT=$(FIRST) GDS=$@ $(MAGIC) magic/gds.tcl \
	    > build/log/gds.$*.log 2>&1 \
	    || (tail -20 build/log/gds.$*.log; exit 1)

$(FIRST_SPICE): $(FIRST_OUT)/%.spice: $(FIRST_OUT)/%.gds $(FIRST)/%.cdl $(FIRST)/first_drawing.toml
	@mkdir -p build/log
	@echo "extract  $*"
	@signoff extract $(FIRST)/first_drawing.toml $* --to $(FIRST_OUT) \
	    > build/log/extract.$*.log 2>&1 \
	    || (tail -20 build/log/extract.$*.log; exit 1)

# Not part of check: the whole study takes about 11 minutes on 8 workers.
# Its two reports are committed beside its scripts.
study: $(FIRST_SPICE) $(STUDY_KIT)
	tclsh benches/clock_study/wiring.tcl
	tclsh benches/clock_study/study.tcl -workers $(WORKERS)
	cp $(STUDY)/wiring.txt $(STUDY)/results.txt benches/clock_study/

# ============================================================================
# Committed copies
# ============================================================================

# [[rebuilt]] compares every copy with the built one. The datasheets are
# written after the Liberty files are copied, as they read the copies.
update: views char
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(PLANNED:%=build/verilog/%.v) verilog/
	@$(MAKE) --no-print-directory datasheets
	cp $(SHEETS) $(PICTURES) doc/datasheets/

# ============================================================================
# Checks
# ============================================================================

# The tests simulate every cell's netlists of both extractors, characterised
# or not, the clock study's drawn group, and the kit's buffer and flip-flop
# of the kit group bench
test: $(EXTRACTED) $(KPEXED) $(FIRST_SPICE) $(STUDY_KIT)
	tclsh tests/run.tcl

signoff: views char datasheets block
	signoff run $(CONFIG)

# The race bench of the group at the six corners of the clock study, which
# have no Liberty files and so stand in a configuration of their own
corners: views
	signoff run signoff/corners.toml

# Both read the report of the signoff run before them
lvs:
	tclsh check/lvs_two_way.tcl $(CELLS)

rows:
	tclsh check/pending_rows.tcl

extraction: $(EXTRACTED) $(KPEXED)
	tclsh check/extraction_compare.tcl $(CELLS)

# The goals that signoff judges on the GDS box, judged on the LEF SIZE
area:
	tclsh check/cell_area.tcl cu_dff4_mb

clean:
	rm -rf build
