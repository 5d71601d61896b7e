TCLSH ?= tclsh

.PHONY: test-meas
test-meas:
	$(TCLSH) tests/run.tcl meas
