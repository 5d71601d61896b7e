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
  | cinola_buf   LG (coupled) -> NMOS pair, gates at 0.62 VDD, OUTN fed     |
  |              back to the quiet gate -> OUTP, OUTN -> PLL input          |
  +-------------------------------------------------------------------------+
```

## Operation

In power-down (PD high) one kit cell holds the controller's clock low, every bias
branch but the IREF diode is open, only the VCM divider (about 0.5 uA) holds LR and
the buffer's weak divider (about 1 uA) its gates, the detector's hold node is clamped
to VSS and its input gate is held at VTHN. Releasing PD passes a two-flop
synchroniser. CMPEN rises first and releases the comparator, whose first decision
falls while the hold node is still clamped. The comparator's latch is preset while
CMPEN is low, so FLAG drops only on a decision that resolves low. One edge later EN
switches on the tail, the buffer, the stiff VCM leg and the detector, whose hold node
follows the tank from the enable edge. The enable edge is the only start-up kick. The
controller counts FLAG only after the comparator has decided low once, and raises
READY after six consecutive high samples, or TIMEOUT after 50 cycles. After READY or
TIMEOUT the clock stops again, so no logic toggles beside the carrier while the PLL
measures it.

The buffer's pair takes LG through 4.2 pF on one gate and holds the other at the
same bias, 0.62 VDD, which its own dividers set (a 2 Mohm one in power-down, so EN
does not step the gates). A 2 pF capacitor from OUTN to the quiet gate makes both
pins swing alike, and the quiet gate's 200 ohm bias keeps that loop from ringing
below the carrier (doc/notes/buffer-cross-coupling.rst). The gates sit below LR so
that the driven gate's peak at the highest code stays within 1.98 V of its drain
(doc/notes/operating-range.rst).

The detector sees the tank through a capacitive divider of 0.75 (LG to the follower's
gate, gate to LR), so its peak follower stays inside 1.98 V at the largest amplitude.
The reading's offset follows the ratio of the replica current to the bleed current, so
the bias mirror draws the bleed, replica and threshold currents from one row of 2 um
long fingers (1, 6 and 6 of them). A 29 fF MIM from the follower's gate to the
inverted enable returns the charge that the follower's channel leaves on that gate at
the enable edge, so the reading needs no settling after a wake-up. DETP - DETN reads
0.66 times the tank amplitude (LG's peak about its mean), a scale fitted on settled
readings from 200 mV to 1.1 V at the three corners. With nominal devices the error is
at most 2.2 % at tt, 2.8 % at ss_cold and 4.6 % at ff_hot from 200 mV to 1.1 V,
130 ns after EN (det), and -1.5, -1.4 and +2.3 % at 200 and 300 mV once settled
(det_settled); in the oscillator it is -3.3 to +5.6 % over every code and corner
(doc/notes/detector-settled-reading.rst).

The trim bank is set once at test, at 27 C and 1.8 V, and held. Each unit is a MIM on
the LG side, a 5 V NMOS switch and a MIM six times larger on the LR side; the switch
terminals are biased to the complement of the bit through 50 kohm (LG side) and
10 kohm (LR side), so they settle within 100 ns of power-on. The freq bench trims to
the better of two neighbouring codes, so the trimmed carrier sits within half a step
of 500 MHz: up to 0.19 % at tt, which leaves frequency_centre (0.2 %) 0.007 % at an
unlucky code, and up to 0.29 % at ss_cold with an 11 nH coil, where the step is
0.57 % (codes 7 and 8). In the CI run of d4ed017 the tt trim is code 28, 0.08 % above
500 MHz (doc/notes/trim-step.rst says how the steps are read).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| LG | analog | tank node, one end of the off-die coil |
| LR | analog | coil return, held at VCM = 3/4 VDD |
| IREF | analog in | 20 uA reference current sunk into the pin |
| ACODE[3:0] | digital in | amplitude code, tail of 72 + 6 ACODE diode fingers (about 1.4 mA + 0.12 mA a step) |
| FTRIM[5:0] | digital in | frequency trim; one code next to the trimmed code moves the carrier 0.39 % at tt, 0.33 % at ff_hot, 0.44 % at ss_cold (freq, drawn blocks extracted, CI run of d4ed017) |
| VTHN | analog in | detector bias reference, 0.6 VDD |
| VTHP | analog in | VTHN plus the threshold in reading terms (100 mV) |
| CLK | digital in | 50 MHz clock |
| PD | digital in | power-down, high is off, asynchronous |
| OUTP, OUTN | analog out | buffered carrier to the PLL input |
| READY, TIMEOUT | digital out | wake-up result |

## Results

The extracted figures come from the CI run of commit 7cb3123 (`bash .ci/run` on a
fresh clone with an empty HOME, which ends in `signoff run signoff/cinola.toml`),
31.7 minutes on 8 cores, over the 30 minutes CI aims at; the run of de1c1da, with the
same rows and the same figures except buffer_ring's (whose windows were shorter
then), took 27.3 minutes. In that run the core, the bias mirror and the detector are
their merged extractions with the loop and gate wiring estimates in series, and the
comparator, the buffer and the controller (its kit cells at transistor level) are
schematics; signoff labels such a mixed run "schematic" in its own tables. The
schematic column is one `signoff sim signoff/cinola.toml ... --schematic --samples 0`
at tt of an older tree, before the comparator's latch was preset, the controller's
arming changed and the buffer was rebuilt; it was not repeated, and rows that turn on
the comparator or the controller are left empty there.

The detector's rows (detector_error, detector_oxide, the four trip rows,
detector_headroom and the settled and in-place rows) come instead from the CI run of
commit 22d0d6c (36.3 minutes on 8 cores), with the bias mirror's detector legs and
the detector's gate compensation as they are now. No schematic run
was made of that detector, so its schematic column is empty. The detector's
extreme-corner figure for detector_error is its nominal run at ff_hot, which no row
judges; the row holds the tt samples.

Typical is tt, 1.8 V, 27 C; the extreme corners are ss_cold (ss, 1.62 V, -40 C, res
and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low). Mismatch is 16
fixed-seed samples at tt, and at ff_hot for the fast trip rows. The settled detector
rows hold the samples' mean less and plus three sigma.

The schematic core no longer carries the drawn tank's wiring (about 2 pF across the
coil), which the fixed capacitor CF was cut to make room for, so on the schematic the
trim bank cannot reach 500 MHz at ff_hot (519 MHz at code 63) and the schematic
figures are given at tt only.

| Row | Limit | Schematic tt | Extracted tt | Extracted worst corner | Mismatch (extracted) | Bench |
|---|---|---|---|---|---|---|
| amplitude_lowest_code | >= 100 mV | 447 mV | 433 mV | 396 mV ff_hot | | osc |
| spin_ratio | -0.50 +/- 0.03 | -0.504 | -0.491 | -0.489 ss_cold | | spin |
| frequency_spread | +/- 1.75 % | -0.07 % | 0.06 % | -0.07 % ff_hot | | freq |
| frequency_centre | +/- 0.2 % | -0.07 % | 0.06 % | | | freq |
| wake_time | <= 1000 ns | | 271 ns | 291 ns ff_hot | | top |
| wake_amplitude | <= 10 % | | 0.2 % | 0.2 % tt | | top |
| detector_error | <= 10 % | | 2.2 % | 4.6 % ff_hot | 2.1 to 4.1 % | det |
| powerdown_current | <= 5 uA | 0.42 uA | 1.42 uA | 1.78 uA ff_hot | | pd |
| supply_current | <= 12 mA | 10.73 mA | 11.55 mA | | | supply |
| function_typical | -0.50 +/- 0.03 | | -0.489 | | | top_spin |
| function | >= 100 mV | | 159 mV | 132 mV ss_cold | | top |
| startup_margin | >= 1.5 | 2.26 | 2.36 | 1.85 ff_hot | 2.31 to 2.38 | startup |
| frequency_noise (stretch, estimate) | <= 0.3 Hz/rtHz | | 0.100 | 0.120 ff_hot | | noise |
| amplitude_ratio (stretch) | >= 4 | 2.04 | 2.17 | 2.17 tt, missed | | osc |
| model_frequency | <= 0.3 % | | 0.050 % (model) | 0.134 % ss_cold (model) | | model |
| model_spin | <= 3 % | | 1.26 % (model) | 1.39 % ff_hot (model) | | model |
| logic_bench | 0 failures | | 0 (RTL) | | | logic |
| logic_reset | 0 unknown bits | | 0 (RTL) | | | logic |
| flow_slack_slow, flow_slack_fast | >= 0 ns | | | 0.644 ns slow, 0.158 ns fast (routed) | | flow |
| flow_violations | 0 | | | 0 (routed) | | flow |

The project's own rows, from the same runs. The stress rows are taken at the highest
code with a coil of Q 45, IREF 25 % high and 0.1 ohm of loop wiring, and the range
rows at ff_hot, where the low ends of IREF and coil Q are worst.

| Row | Limit | Schematic tt | Extracted tt | Extracted worst corner | Mismatch (extracted) | Bench |
|---|---|---|---|---|---|---|
| trim_switch_oxide | <= 5.0 V | 2.99 V | 2.87 V | 3.00 V ff_hot | | osc |
| trim_switch_junction | >= -0.3 V | -0.24 V | -0.23 V | -0.23 V tt | | osc |
| core_oxide | <= 1.98 V | 1.74 V | 1.82 V | 1.82 V ff_hot | | osc |
| buffer_oxide | <= 1.98 V | 1.71 V | 1.76 V | 1.91 V ss_cold | | osc |
| detector_oxide | <= 1.98 V | | 1.72 V | 1.79 V ff_hot | | osc |
| dead_tank_flag | >= 20 mV | | | | 138 mV least | det |
| live_tank_flag | <= 200 mV | | | | 164 mV most | det |
| dead_tank_flag_fast, live_tank_flag_fast | 20 to 200 mV | | | | 117 to 155 mV (ff_hot) | det |
| detector_headroom | >= 150 mV | | 364 mV | 349 mV ss_cold | | det |
| detector_settled_200 | mean +/- 3 sigma within +/- 10 % | | | | -4.0 to 5.0 % | det_settled |
| detector_settled_300 | mean +/- 3 sigma within +/- 10 % | | | | -4.6 to 1.6 % | det_settled |
| detector_settled_corners | +/- 10 % | | -1.5 % | 2.3 % ff_hot | | det_settled |
| detector_in_place | +/- 10 % | | 5.3 % | 5.6 % ss_cold | | osc |
| lr_recovery | <= 10 mV | | 2.2 mV | 2.4 mV ff_hot | | top |
| startup_mismatch | >= 1.5 | | | | 2.31 least | startup |
| carrier_drift | <= 50 ppm | | 2.0 ppm | 2.0 ppm tt | | top |
| ramp_wake_time | <= 1000 ns | | 251 ns | 271 ns ss_cold | | ramp |
| ramp_wake_amplitude | <= 10 % | | 1.5 % | 1.6 % ss_cold | | ramp |
| dead_tank_ready | >= 1000 ns | | never (1180 ns run) | never | | dead |
| dead_tank_timeout | <= 1050 ns | | 991 ns | 992 ns ss_cold | | dead |
| range_iref_wake | <= 1000 ns | | | 331 ns ff_hot | | top, IREF 15 uA |
| range_iref_pll | >= 100 mV | | | 107.6 mV ss_cold | | top, IREF 15 uA |
| range_coil_wake | <= 1000 ns | | | 311 ns ff_hot | | top, Q 20 |
| range_coil_pll | >= 100 mV | | | 131.1 mV ss_cold | | top, Q 20 |
| buffer_ring | <= 10 % | | 0.071 % | 0.077 % ss_cold | | ring |

At typical the lowest code draws about 1.35 mA of tail current and gives a tank
amplitude of 433 mV; the highest code draws about 3.0 mA and gives 938 mV. DETP - DETN
reads 0.66 times the tank amplitude from 200 mV to 1.1 V, and FLAG trips at 138 to
164 mV of tank amplitude over the mismatch samples at tt (117 to 155 mV at ff_hot)
with VTHP 100 mV above VTHN. The
carrier figure at the PLL pins is the Fourier component at the carrier, because the
buffer limits. The start-up margin at ff_hot is 1.85 against the row's 1.5 and the
1.8 the lowest code was sized for.

Over the operating range (IREF 15 to 25 uA, coil Q 20 to 45) the macro oscillates,
raises READY within 1 us and puts at least 100 mV on each PLL pin at every corner, and
every device stays inside its rating. Five attempts to reach 100 mV at the low ends
with the release 0.1 buffer traded drive against buffer_oxide; the sixth lowered the
pair's gates to 0.62 VDD and rebuilt the buffer around that headroom
(doc/notes/operating-range.rst, doc/attempts/). With IREF 15 uA and a coil of Q 20
together, ACODE 0 to 2 end in TIMEOUT at ff_hot, so the datasheet asks for ACODE 3 or
above there. The crossings (doc/crossings.rst, written by `make crossings`) meet every
row they carry.

Six planted faults (tests/faults/) are run by the sign-off in copies of the project.
In the CI run of commit 22d0d6c all six were caught: bias_base_leg (model_frequency
0.331 % at tt, and over 0.3 % at two corners), bias_base_leg_startup (startup_margin
1.24 at ff_hot), ctrl_debounce and ctrl_sync (logic_bench 10 and 9 failures),
detector_clamp (wake_amplitude 100 % at every corner, READY never rises) and
detector_clamp_dead, the same clamp patch against dead_tank_ready with the coil open:
from a stale hold node just below the level where the comparator's first decision
flips (1.194 V at ff_hot) the count arms, the node stays above DETT for six decisions
and READY rises 230.65 ns after release. The clamp is therefore the only guard against
a false READY from a stale hold node (doc/notes/controller-arming.rst).

The datasheet (doc/datasheet.rst) gives every row's minimum, typical and maximum over
the three corners, generated from the same run's values by doc/tables/datasheet.tcl,
with the pins, operating conditions, areas and main curves.

## Model and controller

model/cinola_core.va is the core as the coil sees it, a describing function whose
conductance and capacitance both move with the tank amplitude. The model bench
(benches/model.tcl) fits it at each corner to the extracted core and bias at codes 0
and 15 and judges its carrier at code 7, then steps the spin sample through a B0
resonance with it (doc/notes/core-model.rst).

The controller (rtl/cinola_ctrl.sv) stops CLK on PD in one static kit cell and on
READY or TIMEOUT through the kit's latch clock gate (sky130_fd_sc_hd__dlclkp_1), so
the last pulse is whole and its enable is timed. PD is asynchronous and released
through two flip-flops. benches/logic.tcl runs the self-checking testbench and the
reset test in Icarus, and flow/ctrl_flow.tcl runs the kit's stock OpenROAD flow
(sky130hd) on it, routed, timed at the slow and fast corners with a 5 % derate.
CMPEN rises one clock edge before EN, so the comparator's first decision reads the
clamped hold node before the tank starts, and only a low decision arms the FLAG count
(doc/notes/controller-arming.rst).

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
| cinola_core | 536 x 414 um, 221,890 um2 | 942, 250 | C1, C2 and CF from one 11.12 um MIM unit, point-symmetric with dummies; the bank from 63 copies of one unit cell; M1 in a deep n-well |
| cinola_bias | 192 x 203 um, 38,857 um2 | 723, 29 | every mirror finger a 2 um unit, legs interleaved about the diode with dummies; the detector legs in one row of 2 um long fingers, mirrored about the bleed finger |
| cinola_det | 171 x 142 um, 24,300 um2 | 117, 57 | the three followers split and cross-placed about one centroid, each in its own p-well; the divider from one 12 um unit inside a ring of dummies |

Areas are the outlines of the built GDS and the device counts the lines of the
extracted and merged netlists, both from the build of commit 90746fa.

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
machine, with ngspice, xschem, Magic, netgen, Yosys, OpenVAF, Icarus Verilog, OpenROAD
with the OpenROAD flow scripts under $FLOW_HOME, tclsh with tcllib and the sky130A kit
under $PDK_ROOT. The datasheet's curves need gnuplot (Debian's gnuplot-nox), which CI
does not install, because it only tests the curves' data extraction. Only a run whose
last line reads SIGNOFF PASS is signed off; until the release is complete the run ends
in SIGNOFF OPEN or FAIL and prints the pending rows.

Run the main job, the whole circuit waking from power-down at the lowest code and
showing the spin step at the PLL input:

    make wake

Run the tests (the measurement scripts' tests, then `signoff run` on every
configuration in signoff/):

    make check

`make sim BENCH=osc CORNER=ff_hot` runs one bench at one corner while designing.
`make layout` draws the core, bias mirror and detector with Magic, `make merged` writes
their merged extractions (layout/merge.tcl), `make plots` renders the layout pictures,
`make curves` runs the benches behind the datasheet's curves and draws them with
gnuplot, and `make crossings` runs the crossing corners outside CI and writes
doc/crossings.rst. `bash .ci/run` is what CI runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the five xschem leaf cells |
| layout/ | the Magic scripts of the three drawn blocks, the merge and the picture scripts |
| spice/ | the top level and the bench models of the coil and spin sample |
| rtl/, flow/ | the controller, its mapping to kit cells and its OpenROAD flow |
| model/ | the Verilog-A model of the core |
| benches/ | one ngspice deck per bench, the freq and model command benches, and the logic testbenches |
| meas/ | the measurement scripts the benches use |
| signoff/ | the macro's sign-off configuration, its locked limits, one configuration for each drawn block and the pending list |
| crossings/ | the crossing corners' configuration and the table writer |
| tests/ | tests of the measurement scripts, the table writer and the SPICE writer, test inputs and planted faults |
| doc/ | the datasheet and its table writer, the design review table, notes on design failures met, the crossings table, the curves and the layout pictures |
