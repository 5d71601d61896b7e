# PLACE AND ROUTE
.PHONY: flow flow-test

flow:
	$(TCLSH) flow/ctrl_flow.tcl

flow-test:
	$(TCLSH) tests/run.tcl flow
