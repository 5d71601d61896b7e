yosys -import

set rtl     $::env(CTRL_RTL)
set liberty $::env(CTRL_LIB)
set out     $::env(CTRL_OUT)

# READ
read_liberty -lib $liberty
read_slang $rtl --top cinola_ctrl
hierarchy -check -top cinola_ctrl

# MAP
# The low-power and probe cells need supplies or wells of their own.
set avoid {-dont_use *__lpflow_* -dont_use *__probe*}

synth -top cinola_ctrl -flatten
dfflibmap -liberty $liberty {*}$avoid

# dfflibmap leaves one inverter of PD per flop. Merge them before abc.
opt_merge
abc -liberty $liberty {*}$avoid
opt_clean -purge

# TIE CELLS
# A conb_1 drives only the output hilomap asked for. Its other output gets a
# spare wire so that the SPICE netlist has no open pin.
proc tie_cells {} {
  set list $::env(CTRL_OUT)/tie_cells.txt
  select -write $list t:sky130_fd_sc_hd__conb_1
  set file [open $list]
  set cells [read $file]
  close $file
  file delete $list
  return $cells
}

yosys cd cinola_ctrl

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI
set tie_high [tie_cells]
foreach tie $tie_high {
  add -wire tie_spare_low 1
  connect -port [lindex [split $tie /] end] LO tie_spare_low
}

hilomap -singleton -locell sky130_fd_sc_hd__conb_1 LO
foreach tie [tie_cells] {
  if {$tie ni $tie_high} {
    add -wire tie_spare_high 1
    connect -port [lindex [split $tie /] end] HI tie_spare_high
  }
}

yosys cd ..
select -clear

# CHECK AND WRITE
check -assert
tee -o $out/cinola_ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/cinola_ctrl.v
write_json $out/cinola_ctrl.json
