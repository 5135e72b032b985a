# Recorded operating points of joltkit_ldo (ngspice `wrnodev` files)

Each `.ic` file is what ngspice-45 wrote with `wrnodev` right after a plain `op` (no `.nodeset`, no `.ic`) of
the LDO's simulation netlist (circuit of cbc7d64, netlist sha256 3f647721bc17cd26) in a bench of `VIN`, `X1 vin
vout vss joltkit_ldo`, a load resistor and COUT 1 µF with 10 mΩ, with the kit's combined library. The first line
of each file names the section, temperature, VIN and load. Recorded on 2026-12-18 while measuring the plain op over
tt ss ff sf fs ll hh × −40/27/125 °C × VIN 2.7/5.5 V × 0, 1 µA, 20 mA (13 of the 126 landed beyond the rails).

| file | what the op landed on |
|---|---|
| rup_string.ic | the Rup string's inner nets at ±1.4e15 V, VOUT = VIN (tt −40 °C 2.7 V 0 A); the old mean-|v| screen passes it |
| rup_inner_model_node.ic | the same string with a model-internal node at 2 kV, VOUT = VIN (sf 27 °C 5.5 V 0 A) |
| ns_27kV.ic | the Rs unit's inner node at 27.77 kV, VOUT = VIN (tt −40 °C 5.5 V 0 A) |
| divider_strings.ic | the divider string at −3.1 kV, VOUT 5.92 V (tt 125 °C 5.5 V 1 µA) |
| regulating.ic | the regulating point, every node within the rails (tt 27 °C 2.7 V 1 µA) |

tests/unit/test_opstate.py replays them through joltkit.sim.opstate.
