Design review
=============

The plan was broken by independent reads before design, and again by a second
read of the plan once the first fixes were in. Each finding below has the case
that failed, its severity, what the circuit does about it and the bench that
shows it. Figures are from the runs named in the README, on the extracted core,
bias mirror and detector unless a row says schematic; a row name refers to
signoff/cinola.toml or its locked limits. The R rows come from the reads of the
plan, the C rows from the review of the first circuits, the F rows from the
review of release 0.1, whose long runs the benches now repeat, and the B rows
from an independent read of the rebuilt buffer, given the specification, the
plan and the buffer, which worked its cases with decks of its own. B1 and B2
were shown by those decks and then by the project's benches. The G row comes
from a review of the open-coil runs with the clamp patch.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 3 mA fully switched buffer tail gives at most about 95 mV per pin into
       R_L in parallel with the PLL's 50 ohm.
     - blocks function
     - 7.6 mA tail from the bias mirror, 450 um pair, 158 ohm res_high_po
       loads and a 2 pF capacitor from OUTN to the reference gate, so that the
       quiet side swings too (doc/notes/buffer-pin-asymmetry.rst,
       doc/notes/operating-range.rst). The pin figure is the carrier's Fourier
       component.
     - top.pll_mv at every corner (row function)
   * - R2
     - With CLK running in power-down, flop clock energy alone gives 3.8 uA at
       ff_hot.
     - blocks powerdown_current
     - CLK passes one and3b cell forced low by PD ahead of every flop and the
       comparator, so nothing toggles in power-down. Enable switches are
       stacked pairs.
     - pd at every corner (row powerdown_current); top for the wake-up after
   * - R3
     - A capacitor in series with the tank loop raises g_m,min to 6.6 to 8.3 mS
       at ff_hot.
     - blocks startup_margin
     - C1, C2, the fixed capacitor CF and the trim bank all sit between LG and
       LR. C_LR (25 pF) takes M1's current from LR back to VDD.
     - startup and top at every corner
   * - R4
     - Lowest code sized at the row's 1.5 misses with switch loss, g_mb and the
       describing function.
     - blocks startup_margin
     - The lowest code is sized for 1.8 at ff_hot with the corner's trim code,
       the bank's switch loss, the loop and gate wiring (F4) in place and M1
       in an isolated p-well (body on S). The lowest code draws 1.35 mA and
       the margin is 1.85 at ff_hot (doc/notes/margin-ff-hot.rst,
       doc/notes/tank-loop-wiring.rst).
     - startup.margin at every corner (row startup_margin)
   * - R5
     - A hold node left high by a previous scan or by power-down leakage gives
       READY while the tank is still small.
     - blocks wake_amplitude
     - The detector clamps the hold node to VSS and opens the follower's drain
       in power-down (EN low). CMPEN rises one edge before EN, so the first
       decision reads the clamped node, the comparator's latch is preset
       while CMPEN is low, and the controller counts FLAG only after a low
       decision (P6).
     - top starts with the hold node at 1.6 V (row wake_amplitude); dead wakes
       the macro with the coil open from the same stale state (rows
       dead_tank_ready, dead_tank_timeout). With the planted fault that removes
       the clamp the stale node cannot resolve at the first decision, FLAG
       stays preset and READY never rises, so a live tank fails
       wake_amplitude at every corner (fault detector_clamp). With the coil
       open, dead starts the node just below the level where the first
       decision flips, and the same patch raises READY at ff_hot (fault
       detector_clamp_dead, G1).
   * - R6
     - An NMOS follower driven straight from LG runs out of headroom at the
       highest code and carries body effect.
     - blocks detector_error
     - LG reaches lvt followers with body on source through a capacitive
       divider of 0.75, biased from VTHN at 0.6 VDD (F1).
     - det.err_pct with 16 mismatch samples, det.headroom_mv (row
       detector_headroom)
   * - R7
     - A fixed threshold common mode moves the trip point above the lowest-code
       amplitude at ff_hot.
     - blocks wake_time
     - VTHP drives a follower matched to the replica, so DETP and DETT share
       one common mode.
     - det.trip_mv with 16 samples (rows dead_tank_flag and live_tank_flag);
       top at ff_hot
   * - R8
     - A +14 % bank leaves up to 1.4 % of error at ff_hot.
     - blocks frequency_spread
     - A 6-bit bank of split units spanning about -16 % to +18 % of the tank
       capacitance at tt in steps of 0.28 % of the carrier, since rebuilt
       (G2; doc/notes/trim-step.rst). The freq bench fails when the chosen code is
       0 or 63.
     - freq at every corner, with the chosen code printed
   * - R9
     - M1's bias charge drawn from C_LR at wake-up pulls LR down by 0.33 V and
       a 0.9 Mohm divider refills it in 80 us.
     - blocks wake_time
     - A stiff leg (500 ohm Thevenin, 0.69 mA) holds LR while EN is high, and
       C1 + C2 was cut to 10 pF by keeping the series value at 2.5 pF and
       putting the rest of the tank capacitance in CF. This was seen in the
       first scratch run (doc/notes/lr-dip-at-wake.rst). C_LR is 25 pF.
     - top.lr_dev_mv (row lr_recovery), top.s_low_v
   * - R10
     - An NMOS switch at LR's 1.2 V never turns on at ss_cold.
     - blocks frequency_spread
     - Each unit is a MIM, the switch and a MIM, with the switch terminals
       biased to the complement of the bit through 50 kohm (LG side) and
       10 kohm (LR side).
     - freq at ss_cold and ff_hot
   * - R11
     - Capacitance across the coil outside the C1-C2 string dilutes the
       negative resistance.
     - blocks startup_margin
     - The margin is measured, not computed: startup takes the coil's own
       admittance out of an .ac run of the whole loaded core, so every
       capacitance across the coil is in it. It prints ct_pf beside margin.
     - startup at every corner
   * - R12
     - On-die decoupling near 50 pF resonates with 2 nH of bond wire at the
       carrier.
     - risks function
     - No VDD to VSS decoupling is placed on the die. C_LR closes M1's loop to
       VDD. The benches carry the bond-wire models and print the ripple.
     - top.vdd_ripple_mv
   * - C1
     - Trim switches overstressed off and forward-biased on at the highest
       code.
     - reliability
     - The switches are nfet_g5v0d10v5 (5 V oxide, off terminals at VDD), and
       the LR-side MIM is 6 times the LG-side one so that on terminals swing
       about one seventh of the tank. M1, the buffer input and the detector's
       peak follower are checked too, at the highest code with a coil of Q 45
       and IREF 25 % high (F3).
     - osc at every corner (rows trim_switch_oxide, trim_switch_junction,
       core_oxide, buffer_oxide, detector_oxide)
   * - C2
     - Binding rows pass on schematics although they are required on
       extracted transistors.
     - blocks release 0.2
     - The core, bias mirror and detector are drawn, LVS-clean and simulated
       as their merged extractions in every bench of signoff/cinola.toml;
       each also has a configuration of its own with DRC, LVS and one row.
     - signoff/cinola_core.toml, cinola_bias.toml, cinola_det.toml and every
       row of signoff/cinola.toml
   * - C3
     - Comparator offset can flag a dead tank with no row seeing it.
     - blocks function
     - det ramps the tank from zero in each mismatch sample and prints the
       trip amplitude, which must lie above 20 mV and below 200 mV.
     - det.trip_mv with 16 samples (rows dead_tank_flag and live_tank_flag)
   * - C4
     - The trip rows draw mismatch at tt alone. At ff_hot the same seeds trip
       at 165.0 to 207.6 mV, over live_tank_flag's 200 mV at seed 9, because
       the input pair's channel charge pulls the hold node (C2) about 10 mV
       low at each strobe while DETT recovers through its follower.
     - blocks function
     - CT in cinola_cmp, four 20.5 um MIM units from DETT to VSS as C2, so the
       kickback moves both inputs alike. The threshold stays at 100 mV. The
       trip reads 117.2 to 170.3 mV at ff_hot and 132.5 to 169.5 mV at tt
       (doc/notes/comparator-trip.rst).
     - det with 16 samples at tt and at ff_hot (rows dead_tank_flag,
       live_tank_flag, dead_tank_flag_fast, live_tank_flag_fast)
   * - F1
     - The highest code makes 1.37 to 1.48 V while det drives only 200 mV to
       1.1 V, and the peak follower sees 2.13 to 2.31 V of oxide stress.
     - blocks detector_error
     - The highest code is bounded (F3) to 0.82 to 0.94 V, a capacitive
       divider of 0.75 sits ahead of the followers, VTHN is 0.6 VDD, and
       DETP - DETN reads 0.68 times the tank amplitude
       (doc/notes/detector-range.rst). det drives 200 mV to 1.1 V.
     - det at every corner with 16 samples (rows detector_error,
       detector_headroom); osc (row detector_oxide)
   * - F2
     - At tt the carrier settles 0.28 % above the figure freq took at 600 ns,
       outside frequency_centre.
     - blocks frequency_centre
     - The buffer's input bias went from 100 to 10 kohm, so the input settles
       in 60 to 75 ns after the tail step at EN, and the bank's bias from 250
       to 50 and 10 kohm for the settling after power-on
       (doc/notes/carrier-settling.rst). freq takes the carrier at 400 to
       600 ns.
     - freq at every corner; top.drift_ppm (row carrier_drift)
   * - F3
     - A coil of Q 45 at the highest code gives 1.70 V, M1 2.02 V gate to
       drain and the detector's follower 2.53 V.
     - reliability
     - The highest code draws about 3.0 mA instead of 5 mA
       (doc/notes/highest-code-amplitude.rst). Every stress row is judged with
       a coil of Q 45, IREF 25 % high and 0.1 ohm of loop wiring.
     - osc with at = {rcoil, iref, rloop} at every corner
   * - F4
     - Capacitance-only extraction hides the tank loop's series resistance;
       0.24 ohm takes the margin at ff_hot below 1.5.
     - blocks startup_margin
     - rloop (0.25 ohm) sits in series with the coil and rgate (6 ohm) ahead
       of M1's gate in every bench; the layout script computes 0.168 and
       4.63 ohm, so the larger figures stay. The lowest code was resized with
       them in place (doc/notes/tank-loop-wiring.rst).
     - startup, osc and top at every corner
   * - F5
     - No run checks the start-up margin after the mirror's mismatch.
     - risks startup_margin
     - startup with 16 fixed-seed samples at tt.
     - row startup_mismatch
   * - F6
     - After a supply ramp the detector's coupling has not settled, so READY
       comes early and a dead tank could flag.
     - blocks wake_amplitude
     - A transmission gate holds the follower's gate at VTHN in power-down,
       and the input coupling settles in 0.4 us (doc/notes/detector-range.rst).
     - ramp (rows ramp_wake_time, ramp_wake_amplitude)
   * - F7
     - The PLL pins read 87 mV at ss_cold with IREF 25 % low.
     - risks function
     - The buffer tail went from 6.4 to 7.6 mA, which left 80 and 89 mV at
       ff_hot at the low ends of IREF and coil Q. Five attempts traded that
       against buffer_oxide at the high end; the sixth moved the pair's gates
       from LR to 0.62 VDD and rebuilt the buffer around the headroom it gave
       (doc/notes/operating-range.rst, doc/attempts/).
     - top with at = {iref} and at = {rcoil} at ss_cold and ff_hot (rows
       range_iref_wake, range_iref_pll, range_coil_wake, range_coil_pll); osc
       (row buffer_oxide)
   * - B1
     - The buffer's cross-coupling (CX) oscillated at 90 MHz with the coil open
       and OUTN unterminated, loop gain 1.08 at tt.
     - blocks function
     - The reference gate is biased through 200 ohm, a high pass near 200 MHz
       with CX, and the bias node has 8 pF (doc/notes/buffer-cross-coupling.rst).
     - ring at every corner, OUTN terminated and open (row buffer_ring)
   * - B2
     - With the new buffer the least PLL swing at IREF 15 uA is at ss_cold
       (103 mV), where the tail mirror works in triode, not at ff_hot, where
       the range rows were judged.
     - risks function
     - The gates sit at 0.62 instead of 0.60 VDD (107 mV on the oscillator
       circuit, buffer_oxide 1.91 V), and the range rows are judged at ss_cold
       and ff_hot.
     - top at ss_cold and ff_hot (range rows)
   * - B3
     - In power-down the stiff divider's PMOS switch leaked 0.24 uA at ff_hot
       and lifted the gate bias to 0.65 VDD, so EN stepped the gates.
     - risks buffer_oxide
     - The switch is an hvt device.
     - pd at every corner; osc (row buffer_oxide, wake-up included)
   * - B4
     - The weak bias divider used res_xhigh_po, which has no temperature
       coefficient in ngspice.
     - risks powerdown_current
     - res_high_po, 2 Mohm.
     - pd at every corner (row powerdown_current)
   * - P1
     - Magic extracts one device a finger, and a transient of the extracted
       blocks took 45 times as long as the schematic.
     - blocks CI time
     - layout/merge.tcl flattens each block, extracts it and merges parallel
       fingers into one device with their widths, junction areas and
       perimeters summed; signoff checks that it matches the schematic. The
       extracted top run takes about as long as the schematic one.
     - pex of the three drawn configurations; every extracted run

   * - P4
     - A model whose capacitances come from .ac alone sits at the small-signal
       resonance, above the large-signal carrier, and one fitted at the judged
       code passes by construction.
     - blocks model_frequency
     - The model's conductance and capacitance both move with the amplitude,
       fitted from an .ac and transients at codes 0 and 15, and its carrier is
       judged at code 7 (doc/notes/core-model.rst).
     - model at every corner (rows model_frequency, model_spin); fault
       bias_base_leg
   * - P5
     - The and3b clock stop gave a gating check on PD with negative hold
       slack, no timed path through READY and TIMEOUT, and a runt last pulse.
     - blocks flow_slack_slow, flow_slack_fast
     - PD stops CLK in a static and2b cell and READY or TIMEOUT through the
       kit's latch clock gate (dlclkp), so the last pulse is whole and STA
       times the enable. PD is asynchronous in the SDC and its release is
       a case of the logic bench.
     - flow (rows flow_slack_slow, flow_slack_fast, flow_violations); logic
       (row logic_bench); pd and top at every corner with the new gate netlist
   * - P6
     - With CMPEN two cycles after EN, the lowest-code tank at tt is past the
       threshold before the first strobe (kicked to 19 mV, growing by e in
       12.6 ns), so a controller that waits for a low decision never arms,
       and one that arms on the synchroniser's zeros counts a stale hold node.
     - blocks wake_time, logic_bench, fault detector_clamp
     - CMPEN rises one edge before EN, so the first decision reads the
       clamped hold node before the tank starts. A two-stage copy of CMPEN
       marks the synchronised samples that are decisions, and only a low one
       arms the count. The comparator's latch is preset while CMPEN is low,
       so a first decision that cannot resolve (a stale node near 1.6 V
       against DETT floating at 1.28 V) reads high
       (doc/notes/controller-arming.rst).
     - logic (row logic_bench, with tanks as fast as top showed); top at
       every corner; faults detector_clamp and ctrl_sync
   * - G1
     - With the hold-node clamp left out and the coil open, a stale node just
       below the level where the first decision flips (1.165 to 1.19 V at
       ff_hot) reads low at that decision, the count arms, the node stays
       above DETT for six decisions and READY rises 210.6 ns after release.
       The dead bench started the node at 1.6 V only, and the levels tried
       by hand stopped about 50 mV short of the flip, so the planted fault
       was listed as not caught.
     - blocks fault detector_clamp_dead
     - No circuit change. The clamp is the only guard against a false READY
       from a stale hold node. dead finds the flip at each corner by
       bisection of short runs to the first decision and wakes the macro
       from 6.25 and 12.5 mV below it (from 1.6 V where nothing flips), with
       steps of up to 2 ns (doc/notes/controller-arming.rst).
     - dead at every corner (rows dead_tank_ready, dead_tank_timeout); fault
       detector_clamp_dead (READY at 210.65 ns at ff_hot)
   * - G17
     - The frequency-noise estimate left out the bias chain and used the tank
       formula with the peak amplitude and the coil at the die's temperature:
       0.100 Hz/rtHz at tt, against 0.234 with the bias chain, the factor of 2
       and the coil at 27 C.
     - misreads a stretch row
     - The tail's noise at 100 kHz (a copy of the mirror, .noise) times df/dI
       from two transients with IREF 2.5 % apart, added in power to the tank's
       share; thermal and flicker split by meas/post_noise.tcl
       (doc/notes/frequency-noise.rst).
     - noise at every corner (row frequency_noise, fn_flicker_hz);
       tests/meas/post_noise.test
   * - G18
     - At ff_hot the diode XMD's thermal noise (0.428 nA/rtHz in the tail)
       times 1.10 kHz/uA puts the estimate at 0.494 Hz/rtHz, over 0.3.
     - misses a stretch row
     - None in this release. An RC of 1 Mohm is worse than none, 10 Mohm
       meets it but does not wake, and 10 Mohm with a wake-up bypass met it in a
       netlist run that is not drawn (doc/attempts/frequency-noise-1.rst to
       frequency-noise-4.rst).
     - noise at ff_hot (row frequency_noise, printed as missed)
   * - G20
     - The mirror's gate, also the IREF pin, carried 38 to 40 mV peak to peak
       of the carrier against the die's VSS (124 mV against ground at ss_cold), which held the highest code's amplitude about
       11 % low and let the buffer's swing reach the core's tail.
     - moves the amplitude law
     - A 7.3 pF MIM array from the gate to VSS: 16 to 18 mV against the die's
       VSS at every corner.
     - osc at ff_hot (row gate_ripple, at most 25 mV); osc, startup, top and
       ramp rerun with it
   * - G2
     - Magic puts the metal4-over-metal3 overlap (84.03 aF/um2) between the
       plates of every MIM on top of the kit's MIM model: 2.98 pF too much in
       the core, 385 fF in the detector. With it taken off, the ff_hot trim
       fell to code 63 of the old bank, and that bank could not reach 500 MHz.
     - blocks trim on silicon at the fast corner
     - layout/netlist.tcl takes the overlap off each pair of plate nets in the
       merged extraction. The trim unit grew to 7.96 um and 19.77 um plates
       with eight-finger switches, and CF went from 6 to 2 units, so 63 codes
       cover 9 to 11 nH at every corner (freq at ff_hot with 9 nH: code 52 of
       the earlier 7.70 um unit, +0.068 %; at ss_cold with 11 nH: code 1 of
       that unit, so CF was cut further).
     - tests/layout/netlist.test and mim_unit.test (one drawn unit);
       freq at every corner (rows trim_9nh, trim_9nh_code, trim_11nh,
       trim_11nh_code)
   * - G4
     - The loop-resistance figure counted 16 CF units where 6 were drawn,
       both metal5 strips where one feeds a row, and took code 63; at code 0
       the drawn loop is 0.52 ohm at typical sheets and 0.61 ohm at the high
       ones, against the 0.25 ohm every bench used.
     - risks startup_margin
     - The core's layout script writes rloop as a function of the deck's
       trim code and rgate, both in the kit's rm2 to rm5, rp1, rcp1, rcl1 and
       rcvia to rcvia4, to build/layout/cinola_core_wiring.spice, which every
       bench takes through its fixture. The base leg went from 72 to 80
       fingers (startup ff_hot 1.83 before the leg, at code 38 with 10 nH;
       9 nH at code 56: 1.50).
     - startup at every corner (rows startup_margin, startup_mismatch,
       startup_9nh)
   * - G5
     - The LG metal5 strips overlapped the LR rails by 0.7 um on both edges of
       every channel.
     - costs trim range
     - LR rails narrowed to 5.8 um inside the strips: LG-LR wiring
       capacitance 350 to 248 fF in the merged extraction.
     - freq at ff_hot
   * - G9
     - Behind a pad the tank sees more capacitance and ESD diodes, and the
       macro always sits behind one.
     - risks every row once the macro sits behind pads
     - The benches carry the kit's analog ESD pad with its VDDIO diodes on
       the corner's vddio and 90 fF of pad metal. The kit's netlist sizes its
       diodes for a simulator that scales areas, so they are restated as
       50 um2 and 102 um. Its five VSSIO diodes are left out, because with
       them the osc run at ss_cold at the stress point stops with a time step
       too small on a diode's internal node; that stays open. freq copes with
       codes at which the tank does not start.
     - osc at the stress point (row pad_diode_forward, -0.092 V at tt,
       -0.242 V at ss_cold, pending);
       tests/meas/freq_bench.test
   * - G3
     - The whole-circuit benches trim with EN low and run about 0.9 % above
       500 MHz (top at tt after these changes, carrier_pct 0.898; 1.54 and
       2.45 % with IREF 15 uA and Q 20).
     - every whole-circuit row is judged off its carrier
     - Open. Holding PD low at DC with a nodeset on EN and CMPEN gave the
       enabled state in one netlist and not in the next, so it was dropped;
       top prints carrier_pct, and no row holds it yet.
     - top at every corner (figure carrier_pct)
   * - G14
     - CI took 35.1 minutes on 8 cores and about 3.4 CPU-hours, with 18
       sign-off jobs on 8 cores.
     - risks every landing
     - One sign-off job a core, KLU on the whole-circuit transients (a
       quarter faster, same figures at tt), pd with the step left to the
       clock's edges (22 s against 283 s at ff_hot, same current), dead with
       a 2 ns limit.
     - .ci/run on a fresh clone, timed (README)
   * - D1
     - Settled reading 5.7 % low at tt, spread by one 0.8 um bleed device to
       -11.3 % (mean less 3 sigma).
     - blocks detector_error
     - Detector legs in one row of 2 um long fingers; CCOMP; scale 0.66.
     - det_settled (three rows); osc (detector_in_place)
   * - D2
     - Documents gave the earlier bank's trim step, and said neither that
       IREF is sunk in power-down nor that PD must be high at power-on.
     - misleads users
     - README and datasheet
     - freq at tt; pd, iref 0; ramp; logic_reset
