Cinola datasheet
================

Cinola is a SKY130 hard macro that makes an off-die sensing coil the inductor of a
500 MHz Colpitts oscillator. A spin sample near the coil changes its inductance, and
the carrier moves by minus one half of the relative change, so an off-chip PLL that
tracks the carrier reads the spin signal. The core runs at the least bias that starts
it with margin, g_m,min = R C1 C2 omega^2 times the start-up margin, and the
amplitude code raises the bias current above that. The tank amplitude, and with it
the RF field B1 at the sample, therefore follows the code.

Between scans the macro is powered down with PD high. When PD falls, the controller
releases the comparator, enables the bias one clock later, waits for the oscillation
to build up, checks the amplitude with the peak detector and comparator, and raises
READY. If the tank never oscillates
(an open coil), TIMEOUT rises 1 us after the release instead.

Typical use:

- Set FTRIM[5:0] once at test, at 27 C, 1.8 V and ACODE 0, to the code that puts the
  carrier nearest 500 MHz, and hold it. The benches trim so, and the frequency rows
  are judged at ACODE 0.
- Set ACODE[3:0] for the amplitude the sample needs. Code 0 is the lowest power.
- Hold PD high while VDD ramps; PD is the controller's reset. Its flip-flops have no
  power-on reset: if READY starts high, for example, the clock stops and the tank
  may never be enabled.
- Release PD with CLK running. Read the carrier at OUTP and OUTN once READY is high.
- Raise PD between scans. The clock may keep running.
- The macro sinks the IREF current in power-down as well; switch the reference off
  with PD. powerdown_current is the current from VDD alone: the pd bench keeps 20 uA
  in IREF from a source of its own, and with the reference off VDD draws the same,
  1.784 uA at ff_hot against 1.785 uA with it on (``signoff sim signoff/cinola.toml
  pd --corner ff_hot``, with and without ``--at iref=0``, drawn blocks extracted).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V supply and ground
   * - LG, LR
     - analog
     - coil terminals (gate side and return)
   * - IREF
     - analog in
     - 20 uA reference current sunk into the pin
   * - ACODE[3:0]
     - digital in
     - amplitude code, 0 (lowest bias) to 15
   * - FTRIM[5:0]
     - digital in
     - frequency trim code, set once at test
   * - VTHN, VTHP
     - analog in
     - detector reference (0.6 VDD) and threshold (VTHN + 100 mV)
   * - CLK
     - digital in
     - 50 MHz controller clock
   * - PD
     - digital in
     - power-down, asynchronous, high in sleep
   * - OUTP, OUTN
     - analog out
     - buffered carrier to the PLL input (AC-coupled 50 ohm load; either pin may
       be left unterminated)
   * - READY
     - digital out
     - amplitude settled after wake-up, held until PD
   * - TIMEOUT
     - digital out
     - no oscillation within 50 clock cycles of the PD release

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - IREF
     - 15
     - 20
     - 25
     - uA
   * - Coil inductance
     - 9
     - 10
     - 11
     - nH
   * - Coil Q at 500 MHz
     - 20
     - 30
     - 45
     -
   * - CLK frequency
     - 45
     - 50
     - 55
     - MHz

Locked rows hold at the typical IREF and coil. The ends of the IREF and coil ranges
are run as the project's own rows: device stress at IREF 25 % high and Q 45, wake-up
and PLL swing at IREF 25 % low and at Q 20.

With IREF at 15 uA and a coil of Q 20 together, use ACODE 3 or above. At that point
and ff_hot, codes 0 to 2 settle below the comparator's trip and end in TIMEOUT,
while code 3 wakes in 371 ns with 108.2 mV at the pins (top, extracted, one run
each; tt and ss_cold wake at code 0, doc/notes/operating-range.rst).

Electrical characteristics
--------------------------

