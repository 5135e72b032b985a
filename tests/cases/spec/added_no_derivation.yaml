# An added row without a derivation: refused.
block: demo
required:
  - {row: dropout, figure: "≤ 200 mV at 20 mA"}
  - {row: quiescent current, figure: "≤ 5 µA, flat over load"}
rows:
  - id: dropout
    required_row: dropout
    required: "≤ 200 mV at 20 mA"
    parameter: dropout voltage
    conditions: "IOUT = 20 mA"
    unit: V
    resolution: {digits: 4}
    min: null
    typ: null
    max: 0.2
    bench: dropout
  - id: iq
    required_row: quiescent current
    required: "≤ 5 µA, flat over load"
    parameter: quiescent current
    conditions: "IOUT 0 to 20 mA"
    unit: A
    resolution: {digits: 4}
    min: null
    typ: null
    max: 5.0e-6
    bench: iq
    hand: {ref: iq_125, status: met}
  - id: line_reg
    required_row: null
    parameter: line regulation
    conditions: "VIN 2.7 to 5.5 V"
    unit: V
    resolution: {digits: 4}
    max: 0.009
    bench: line_sweep
