* Off-die sensing coil and spin sample, bench models

* COIL
* 10 nH with Q = 30 at 500 MHz: R = 2 pi 500 MHz 10 nH / 30 = 1.047 ohm.
* rcoil moves Q over the datasheet's coil range (1.571 ohm is Q 20, 0.698 ohm Q 45).
* lcoil moves the inductance over the datasheet's coil range (9 to 11 nH).
* rloop is the on-die tank loop's wiring at the deck's trim code (benches/fixture.spice).
.param lcoil=10n rcoil=1.047 rloop={wiring_loop(code)}
* The spin sample scales L by (1 + eta chi'), Electron Spin Resonance detectors
* from 400 MHz to 360 GHz, section 1.3: L_chi = L + L eta chi'.
.subckt cinola_coil LG LR eta_chi=0
L1 LG N1 {lcoil * (1 + eta_chi)}
R1 N1 LR {rcoil + rloop}
.ends cinola_coil

* SPIN SAMPLE
* chi' of a Bloch line without saturation, same reference, section 1.3:
* chi' = -(1/2) (w - w0) T2^2 w0 chi0 / (1 + T2^2 (w - w0)^2).
* x = (w - w0) T2 is the detuning in linewidths, peak = w0 T2 chi0.
.func chi_disp(x, peak) {-0.5 * peak * x / (1 + x * x)}
