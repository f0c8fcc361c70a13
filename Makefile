# clivern: the designer's verbs. Everything built goes to build/ (never committed).
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)
CONFIG     := signoff/clivern.toml

.PHONY: all netlists rtl python test test-all signoff sim conv clean enc flow layout pex pex-bias crossings pictures

all: netlists rtl layout pex

# Leaf schematics to SPICE. xschem wants a $HOME/.xschem of its own and the IHP kit named in PDK.
netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o ../build/xschem $(notdir $<) >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -n MISSING $@ || { echo "$@: a symbol is missing (is PDK=ihp-sg13g2?)"; exit 1; }

# The drawn blocks, one Magic script each with the kit's device generators, run in order in build/layout: the stage
# and its array (vdl_stage, vdl_array), the input buffer, the bias, then the core that places the three and wires
# them (it reads their .mag files). Started clean, as Magic would read old .mag files.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN      := vdl_array tdc_inbuf tdc_bias tdc_core
layout: build/layout/tdc_core.gds
build/layout/tdc_core.gds: $(DRAWN:%=layout/%.tcl)
	@rm -rf build/layout && mkdir -p build/layout
	@cd build/layout && for cell in $(DRAWN); do \
	  echo "magic ../../layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl </dev/null >$$cell.log 2>&1 || { tail -20 $$cell.log; exit 1; }; \
	  test -s $$cell.gds || { echo "magic wrote no $$cell.gds (see build/layout/$$cell.log)"; exit 1; }; \
	done
	@test -s build/layout/vdl_stage.gds || { echo "magic wrote no vdl_stage.gds"; exit 1; }

# The docs' pictures of the drawn stage, array, bias and core (committed PNGs; not part of CI)
pictures: layout
	$${PYTHON_EXE:-python3} layout/pictures.py build/layout docs

# The drawn cells' simulation netlists: the sign-off's extraction (Magic, matched to the schematic), then each
# device's fingers joined (clivern.pex; the bias's devices named and sized as on its sheet, for bias_op's probes).
# The array's and the core's netlists keep the resistance of the rails and bias lines: Magic's RC extraction
# (parasitics = "rc" in layout/extract.toml, about 90 s and 2 minutes) reduced by clivern.rails to a ladder between
# the stages, every other net one node (review W1), made sparse within 1 % of every effective resistance (review
# W7); it prints the resistor count, the largest change, and each rail's resistance from its pin to the stages.
PEX := vdl_stage tdc_inbuf tdc_bias vdl_array tdc_core
pex: $(PEX:%=build/pex/%.spice)
build/pex/vdl_stage.spice build/pex/tdc_inbuf.spice: build/pex/%.spice: build/layout/tdc_core.gds $(NETLISTS) clivern/pex.py spice/vdl_stage.spice
	signoff extract layout/extract.toml $*
	python3 -m clivern.pex build/extracted/$*.spice $@
build/pex/tdc_bias.spice: build/layout/tdc_core.gds $(NETLISTS) clivern/pex.py
	signoff extract layout/extract.toml tdc_bias
	python3 -m clivern.pex build/extracted/tdc_bias.spice $@ --names build/xschem/tdc_bias.spice
