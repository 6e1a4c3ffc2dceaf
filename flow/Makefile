# make -C flow: the register file placed and routed from the library's LEF
ROOT := $(abspath ..)
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
TOP ?= rf16x8
OUT ?= $(ROOT)/build/$(TOP)
PERIPHERY_ROWS ?= 4
CORE_SITES ?= 128
THREADS ?= $(shell nproc)

CELLS := nb_bitlatch_1 nb_readdrv_1 nb_pulsegen_1 nb_wordgate_4 nb_nand2_2 nb_nor2_2 nb_inv_1 nb_inv_4 nb_buf_4 \
	nb_tie_1 nb_tap_1 nb_fill_1
TECH_LEF := $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LIB_LEFS := $(ROOT)/lef/nb_site.lef $(foreach cell,$(CELLS),$(ROOT)/lef/$(cell).lef)
CELL_GDS := $(foreach cell,$(CELLS),$(ROOT)/build/gds/$(cell).gds)
MAP := $(KIT)/libs.tech/klayout/tech/sg13g2.map

export TECH_LEF LIB_LEFS TOP OUT PERIPHERY_ROWS CORE_SITES THREADS
export ABSTRACT := $(ROOT)/build/rf/$(TOP).lef
export NETLIST := $(ROOT)/rf/$(TOP).v
export ARRAY := $(ROOT)/rf/$(TOP)_array.tcl
ROUTED := $(OUT)/6_final.odb $(OUT)/6_final.def $(OUT)/6_final.v $(ABSTRACT)

.PHONY: all route gds picture clean
.DELETE_ON_ERROR:

all: gds

route: $(OUT)/6_final.odb

# make knows only the database as a target, so the recipe removes the other outputs itself, those of an earlier
# route before it starts and its own when it fails
$(OUT)/6_final.odb: rf.tcl route_drc.tcl $(NETLIST) $(ARRAY) $(LIB_LEFS)
	mkdir -p $(OUT) $(dir $(ABSTRACT))
	rm -f $(ROUTED)
	openroad -exit -no_init -log $(OUT)/route.log rf.tcl > $(OUT)/route.out 2>&1 || { rm -f $(ROUTED); tail -20 $(OUT)/route.out; exit 1; }

gds: $(OUT)/6_final.gds

$(OUT)/6_final.gds: $(OUT)/6_final.odb merge.py $(CELL_GDS)
	klayout -zz -r merge.py -rd design=$(OUT)/6_final.def -rd lefs="$(TECH_LEF) $(LIB_LEFS)" \
	  -rd gds="$(CELL_GDS)" -rd map=$(MAP) -rd out=$@

picture: $(OUT)/6_final.gds picture.py
	klayout -zz -r picture.py -rd gds=$< -rd out=$(ROOT)/doc/$(TOP).png

clean:
	rm -rf $(OUT)