The table is generated from the sign-off run's values (doc/tables/datasheet.tcl).
Min and max are taken over the corners tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot
(ff, 1.98 V, 125 C) and over each row's own conditions and mismatch samples. Typ is
the tt value, or the mean of the tt samples. Rows named in the specification's
limits file are defined there. The figures come from these netlists:

- extracted: cinola_core, cinola_bias and cinola_det are simulated as their Magic
  extractions (capacitance only) with the tank-loop and gate resistance that the
  layout script computes added in the benches;
- schematic: cinola_cmp and cinola_buf, with estimated wire loads;
- kit cells: the controller, mapped from its RTL to sky130_fd_sc_hd and simulated
  with the kit's transistor-level cells;
- model: model_spin and model_frequency come from the Verilog-A model fitted to the
  extracted core at each corner;
- RTL and routed netlist: logic_bench, logic_reset and the flow rows.

sign-off labels the whole-circuit runs "schematic" because two blocks stay schematic.

The table below was generated from the CI run of commit 22d0d6c (``bash .ci/run`` on
a fresh clone, empty HOME, 36.3 minutes on 8 cores). A sampled row judged by a
statistic gives the mean less three sigma as Min, the mean as Typ and the mean plus
three sigma as Max.
Its last column names the netlist of each row: extracted (the drawn
blocks extracted, the rest as listed above), model, RTL (Icarus) or routed (the
controller after the OpenROAD flow).

.. include:: tables/datasheet_values.rst

Notes on the table:

- supply_current: the supply bench of the table's run took its trim at ACODE 15
  (11.72 mA at tt). It now takes it at ACODE 0, as the macro is trimmed, and holds
  it at ACODE 15: 11.70 mA at tt, trim code 23 against 24 (``signoff sim
  signoff/cinola.toml supply --corner tt``, drawn blocks extracted).
- frequency_noise is an estimate from .noise and the tank formula, because ngspice
  has no periodic noise analysis. It is a stretch row.
- amplitude_ratio (a stretch row) is missed. The highest code was bounded so that
  every device stays within its oxide rating at Q 45 and IREF 25 % high.
- The range rows are judged at ss_cold and ff_hot. The PLL pins swing least at
  ss_cold with IREF 15 uA, where the buffer's tail mirror works in triode
  (doc/notes/operating-range.rst).
- buffer_ring kicks OUTN with the coil open, with OUTN terminated and left open
  (doc/notes/buffer-cross-coupling.rst).
- dead_tank_flag and live_tank_flag are the same trip amplitude over 16 samples,
  judged against a floor and a ceiling.
- The detector reads DETP - DETN = 0.66 times the tank amplitude, LG's peak about
  its mean. detector_error reads 130 to 150 ns after EN, the detector_settled rows
  1.43 to 1.53 us after a first enable from power-down, and their sampled rows hold
  the mean less and plus three sigma. detector_in_place reads the detector in the
  oscillator at the lowest and highest codes; ``make detector-codes`` runs every
  code (doc/notes/detector-settled-reading.rst).
- The carrier against supply is no longer a straight line: at tt, 27 C, the lowest
  code and trim code 30 it sits 94 ppm high at 1.62 V and 101 ppm high at 1.98 V
  against 1.8 V, with its least between 1.71 and 1.8 V (carrier curve below,
  transistor level with the drawn blocks extracted). The local pushing is about
  -0.5 ppm/mV below 1.71 V and +0.6 ppm/mV above 1.8 V, and the least-squares slope
  over the range is 0.06 ppm/mV. The earlier buffer, whose gates followed
  LR, gave a straight 2.43 ppm/mV on the same bench.

Device stress
-------------

