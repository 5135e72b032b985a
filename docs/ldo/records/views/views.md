## Views of joltkit_ldo

LEF `joltkit_ldo.lef`: 394.685 × 211.3 µm, pins VIN, VOUT, VSS, obstructions on li1, met1, met2, met3, met4; read back: klayout pins match, openroad pins match.

Verilog-A model `blocks/ldo/joltkit_ldo.va` (OSDI via openvaf) against the transistor level in the same benches (tt, 27 °C):

| figure | transistor | model | difference | tolerance | within | |
|---|---|---|---|---|---|---|
| vout_0 | 1.804 V | 1.804 V | -202.0 µV | 5.000 mV | yes | prediction |
| vout_1u | 1.804 V | 1.804 V | 417.0 pV | 5.000 mV | yes | fit target |
| vout_20m | 1.793 V | 1.793 V | 516.0 µV | 5.000 mV | yes | fit target |
| load_reg | 11.32 mV | 10.81 mV | -516.0 µV | 2.000 mV | yes | fit target |
| line_reg_1u | 2.931 mV | 2.931 mV | 29.00 pV | 3.000 mV | yes | fit target |
| dropout | 137.5 mV | 152.4 mV | 14.91 mV | 30.00 mV | yes | fit target |
| iq_1u | 3.036 µA | 3.037 µA | 701.2 pA | 200.0 nA | yes | fit target |
| iq_1u_5p5 | 3.292 µA | 3.292 µA | -701.1 pA | 200.0 nA | yes | fit target |
| iq_20m | 3.340 µA | 3.339 µA | -1.238 nA | 200.0 nA | yes | fit target |
| psrr_1u | 67.97 dB | 67.97 dB | 0.00 dB | 3.00 dB | yes | fit target |
| psrr_20m | 49.83 dB | 49.84 dB | 0.01 dB | 3.00 dB | yes | fit target |
| undershoot | 296.4 mV | 296.4 mV | -1.850 µV | 15.00 mV | yes | fit target |
| vout_20m_5p5 | 1.796 V | 1.797 V | 1.306 mV | 5.000 mV | yes | prediction |
| iq_0 | 3.035 µA | 3.037 µA | 2.169 nA | 200.0 nA | yes | prediction |
| iq_20m_5p5 | 3.593 µA | 3.594 µA | 1.416 nA | 200.0 nA | yes | prediction |
