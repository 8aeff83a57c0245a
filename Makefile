# niplinebuffer build, simulation and sign-off

CONFIG := signoff/niplinebuffer.toml
LIMITS := signoff/niplinebuffer.limits.toml
CORNERS := $(shell sed -n '/^\[\[corner\]\]/,/^name/s/^name = "\(.*\)"/\1/p' $(LIMITS))
CORNER ?= tt_1v20_27c
# One setting of CORNER in the locked limits, such as vdd or temp
corner_value = $(shell awk -v corner='$(CORNER)' '/^name = /{found = ($$3 == "\"" corner "\"")} found && /^$(1) = /{print $$3; exit}' $(LIMITS))
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

SEQ_NETLIST := build/seq/nlb_sleep_seq.sp
BLOCKS := $(addprefix spice/,nlb_bitcell.sp nlb_column.sp nlb_array.sp nlb_dff.sp nlb_indelay.sp nlb_rowdec.sp \
    nlb_write.sp nlb_readout.sp nlb_power.sp) $(SEQ_NETLIST) spice/niplinebuffer.sp
STIMULUS := $(addprefix build/stim/,patterns.inc access.inc power.inc sleep.inc)

.PHONY: all build sim check test nets signoff stimulus crossings column model flow datasheet clean

all: build

build: $(SEQ_NETLIST) $(STIMULUS)

$(SEQ_NETLIST): rtl/nlb_sleep_seq.sv scripts/synth_seq.tcl scripts/netlist_spice.tcl
	tclsh scripts/synth_seq.tcl build/seq

$(STIMULUS) &: benches/stimulus.tcl benches/cycles.tcl
	tclsh benches/stimulus.tcl build/stim

# Committed stimulus files are regenerated here
stimulus:
	tclsh benches/stimulus.tcl benches/stim

# Both pattern halves at one corner
sim:
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) "; then \
	    echo "unknown corner '$(CORNER)'; valid corners: $(CORNERS)" >&2; exit 2; fi
	$(MAKE) build
	signoff sim $(CONFIG) patterns --corner $(CORNER) --at pattern=0,1 --at period_ns=10 \
	    --at vdd=$(call corner_value,vdd)

test:
	tclsh tests/all.tcl

# Every device of the expanded macro on the net it was drawn to
nets: $(SEQ_NETLIST)
	tclsh scripts/check_nets.tcl --top niplinebuffer $(BLOCKS)

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Drawn read column: Magic layout, LVS and extraction, then the kit's DRC
# Magic leaves with status 0 after a script error, so the GDS is checked.
column:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/nlb_column.tcl </dev/null >build/layout/magic.log 2>&1
	test -s build/layout/nlb_column.gds
	signoff extract signoff/column.toml nlb_column
	signoff run signoff/column.toml --only drc

# Picture of the column for the README
doc/nlb_column.png: layout/plot_column.py build/layout/nlb_column.gds
	$(PYTHON_EXE) layout/plot_column.py

# Everything from source, the unit tests, then the whole sign-off of the
# drawn column and of the macro
check: build column test nets
	signoff run signoff/column.toml; column=$$?; \
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; \
	[ $$column -eq 0 ] && exit $$status; exit $$column

# Each block's shortest bench once at the crossed corners, outside CI
CROSSED := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossings.toml)
CROSS_BENCHES ?= register droop slice sleep
crossings: build column
	@for bench in $(CROSS_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $$(echo $(CROSSED) | tr ' ' ,) --samples 0 \
	        --out build/crossings/$$bench -j $${JOBS:-4} || status=1; \
	done; exit $${status:-0}

# Sleep sequencer through the stock ORFS flow, work folders in build/flow
flow:
	tclsh scripts/flow_seq.tcl

# Datasheet and its plots from a finished sign-off run (make check first)
DATASHEET_BUILD ?= build
datasheet:
	python3 scripts/datasheet.py $(DATASHEET_BUILD) --out doc

# Model bench at one corner: block runs fit the model, Icarus runs it on the
# access run and the line traces, and a short macro run checks its access.
# The temperature is set, or else a row's own (85 C) would add a second run.
# TEMP defaults to the corner's.
model: build
	@test -f build/layout/nlb_column.mag || { echo "make model: run make column first" >&2; exit 2; }
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) "; then \
	    echo "unknown corner '$(CORNER)'; valid corners: $(CORNERS)" >&2; exit 2; fi
	temp=$(or $(TEMP),$(call corner_value,temp)); \
	signoff sim $(CONFIG) model --corner $(CORNER) --at temp=$$temp --out build/model; status=$$?; \
	grep -E '^[a-z_0-9]+ = ' build/model/spec/model/$(CORNER)_temp_*/command.log; exit $$status

clean:
	rm -rf build