The stress rows (trim_switch_oxide, trim_switch_junction, core_oxide, buffer_oxide,
detector_oxide) are judged at the highest code with a coil of Q 45, IREF 25 % high
and the least loop wiring (0.1 ohm), where the amplitude is largest. The trim
switches are 5 V devices (nfet_g5v0d10v5, 5.0 V limit); M1, the buffer input pair and
the detector's peak follower are 1.8 V devices (1.98 V limit).

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - cinola_core
     - 221,890
     - Magic layout (layout/cinola_core.tcl)
   * - cinola_bias
     - 38,857
     - Magic layout (layout/cinola_bias.tcl)
   * - cinola_det
     - 24,300
     - Magic layout (layout/cinola_det.tcl)
   * - cinola_ctrl
     - 578 (cells)
     - Yosys mapping to sky130_fd_sc_hd (build/ctrl/cinola_ctrl.stat)

cinola_cmp and cinola_buf are not drawn. Their figures come from their schematics
with estimated wire loads.

Verilog-A model
---------------

model/cinola_core.va is the core as the coil sees it: a one-port across LG and LR
whose conductance and capacitance both move with the tank amplitude A,

- g(A) = g_small + g_3 A^2 (M1's negative conductance through the C1 C2 divider,
  taken back up by its third-order term until it meets the coil's loss),
- c(A) = c_small + c_3 A^2 (CF, C1 in series with C2, M1, the trim bank, pads and
  loads, with M1's capacitances averaged over the swing).

The model bench (benches/model.tcl) fits it at every corner. An .ac of the extracted
core and bias at codes 0 and 15 gives g_small and c_small at the carrier, and
transients at the same codes give the settled amplitude and carrier, from which g_3
and c_3 follow. Between the two codes the small-signal terms are linear in the bias
current and the third-order terms follow a power of it. model_frequency compares the
model's carrier with the transistors' at code 7, which the fit never sees, at trim
code 32. model_spin steps the spin sample through 41 points over five linewidths
each side of the B0 resonance at the lowest code, with a Lorentzian dispersion of
peak 0.02, so the largest eta chi' is 0.005 (a 2.5 MHz peak-to-peak shift), and
compares the model's delta_f with -(1/2) f eta chi'.

Curves
------

The curves are drawn by ``make curves`` (mk/plots.mk) with gnuplot, the detector
curve on commit 90746fa and the others on commit 539bb4b, before the circuits of
release 0.4, so their figures differ from the table's run. Each comes from its
own signoff sim run under build/plots, and the numbers behind it are written to
build/plots/data.

- doc/curve_wakeup.png: ``signoff sim signoff/cinola.toml top --corner tt --at
  iref=20u --at rcoil=1.047``, transistor level with cinola_core, cinola_bias and
  cinola_det extracted, cinola_cmp and cinola_buf schematic and the controller in
  kit cells. The hold node starts at its highest-code reading.
- doc/curve_carrier.png: ``signoff sim signoff/cinola.toml freq --corner tt`` finds
  the trim code, and doc/plots/carrier.tcl reruns the bench's deck at that code
  over temperature at 1.8 V and over supply at 27 C, with the same netlists.
- doc/curve_detector.png: ``signoff sim signoff/cinola_det.toml det_read --corner
  tt --samples 16`` at eight drive amplitudes, the extracted detector alone with the
  bias mirror's nominal currents, redrawn on commit 90746fa after the detector's
  currents and gate compensation changed. It reads 130 to 150 ns after EN.
- doc/curve_amplitude_code.png and doc/curve_spin_sweep.png: ``signoff sim
  signoff/cinola.toml model --corner tt,ss_cold,ff_hot``. The lines are the
  Verilog-A model, and the rings are the bench's transistor runs at ACODE 0, 7
  and 15. The model bench works at trim code 32 and takes the carrier's Fourier
  component, so code 0 reads 419 mV at tt, where amplitude_lowest_code (half the
  peak-to-peak swing at the corner's own trim code) reads 433 mV.

.. image:: curve_wakeup.png

.. image:: curve_amplitude_code.png

.. image:: curve_carrier.png

.. image:: curve_spin_sweep.png

.. image:: curve_detector.png
