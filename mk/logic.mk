# CONTROLLER LOGIC BENCH
.PHONY: logic logic-test

logic:
	$(TCLSH) benches/logic.tcl

logic-test:
	$(TCLSH) tests/run.tcl logic
