CONFIG := signoff/begif.toml
CONFIG6 := signoff/begif6.toml
CROSSINGS := benches/crossings.toml
SIM := signoff sim $(CONFIG)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ota capbank cmfb integrator
JOBS ?= 4

.PHONY: sim test pytest signoff blocks crossings layout layout-plot datasheet-plots drift mismatch twotone

# whole filter at typical: power-up tone run, the ac response and both modes,
# the three runs side by side
sim: layout
	status=0; \
	$(SIM) tone --corner tt & tone=$$!; \
	$(SIM) ac --corner tt & ac=$$!; \
	signoff sim $(CONFIG6) ac6 --corner tt & sixth=$$!; \
	wait $$tone || status=1; wait $$ac || status=1; wait $$sixth || status=1; exit $$status
	cp build/signoff/begif.sim.ac/spec/ac/tt/ac_response.png doc/ac_response.png
	cp build/signoff/begif6.sim.ac6/spec/ac6/tt/modes_response.png doc/modes_response.png

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# the integrator is assembled from the gds of its blocks, so they go first
layout:
	mkdir -p build/layout
	for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.gds; \
	  $(MAGIC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 </dev/null; \
	  test -s build/layout/$$cell.gds || { echo "layout/$$cell.tcl wrote no gds, see build/layout/$$cell.log"; exit 1; }; \
	done

# the integrator first, then both modes side by side, each with its log under
# build/logs. Six and three workers for the benches and six ngspice slots
# for the command benches (begif/ngspice.py) keep the whole-filter runs,
# about 1.2 GB each, inside the machine's memory. signoff shares a
# configuration's workers among its faults, so six give each of the two
# faults of signoff/begif.toml three, one for each corner
signoff: layout
	mkdir -p build/logs
	status=0; signoff run signoff/integrator.toml || status=1; \
	signoff run -j 3 $(CONFIG6) > build/logs/begif6.log 2>&1 & sixth=$$!; \
	signoff run -j 6 $(CONFIG) || status=1; \
	wait $$sixth || status=1; cat build/logs/begif6.log; exit $$status

# block benches at every corner, and the code step at ss_cold
blocks:
	for corner in tt ss_cold ff_hot; do \
	  $(SIM) ota_op --corner $$corner && $(SIM) ota_ac --corner $$corner || exit 1; \
	done
	$(SIM) codestep --corner ss_cold

# shortest benches at the crossings of the specification's ranges
crossings:
	for corner in ss_hot ff_cold ss_lowrc ff_highrc ff_cold_highrc ss_hot_lowrc; do \
	  signoff sim $(CROSSINGS) ota_op --corner $$corner && \
	  signoff sim $(CROSSINGS) ota_ac --corner $$corner && \
	  signoff sim $(CROSSINGS) bandwidth --corner $$corner || exit 1; \
	done

# picture of the drawn integrator for the README and the datasheet
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/integrator.gds doc/integrator_layout.png

# datasheet plots: trim and model from the last whole sign-off run (make signoff),
# and the transistors' centre against code from the codes bench at every corner
datasheet-plots: layout
	$(SIM) codes
	python3 -m begif.plot build/signoff/begif/spec build/signoff/begif.sim.codes/spec doc

# a trim at 27 C read at -40 and 85 C, on the model and the transistors
drift: layout
	for corner in tt_cold tt_hot; do \
	  signoff sim benches/drift.toml model codes --corner $$corner --out build/drift/$$corner || exit 1; \
	done

# the trim search by two-tone transients at every corner, as the baseband runs it
twotone: layout
	for corner in tt ss_cold ff_hot; do \
	  $(SIM) twotone --corner $$corner --out build/twotone/$$corner || exit 1; \
	done

# supply rejection over 60 mismatch samples of a draw other than the sign-off run's
mismatch: layout
	-signoff sim $(CONFIG) psrr --corner tt --samples 60 --seed 1070 -j $(JOBS) --out build/mismatch
	python3 -m begif.mismatch build/mismatch/spec/values.csv

