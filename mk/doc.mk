# DATASHEET TABLE
# Written from the last sign-off run of signoff/cinola.toml; RUN names that run in the table.
DATASHEET_VALUES ?= build/signoff/cinola/spec/values.csv
RUN ?= the sign-off run in $(dir $(DATASHEET_VALUES))

.PHONY: datasheet-table

datasheet-table:
	$(TCLSH) doc/tables/datasheet.tcl $(DATASHEET_VALUES) doc/tables/datasheet_values.rst "$(RUN)"
