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
trim code and the trim bank's switch loss in place. Above it the oscillator is
current-limited, so the tank amplitude, and with it the B1 field at the sample,
follows the programmable tail current.

```
             off-die coil, 10 nH, 1.047 ohm
          LG o-------------------------o LR
             |                         |        C_LR to VDD, VCM divider, stiff leg
  +----------+-------------------------+------------------------------------+
  | cinola_core  M1 (gate LG, source S), C1 LG-S, C2 S-LR, CF and the       |
  |              6-bit trim bank LG-LR                                      |
  | cinola_bias  IREF diode -> tail I_LSB (4 + ACODE) into S, buffer tail,  |
  |              detector bleed, replica and threshold currents            |
  | cinola_det   LG (coupled) -> peak, replica and threshold followers      |
  |              -> DETP, DETN, DETT                                        |
  | cinola_cmp   StrongARM, DETP against DETT, strobed -> FLAG              |
  | cinola_ctrl  CLK, PD, FLAG -> EN, CMPEN, READY, TIMEOUT (kit cells)     |
  | cinola_buf   LG (coupled) -> NMOS pair -> OUTP, OUTN -> PLL input       |
  +-------------------------------------------------------------------------+
```

## Operation

In power-down (PD high) one kit cell holds the controller's clock low, every bias
branch is open and only the VCM divider (about 0.5 uA) holds LR. Releasing PD passes a
two-flop synchroniser; EN then switches on the tail, the buffer and the stiff VCM leg.
The enable edge is the only start-up kick. CMPEN follows two cycles later and releases
the detector's hold-node clamp and the comparator. The controller counts FLAG only after
it has seen it low once, and raises READY after six consecutive high samples, or
TIMEOUT after 50 cycles. After READY or TIMEOUT the clock stops again, so no logic
toggles beside the carrier while the PLL measures it.

The trim bank is set once at test, at 27 C and 1.8 V, and held. Each unit is a MIM on
the LG side, a 5 V NMOS switch and a MIM six times larger on the LR side; both switch
terminals are biased to the complement of the bit through 250 kohm.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| LG | analog | tank node, one end of the off-die coil |
| LR | analog | coil return, held at VCM = 3/4 VDD |
| IREF | analog in | 20 uA reference current sunk into the pin |
| ACODE[3:0] | digital in | amplitude code, tail = I_LSB (4 + ACODE), I_LSB = 265 uA |
| FTRIM[5:0] | digital in | frequency trim, steps of about 0.28 % of the carrier |
| VTHN | analog in | detector bias reference, 0.9 V |
| VTHP | analog in | VTHN plus the amplitude threshold (150 mV) |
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

## Set-up

The project needs the sign-off command `signoff`, which is installed on the build
machine, with ngspice, xschem, Yosys, tclsh with tcllib and the sky130A kit under
$PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off; until the
release is complete the run ends in SIGNOFF OPEN or FAIL and prints the pending rows.

Run the main job, the whole circuit waking from power-down at the lowest code and
showing the spin step at the PLL input:

    make wake

Run the tests (the measurement scripts' tests, then `signoff run` on every
configuration in signoff/):

    make check

`make sim BENCH=osc CORNER=ff_hot` runs one bench at one corner while designing.
`bash .ci/run` is what CI runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the five xschem leaf cells |
| spice/ | the top level and the bench models of the coil and spin sample |
| rtl/, flow/ | the controller and its mapping to kit cells |
| benches/ | one ngspice deck per bench, and the freq command bench |
| meas/ | the measurement scripts the benches use |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | tests of the measurement scripts and the SPICE writer |
| doc/ | the design review table and notes on design failures met |
