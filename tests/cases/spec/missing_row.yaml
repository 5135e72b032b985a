# The brief's 'quiescent current' row has no row: the loader must refuse it.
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
      - {figure: "≤ 250 mV at 20 mA", reason: "worst-corner device limit, see key dropout_worst", ref: dropout_worst, max: 0.25}
  - id: line_reg
    brief_row: null
    parameter: line regulation
    conditions: "VIN 2.7 to 5.5 V"
    unit: V
    max: 0.009
    bench: line_sweep
    derived: "0.5 % of VOUT"
