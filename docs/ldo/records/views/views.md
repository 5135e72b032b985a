## Views of joltkit_ldo

LEF `joltkit_ldo.lef`: 464.645 × 243.5 µm, pins VIN, VOUT, VSS, obstructions on li1, met1, met2, met3, met4; read back: klayout pins match, openroad pins match.

Verilog-A model `blocks/ldo/joltkit_ldo.va` (OSDI via openvaf) against the transistor level in the same benches (tt, 27 °C):

| figure | transistor | model | difference | tolerance | within | |
|---|---|---|---|---|---|---|
| vout_0 | 1.807 V | 1.807 V | -174.0 µV | 5.000 mV | yes | prediction |
| vout_1u | 1.807 V | 1.807 V | -4.774 nV | 5.000 mV | yes | fit target |
| vout_20m | 1.796 V | 1.799 V | 2.987 mV | 5.000 mV | yes | fit target |
| load_reg | 10.48 mV | 7.489 mV | -2.987 mV | 2.000 mV | NO | fit target |
| line_reg_1u | 2.970 mV | 2.970 mV | 6.440 nV | 3.000 mV | yes | fit target |
| dropout | 110.3 mV | 154.3 mV | 44.00 mV | 30.00 mV | NO | fit target |
| iq_1u | 3.035 µA | 3.039 µA | 4.611 nA | 200.0 nA | yes | fit target |
| iq_1u_5p5 | 3.290 µA | 3.285 µA | -4.610 nA | 200.0 nA | yes | fit target |
| iq_20m | 3.402 µA | 3.403 µA | 822.0 pA | 200.0 nA | yes | fit target |
| psrr_1u | 65.12 dB | 65.15 dB | 0.03 dB | 3.00 dB | yes | fit target |
| psrr_20m | 43.00 dB | 43.15 dB | 0.15 dB | 3.00 dB | yes | fit target |
| undershoot | 368.7 mV | 368.9 mV | 121.2 µV | 15.00 mV | yes | fit target |
| vout_20m_5p5 | 1.799 V | 1.804 V | 4.747 mV | 5.000 mV | yes | prediction |
| iq_0 | 3.031 µA | 3.039 µA | 8.414 nA | 200.0 nA | yes | prediction |
| iq_20m_5p5 | 3.639 µA | 3.645 µA | 5.513 nA | 200.0 nA | yes | prediction |
