# A revision without a reason: refused.
block: demo
brief:
  - {row: dropout, figure: "≤ 200 mV at 20 mA"}
  - {row: quiescent current, figure: "≤ 5 µA, flat over load"}
rows:
  - id: dropout
    brief_row: dropout
    brief: "≤ 200 mV at 20 mA"
    parameter: dropout voltage
    conditions: "IOUT = 20 mA"
    unit: V
    min: null
    typ: null
    max: 0.2
    bench: dropout
    revisions:
      - {figure: "≤ 250 mV at 20 mA", ref: dropout_worst, max: 0.25}
  - id: iq
    brief_row: quiescent current
    brief: "≤ 5 µA, flat over load"
    parameter: quiescent current
    conditions: "IOUT 0 to 20 mA"
    unit: A
    min: null
    typ: null
    max: 5.0e-6
    bench: iq
    revisions: []
    hand: {ref: iq_125, status: met}
  - id: line_reg
    brief_row: null
    parameter: line regulation
    conditions: "VIN 2.7 to 5.5 V"
    unit: V
    max: 0.009
    bench: line_sweep
    derived: "0.5 % of VOUT"
