SHELL := /bin/bash
# found once, when first used
PYTHON312 ?= $(eval PYTHON312 := $$(shell tools/python312))$(PYTHON312)
VENV := .venv
PY := $(VENV)/bin/python
export UV_CACHE_DIR ?= $(CURDIR)/build/uv-cache
export PDK_ROOT ?= /opt/pdk
export TIMEFORMAT = wall %R s, cpu %U s user + %S s system

CELLS := nb_bitlatch_1 nb_readdrv_1 nb_pulsegen_1 nb_wordgate_4 nb_nand2_2 nb_nor2_2 nb_inv_1 nb_inv_4 nb_buf_4 \
	nb_tie_1 nb_tap_1 nb_fill_1
CORNERS := tt ss ff
CONFIGS := nb_cells rf16x8_kit rf16x8

.PHONY: all views venv gds lef extract lib verilog rf block cost test pytest signoff $(addprefix signoff-,$(CONFIGS)) clean

all: views signoff

views: gds lef extract rf block lib verilog

$(VENV)/.done: requirements.lock
	@test -n "$(PYTHON312)" || { echo "make: the environment needs Python 3.12" >&2; exit 1; }
	$(PYTHON312) -m pip install --quiet --disable-pip-version-check uv
	$(PYTHON312) -m uv venv --quiet --allow-existing -p $(PYTHON312) $(VENV)
	$(PYTHON312) -m uv pip install --quiet -p $(PY) -r requirements.lock
	$(PYTHON312) -m uv pip install --quiet -p $(PY) --no-deps ihp-gdsfactory==2.0.1
	$(PYTHON312) -m uv pip install --quiet -p $(PY) --no-deps -e .
	touch $@

venv: $(VENV)/.done

gds: venv
	@echo "== stage layout"
	time $(PY) -m numberbank.layout.build $(CELLS)

lef: extract
	@echo "== stage lef"
	time $(PY) -m numberbank.lef $(CELLS)

extract: gds
	@echo "== stage extract"
	time signoff extract signoff/nb_cells.toml $(CELLS)

lib: extract
	@echo "== stage characterise"
	# the corners run side by side, each with its own workers and run folders
	time { pids=; for corner in $(CORNERS); do $(PY) -m numberbank.characterise --corner $$corner --out build/lib & pids="$$pids $$!"; done; \
	  failed=0; for pid in $$pids; do wait $$pid || failed=1; done; exit $$failed; }

verilog: lib
	@echo "== stage verilog"
	time $(PY) -m numberbank.verilog --lib build/lib/nb_cells_tt.lib --out build/verilog

rf: venv
	@echo "== stage generator"
	time $(PY) -m numberbank.rf --out build/rf

# the flow reads the committed netlist, which signoff's rebuilt compares with the one just generated
block: gds rf
	@echo "== stage route"
	time $(MAKE) -C flow gds

# writes and reads on the extracted block, and their CPU time
COST_CORNERS ?= tt ss
cost: block
	@echo "== stage cost"
	signoff extract signoff/rf16x8.toml
	time { pids=; for corner in $(COST_CORNERS); do $(PY) -m numberbank.rf.cost --corner $$corner & pids="$$pids $$!"; done; \
	  failed=0; for pid in $$pids; do wait $$pid || failed=1; done; exit $$failed; }

pytest: views
	@echo "== stage pytest"
	signoff extract signoff/rf16x8.toml
	time $(PY) -m pytest -q tests

signoff: $(addprefix signoff-,$(CONFIGS))

$(addprefix signoff-,$(CONFIGS)): signoff-%:
	@echo "== stage signoff $*"
	time signoff run signoff/$*.toml

test: pytest signoff

clean:
	rm -rf build
