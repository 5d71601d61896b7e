TCLSH ?= tclsh

.PHONY: test-meas
test-meas:
	$(TCLSH) tests/run.tcl meas

# DETECTOR OVER THE CODES
# The reading in the oscillator at every amplitude code and corner, outside CI.
DETECTOR_CODES := $(shell seq -s, 0 15)

.PHONY: detector-codes
detector-codes: all
	signoff sim signoff/cinola.toml det_place --corner tt,ss_cold,ff_hot --at place_code=$(DETECTOR_CODES) \
	  -j $(SIGNOFF_JOBS) --out build/detector_codes
