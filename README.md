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
| FTRIM[5:0] | digital in | frequency trim, about 57 fF a step |
| VTHN | analog in | detector bias reference, 0.9 V |
| VTHP | analog in | VTHN plus the amplitude threshold (150 mV) |
| CLK | digital in | 50 MHz clock |
| PD | digital in | power-down, high is off, asynchronous |
| OUTP, OUTN | analog out | buffered carrier to the PLL input |
| READY, TIMEOUT | digital out | wake-up result |

## Results

RESULTS_TABLE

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
