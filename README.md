# Cinola

Cinola is a SKY130 hard macro for contactless electron-spin-resonance inspection. It
turns an off-die sensing coil (10 nH, Q of 30) into a 500 MHz Colpitts LC oscillator.
A spin sample near the coil changes the coil's inductance, and the carrier moves by
minus one half of the relative change. The macro buffers the carrier to an off-chip
PLL, measures its own amplitude, powers down between scans and raises READY once the
amplitude has settled after wake-up.

The core is biased at minimum power. Seen from the coil, the common-drain Colpitts is a
negative resistance of g_m/(omega^2 C1 C2), diluted by the capacitance across the coil
that is not in the C1-C2 string, so it starts when
g_m > g_m,min = R omega^2 C1 C2 (C_t/C_s)^2. The lowest amplitude code is the least
tail current that still gives 1.8 times g_m,min at the worst corner, with that corner's
trim code, the trim bank's switch loss and the drawn tank loop's wiring in place. Above
it the oscillator is current-limited, so the tank amplitude, and with it the B1 field
at the sample, follows the programmable tail current. The highest code is bounded so
that every device stays inside its oxide rating with a coil of Q 45 and IREF 25 %
high.

```
             off-die coil, 10 nH, 1.047 ohm
          LG o-------------------------o LR
             |                         |        C_LR to VDD, VCM divider, stiff leg
  +----------+-------------------------+------------------------------------+
  | cinola_core  M1 (gate G, source S), C1 LG-S, C2 S-LR, CF and the        |
  |              6-bit trim bank LG-LR                                      |
  | cinola_bias  IREF diode -> tail (72 + 6 ACODE) fingers into S, buffer   |
  |              tail, detector bleed, replica and threshold currents      |
  | cinola_det   LG -> divider of 0.75 -> peak, replica and threshold       |
  |              followers -> DETP, DETN, DETT                              |
  | cinola_cmp   StrongARM, DETP against DETT, strobed -> FLAG              |
  | cinola_ctrl  CLK, PD, FLAG -> EN, CMPEN, READY, TIMEOUT (kit cells)     |
  | cinola_buf   LG (coupled) -> NMOS pair -> OUTP, OUTN -> PLL input       |
  +-------------------------------------------------------------------------+
```

## Operation

In power-down (PD high) one kit cell holds the controller's clock low, every bias
branch is open, only the VCM divider (about 0.5 uA) holds LR, the detector's hold node
is clamped to VSS and its input gate is held at VTHN. Releasing PD passes a two-flop
synchroniser. EN then switches on the tail, the buffer, the stiff VCM leg and the
detector, whose hold node follows the tank from the enable edge. The enable edge is the
only start-up kick. CMPEN follows two cycles later and releases the comparator. The
controller counts FLAG only after it has seen it low once, and raises READY after six
consecutive high samples, or TIMEOUT after 50 cycles. After READY or TIMEOUT the clock
stops again, so no logic toggles beside the carrier while the PLL measures it.

The detector sees the tank through a capacitive divider of 0.75 (LG to the follower's
gate, gate to LR), so its peak follower stays inside 1.98 V at the largest amplitude.
DETP - DETN reads 0.68 times the tank amplitude from 200 mV to 1.1 V.

The trim bank is set once at test, at 27 C and 1.8 V, and held. Each unit is a MIM on
the LG side, a 5 V NMOS switch and a MIM six times larger on the LR side; the switch
terminals are biased to the complement of the bit through 50 kohm (LG side) and
10 kohm (LR side), so they settle within 100 ns of power-on.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| LG | analog | tank node, one end of the off-die coil |
| LR | analog | coil return, held at VCM = 3/4 VDD |
| IREF | analog in | 20 uA reference current sunk into the pin |
| ACODE[3:0] | digital in | amplitude code, tail of 72 + 6 ACODE diode fingers (about 1.4 mA + 0.12 mA a step) |
| FTRIM[5:0] | digital in | frequency trim, steps of about 0.28 % of the carrier |
| VTHN | analog in | detector bias reference, 0.6 VDD |
| VTHP | analog in | VTHN plus the threshold in reading terms (100 mV) |
| CLK | digital in | 50 MHz clock |
| PD | digital in | power-down, high is off, asynchronous |
| OUTP, OUTN | analog out | buffered carrier to the PLL input |
| READY, TIMEOUT | digital out | wake-up result |

## Results

All figures below are from the schematic (no block is drawn yet) and come from
one `signoff run signoff/cinola.toml` of the project as committed, the run that CI
makes. Typical is tt, 1.8 V, 27 C; the extreme corners are ss_cold (ss, 1.62 V,
-40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low). Mismatch is
16 fixed-seed samples at tt. The whole-circuit benches (top, top_spin, supply, pd)
simulate the controller as its kit cells at transistor level.

| Row | Limit | Typical | Worst corner | Mismatch | Bench |
|---|---|---|---|---|---|
| amplitude_lowest_code | >= 100 mV | 440 mV | 386 mV ff_hot | | osc |
| spin_ratio | -0.50 +/- 0.03 | -0.493 | -0.491 ss_cold | | spin |
| frequency_spread | +/- 1.75 % | +0.03 % | -0.14 % ff_hot | | freq |
| frequency_centre | +/- 0.2 % | +0.03 % | | | freq |
| wake_time | <= 1000 ns | 271 ns | 271 ns ss_cold | | top |
| wake_amplitude | <= 10 % | 2.8 % | 2.9 % ss_cold | | top |
| detector_error | <= 10 % | 6.1 % | 7.9 % ff_hot | 5.9 to 7.6 % | det |
| powerdown_current | <= 5 uA | 0.42 uA | 0.59 uA ff_hot | | pd |
| supply_current | <= 12 mA | 11.3 mA | | | supply |
| function_typical | -0.50 +/- 0.03 | -0.494 | | | top_spin |
| function | >= 100 mV | 124 mV | 114 mV ff_hot | | top |
| startup_margin | >= 1.5 | 2.41 | 1.84 ff_hot | | startup |
| frequency_noise (stretch, estimate) | <= 0.3 Hz/rtHz | 0.060 | 0.070 ff_hot | | noise |
| amplitude_ratio (stretch) | >= 4 | 3.33 | 3.25 ss_cold, missed | | osc |
| model_spin, model_frequency | <= 3 %, <= 0.3 % | not built | | | pending |
| logic_bench, logic_reset, flow rows | | not built | | | pending |

