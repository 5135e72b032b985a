# The primitive gallery: every cell `make primitives` draws and signs off (small, typical, large per
# primitive). builder: a name in joltkit.primitives.BUILDERS; params: its keyword arguments.
- {builder: guard_ring, size: small, params: {kind: p, width: 2.0, height: 1.5}}
- {builder: guard_ring, size: typical, params: {kind: p, width: 5.0, height: 5.0}}
- {builder: guard_ring, size: large, params: {kind: n, width: 40.0, height: 20.0}}
- {builder: mos_in_ring, size: small, params: {mos: nfet, w: 1.0, l: 0.5, nf: 1}}
- {builder: mos_in_ring, size: typical, params: {mos: nfet, w: 5.0, l: 1.0, nf: 2}}
- {builder: mos_in_ring, size: typical, params: {mos: pfet, w: 5.0, l: 1.0, nf: 2}}
- {builder: mos_in_ring, size: large, params: {mos: pfet, w: 20.0, l: 0.5, nf: 16}}
