Power-down current at ff_hot
============================

The first full run read 5.19 uA in power-down at ff_hot (pd bench, schematic),
over the 5 uA row. An operating point with PD high listed the devices that
conduct from VDD:

- the detector's follower drain switch, a 10 um PMOS held off: 1.8 uA;
- the comparator's PMOS devices in its gating logic and latch: 1.9 uA;
- the four trim-bit inverters whose bit is high: 0.2 uA each;
- the stiff leg's top switch: 0.39 uA;
- the VCM divider: 0.51 uA.

Fix: those PMOS devices are pfet_01v8_hvt. The stiff-leg switch went from
100 um to 150 um to keep its 20 ohm. The same bench now reads 0.59 uA at
ff_hot. The controller draws about 71 nA of it.