The project's own rows, from the same run:

| Row | Limit | Typical | Worst corner | Mismatch | Bench |
|---|---|---|---|---|---|
| trim_switch_oxide | <= 5.0 V | 3.03 V | 3.09 V ff_hot | | osc |
| trim_switch_junction | >= -0.3 V | -0.27 V | -0.27 V tt | | osc |
| core_oxide | <= 1.98 V | 1.79 V | 1.79 V tt | | osc |
| buffer_oxide | <= 1.98 V | 1.46 V | 1.57 V ss_cold | | osc |
| detector_oxide | <= 1.98 V | 2.22 V | 2.31 V ff_hot, missed, pending | | osc |
| dead_tank_flag | >= 20 mV | 111 mV | 94 mV ff_hot | 83 mV least | det |
| live_tank_flag | <= 200 mV | 111 mV | 129 mV ss_cold | 128 mV most | det |
| detector_headroom | >= 150 mV | 336 mV | 208 mV ss_cold | | det |
| lr_recovery | <= 10 mV | 1.9 mV | 4.7 mV ss_cold | | top |

At typical the lowest code draws 0.99 mA of tail current (startup.itail_ua at its
operating point) and gives a tank amplitude of 440 mV; the highest code draws about
5 mA and gives 1.47 V. The detector reads 78 to 106 mV at zero amplitude over the corners and trips at
83 to 129 mV of tank amplitude with the 150 mV threshold. The carrier figure at the
PLL pins is the Fourier component at the carrier, because the buffer limits.

## Layout

The core, the bias mirror and the detector are drawn in Magic by one script each
(layout/), from the kit's own device generators. Each has a configuration of its own
(signoff/cinola_core.toml, cinola_bias.toml, cinola_det.toml) with DRC in KLayout and
Magic, LVS in netgen and one row on the block alone. The macro's benches simulate
them as merged extractions: Magic extracts the flattened block, capacitance only, and
layout/merge.tcl folds parallel fingers into one device with their widths, junction
areas and perimeters summed. The comparator, the buffer and the controller are not
drawn yet and stay schematic.

| Block | Area | Devices (Magic, merged) | Matching |
|---|---|---|---|
| cinola_core | 467 x 383 um, 178,950 um2 | 690, 250 | C1, C2 and CF from one 11.12 um MIM unit, point-symmetric with dummies; the bank from 63 copies of one unit cell; M1 in a deep n-well |
| cinola_bias | 190 x 123 um, 23,310 um2 | 697, 24 | every mirror finger a 2 um unit, legs interleaved about the diode with dummies |
| cinola_det | 24,300 um2 | 118, 58 | the three followers split and cross-placed about one centroid, each in its own p-well; the divider from one 12 um unit inside a ring of dummies |

The tank loop's series resistance and M1's gate resistance are missed by a
capacitance-only extraction, so the core's script computes them from its own geometry
(0.168 and 4.63 ohm) and the benches carry the larger estimates, 0.25 and 6 ohm
(doc/notes/tank-loop-wiring.rst).

![cinola_core](doc/layout_cinola_core.png)
![cinola_bias](doc/layout_cinola_bias.png)
![cinola_det](doc/layout_cinola_det.png)

The pictures are made by layout/render.py from the built GDS (`make plots`).

## Set-up

The project needs the sign-off command `signoff`, which is installed on the build
machine, with ngspice, xschem, Magic, netgen, Yosys, tclsh with tcllib and the sky130A
kit under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off; until the
release is complete the run ends in SIGNOFF OPEN or FAIL and prints the pending rows.

Run the main job, the whole circuit waking from power-down at the lowest code and
showing the spin step at the PLL input:

    make wake

Run the tests (the measurement scripts' tests, then `signoff run` on every
configuration in signoff/):

    make check

`make sim BENCH=osc CORNER=ff_hot` runs one bench at one corner while designing.
`make layout` draws the core, bias mirror and detector with Magic, `make merged` writes
their merged extractions (layout/merge.tcl), `make plots` renders the layout pictures
and `make crossings` runs the crossing corners outside CI and writes
doc/crossings.rst. `bash .ci/run` is what CI runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the five xschem leaf cells |
| layout/ | the Magic scripts of the three drawn blocks, the merge and the picture scripts |
| spice/ | the top level and the bench models of the coil and spin sample |
| rtl/, flow/ | the controller and its mapping to kit cells |
| benches/ | one ngspice deck per bench, and the freq command bench |
| meas/ | the measurement scripts the benches use |
| signoff/ | the macro's sign-off configuration, its locked limits, one configuration for each drawn block and the pending list |
| crossings/ | the crossing corners' configuration and the table writer |
| tests/ | tests of the measurement scripts, the table writer and the SPICE writer, test inputs and planted faults |
| doc/ | the design review table, notes on design failures met, the crossings table and the layout pictures |
