"""ngspice benches for joltkit_ldo (the xschem LVS netlist build/ldo/joltkit_ldo.spice, included as it is).

Every deck is a template of a `Point` (corner, temperature, VIN); ideal sources and loads only here:
VIN an ideal source, the load an ideal current sink, the external output capacitor 1 µF in series with
ESR = 10 mΩ (spec.yaml's conditions), VSS returned through a 0 V source that reads the ground current.

The loop-gain bench needs a break inside the block: `probe_netlist` rewrites the exported netlist so that
the pass drain is a fourth pin VOUTP (nothing else changes), and the bench joins VOUTP to VOUT through a
0 V source with an AC current injection (Middlebrook's double injection; the DC loop stays closed).

    .venv/bin/python -m blocks.ldo.benches [--short|--full] [--only dc,dropout,loop,...]
"""
