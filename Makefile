CONFIG := signoff/begif.toml
CROSSINGS := benches/crossings.toml
SIM := signoff sim $(CONFIG)

.PHONY: sim test pytest signoff blocks crossings

# whole filter at typical: power-up tone run and the ac response
sim:
	$(SIM) tone --corner tt
	$(SIM) ac --corner tt
	cp build/signoff/begif.sim.ac/spec/ac/tt/ac_response.png doc/ac_response.png

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# block benches at every corner, and the code step at ss_cold
blocks:
	for corner in tt ss_cold ff_hot; do \
	  $(SIM) ota_op --corner $$corner && $(SIM) ota_ac --corner $$corner || exit 1; \
	done
	$(SIM) codestep --corner ss_cold

# shortest benches at the crossings of the specification's ranges
crossings:
	for corner in ss_hot ff_cold ss_lowrc ff_highrc; do \
	  signoff sim $(CROSSINGS) ota_op --corner $$corner && \
	  signoff sim $(CROSSINGS) ota_ac --corner $$corner && \
	  signoff sim $(CROSSINGS) bandwidth --corner $$corner || exit 1; \
	done
