Tank loop and gate wiring
=========================

The extraction is capacitance only, so the series resistance of the drawn tank
loop (LG and LR routes, MIM plates, their contacts and vias) and of M1's poly
gate never reaches an extracted run. With the lowest code sized at a margin of
1.84 at ff_hot, a quarter of an ohm in the loop was enough to take the margin
below the row's 1.5.

What we did:

- Every bench that carries the coil takes two wiring parameters. rloop sits in
  series with the coil (spice/coil.spice), and rgate joins LG to M1's gate,
  which the core brings out on its own pin G (spice/cinola.spice,
  benches/osc_fixture.spice). The benches use rloop = 0.25 ohm and rgate = 6 ohm.
- With both in place, startup read a margin of 1.50 at ff_hot (schematic). M1
  went from 500 um to 800 um, which moved it further into weak inversion and
  gave 1.76, and the lowest-code tail from 53 to 72 diode fingers (1.35 mA at
  typical), which gave 1.83 (startup, schematic, ff_hot).
- The core's layout script computes both figures from its own geometry and the
  kit's sheet and cut resistances: rloop = 0.168 ohm and rgate = 4.63 ohm
  (printed by `make build/layout/cinola_core.gds`). The bench values are the
  larger ones, so they stay in every extracted run.
- The stress rows use rloop = 0.1 ohm instead, below the drawn figure, because
  less loss gives a larger amplitude there.

On the extracted core, bias and detector, startup read 1.81 at ff_hot, 2.35 at
tt and 2.77 at ss_cold. The buffer's input bias then went from 20 to 10 kohm
for settling (doc/notes/carrier-settling.rst), and its loss took the CI run to
1.79 at ff_hot, 2.33 at tt and 2.78 at ss_cold, and 2.27 to 2.36 over 16
mismatch samples at tt. The ff_hot figure sits 0.3 % under the 1.8 design
target; one more diode finger on the lowest code would restore it.