build/pex/vdl_array.spice build/pex/tdc_core.spice: build/pex/%.spice: build/layout/tdc_core.gds $(NETLISTS) clivern/pex.py clivern/rails.py $(wildcard spice/*.spice)
	signoff extract layout/extract.toml $*
	python3 -m clivern.rails build/extracted/$*.spice $@

# tdc_bias alone, over everything else as built, for a planted fault that patches only its sheet and drawing
# (signoff/clivern.toml's [[fault]] builds): its netlist (remade whatever the copy's file times say), its drawing
# (layout/tdc_bias.tcl reads no other cell) and its extraction, about 10 s where `make netlists layout pex` redraws
# and extracts every cell. tdc_core's drawing and extraction are left as they were: only clivern_array reads them.
pex-bias:
	$(MAKE) -B build/xschem/tdc_bias.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tdc_bias.tcl </dev/null >tdc_bias.log 2>&1 || { tail -20 tdc_bias.log; exit 1; }
	@test -s build/layout/tdc_bias.gds || { echo "magic wrote no tdc_bias.gds"; exit 1; }
	signoff extract layout/extract.toml tdc_bias
	python3 -m clivern.pex build/extracted/tdc_bias.spice build/pex/tdc_bias.spice --names build/xschem/tdc_bias.spice

# The encoder compiled for Icarus; the cosim wrapper (first, for its timescale) is what d_cosim loads.
rtl: build/rtl/tdc_enc.vvp build/rtl/tdc_enc_cosim.vvp
build/rtl/tdc_enc.vvp: rtl/tdc_enc.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<
build/rtl/tdc_enc_cosim.vvp: benches/tdc_enc_cosim.sv rtl/tdc_enc.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s tdc_enc_cosim -o $@ $^

# The encoder's logic in Icarus: self-checking bench and reset test (prints failures and x_outputs).
enc:
	python3 -m benches.enc

# The encoder through the kit's stock OpenROAD flow to routing, then its slack and violations (flow/).
flow:
	bash flow/flow.sh

python:
	python3 -m pip install -q -e .

test:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# The README's test command: pytest, then the sign-off, whole, on each configuration in signoff/;
# the pending list is printed first. Only a last line SIGNOFF PASS is signed off. clivern's sign-off (the
# longest: over 100 minutes of wall time on 8 cores, docs/failures.md F49) prints as it runs; the other
# configurations run beside it (clivern_array about 10 minutes, most of it single-thread DRC, LVS and extraction),
# each into build/test-all/NAME.log, printed whole after clivern's, in turn. Every configuration is run to its end, and any that fails fails the command (docs/failures.md F49).
OTHERS := $(filter-out signoff/clivern.toml %.limits.toml,$(wildcard signoff/*.toml))
test-all: all
	python3 -m pytest -q tests
	@echo "== signoff/pending: rows, cells and faults not met or not built yet =="; cat signoff/pending
	@rm -rf build/test-all && mkdir -p build/test-all; pids=(); \
	for config in $(OTHERS); do signoff run $$config > build/test-all/$$(basename $$config .toml).log 2>&1 & pids+=($$!); done; \
	status=0; signoff run $(CONFIG) || status=1; \
	for config in $(OTHERS); do wait $${pids[0]} || status=1; pids=("$${pids[@]:1}"); \
	  echo "== signoff run $$config (run beside clivern's; its log, build/test-all/$$(basename $$config .toml).log) =="; \
	  cat build/test-all/$$(basename $$config .toml).log; done; \
	exit $$status

# One bench at typical while designing: make sim BENCH=lsb
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner tt

# Each block's shortest bench at the crossings, outside CI (specification, The sign-off check; architecture,
# Corners): one signoff sim at a time, at most two ngspice runs at once, fixed seeds. Every run goes on whatever
# it gives (a failure is a result); its console, exit status and seconds stay beside its out folder, and
# crossings/report.py writes docs/crossings.md from them. Its configuration lives outside signoff/, which CI runs.
CROSS_CONFIG  := crossings/clivern_crossings.toml
CROSS_CORNERS := tt ss_hv_cold ff_lv_hot sf_tt fs_tt ff_pass_wcs ss_pass_bcs
CROSS_BENCHES := bias_op inbuf cell arb_dev kick
crossings: netlists layout pex
	@rm -rf build/crossings && mkdir -p build/crossings && date +%s > build/crossings/start
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	  run=build/crossings/$${bench}_$${corner}; t0=$$(date +%s); \
	  echo "signoff sim $(CROSS_CONFIG) $$bench --corner $$corner -j 2 --out $$run"; \
	  signoff sim $(CROSS_CONFIG) $$bench --corner $$corner -j 2 --out $$run > $$run.log 2>&1; \
	  echo $$? > $$run.rc; echo $$(( $$(date +%s) - t0 )) > $$run.seconds; \
	  grep '^row ' $$run.log | sed 's/^/    /' || true; \
	done; done
	@date +%s > build/crossings/end
	python3 crossings/report.py

clean:
	rm -rf build
