# CROSSINGS
# Each block's shortest bench at the supply and temperature crossings, outside CI.
CROSSINGS_OUT := build/crossings
CROSSINGS_BENCHES := startup osc det top freq

.PHONY: crossings

# A miss at some crossing still gets its table, so the table is written before the
# run's own exit status is passed on.
crossings: all
	status=0; \
	signoff sim crossings/cinola_crossings.toml $(CROSSINGS_BENCHES) --out $(CROSSINGS_OUT) -j 6 || status=$$?; \
	$(TCLSH) crossings/table.tcl $(CROSSINGS_OUT) doc/crossings.rst $$(git rev-parse --short HEAD) || exit 1; \
	exit $$status
