set_dont_touch [get_cells {clock_stop clock_gate}]
