# ----------------------------------------------------------------------------
# Makefile : views, tests and sign-off of the cutclock library
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
export PDK_ROOT PYTHON_EXE

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG  := signoff/cutclock.toml

CELLS   := $(patsubst layout/%.mag,%,$(wildcard layout/*.mag))
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)

.PHONY: all views gds lef update test signoff lvs check clean
.DELETE_ON_ERROR:

# ============================================================================
# Entry points
# ============================================================================

all: views signoff

check: views test signoff lvs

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

# Committed copies, which [[rebuilt]] compares with the built ones
update: views
	cp $(LEF) lef/

# ============================================================================
# Checks
# ============================================================================

test:
	tclsh tests/run.tcl

signoff: views
	signoff run $(CONFIG)

# Reads the report of the signoff run before it
lvs:
	tclsh check/lvs_two_way.tcl $(CELLS)

clean:
	rm -rf build
