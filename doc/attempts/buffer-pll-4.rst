Attempt 4 on the PLL pins at the low ends: ideal sources beside the loads
==========================================================================

Rows: range_iref_pll and range_coil_pll, against buffer_oxide (see attempt 1).

Cause taken up: at ss_cold with IREF 25 % high the outputs sit at 0.25 to
0.73 V (osc circuit, highest code), because each load resistor carries half the
tail at DC; the driven gate's peak against that low drain is the stress.
Current sources beside the load resistors carry part of the DC, so the outputs
stay up while the resistors still set the swing.

Tried: attempt 1's input network (no CN, 4.2 pF coupling, 450 um pair) with
ideal current sources from VDD to each output, following IREF, at a fraction of
that side's DC; then with 1 mA more tail (also following IREF).

Runs: the oscillator circuit (benches/osc.sp's fixture, extracted core, bias and
detector) with the buffer's netlist changed by hand and not kept, one
`signoff sim` each: the PLL figure (Fourier amplitude at the pin, last 100 ns)
at the lowest code at ff_hot, and the pair's worst gate-to-drain or
gate-to-source voltage at the highest code at ss_cold with Q 45, IREF 25 % high
and 0.1 ohm of loop wiring. The unchanged buffer reads 78.6 mV and 1.80 V there.

Reached: sources at 50 % of the DC, 96.1 mV with IREF 15 uA and 115.1 mV with
Q 20, the pair at 1.88 V; with 1 mA more tail, 107.6 mV and 1.95 V. With
1 mA more tail and the sources at 70 % the pair read 1.76 V; at 80 % the PLL
figure was 109.5 mV (the two ends were not run at the same fraction).

Not a circuit: ideal sources have no headroom. Attempt 5 puts transistors in
their place.
