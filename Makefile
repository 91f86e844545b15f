# klorefbuffer
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
MODEL_CORNERS ?= tt ss_cold ss_hot ff_hot

LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all layout model model-kicks layout-plot test pytest signoff lock kick-plot crossings clean

all: layout model

layout:
	$(LAYOUT_PYTHON) layout/qfg_buffer.py

model: build/model/qfg_buffer.osdi

build/model/qfg_buffer.osdi: model/qfg_buffer.va
	mkdir -p build/model
	openvaf $< -o $@

model-kicks: layout model
	@for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/klorefbuffer.toml model --corner $$corner || exit 1; \
		$(PYTHON) scripts/model_kicks.py build/signoff/klorefbuffer.sim.model/spec/model/$$corner \
			> build/model/kicks_$$corner.txt || exit 1; \
		echo "make: kick train at $$corner"; cat build/model/kicks_$$corner.txt; \
	done

layout-plot: layout
	klayout -zz -r scripts/plot_layout.py -rd gds=build/gds/qfg_buffer.gds -rd png=doc/img/qfg_buffer_layout.png

test: pytest signoff

pytest: model
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

lock:
	signoff lock

kick-plot: layout model
	signoff sim signoff/klorefbuffer.toml top_kick --corner $(CORNER)
	$(PYTHON) scripts/plot_kick.py build/signoff/klorefbuffer.sim.top_kick/spec/top_kick/$(CORNER)/top_kick.raw build/kick_$(CORNER).png

clean:
	rm -rf build

crossings: layout model
	@for bench in bias_startup bandgap_tc bandgap_startup buffer_kick; do \
		$(PYTHON) scripts/crossings.py $$bench || exit 1; \
	done

.PHONY: logic flow trim-table

logic:
	bash scripts/logic_bench.sh

flow:
	bash scripts/flow.sh

trim-table:
	$(PYTHON) scripts/trim_table.py
