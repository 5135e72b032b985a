# The primitive gallery: every cell `make primitives` draws and signs off (small, typical, large per
# primitive). builder: a name in joltkit.primitives.BUILDERS; params: its keyword arguments.
- {builder: guard_ring, size: small, params: {kind: p, width: 2.0, height: 1.5}}
- {builder: guard_ring, size: typical, params: {kind: p, width: 5.0, height: 5.0}}
- {builder: guard_ring, size: large, params: {kind: n, width: 40.0, height: 20.0}}
- {builder: mos_in_ring, size: small, params: {mos: nfet, w: 1.0, l: 0.5, nf: 1}}
- {builder: mos_in_ring, size: typical, params: {mos: nfet, w: 5.0, l: 1.0, nf: 2}}
- {builder: mos_in_ring, size: typical, params: {mos: pfet, w: 5.0, l: 1.0, nf: 2}}
- {builder: mos_in_ring, size: large, params: {mos: pfet, w: 20.0, l: 0.5, nf: 16}}
- {builder: current_mirror, size: small, params: {mos: nfet, w: 2.0, l: 2.0, ratios: [1, 1], units: 2, rows: 1, n_dummy: 1}}
- {builder: current_mirror, size: typical, params: {mos: pfet, w: 3.0, l: 1.0, ratios: [1, 2, 4], units: 2, rows: 2, n_dummy: 1}}
- {builder: current_mirror, size: large, params: {mos: nfet, w: 4.0, l: 4.0, ratios: [1, 8], units: 2, rows: 2, n_dummy: 2}}
- {builder: diff_pair, size: small, params: {mos: nfet, w: 2.0, l: 1.0, units: 2, rows: 2, n_dummy: 1}}
- {builder: diff_pair, size: typical, params: {mos: pfet, w: 4.0, l: 2.0, units: 4, rows: 2, n_dummy: 1}}
- {builder: diff_pair, size: large, params: {mos: nfet, w: 8.0, l: 1.0, units: 8, rows: 4, n_dummy: 2}}
- {builder: pnp_array, size: small, params: {nx: 3, ny: 3, dummies: false}}
- {builder: pnp_array, size: typical, params: {nx: 3, ny: 3, dummies: true}}
- {builder: pnp_array, size: large, params: {nx: 5, ny: 5, dummies: true}}
- {builder: res_array, size: small, params: {width: 0.35, length: 5.0, series: [2, 2]}}
- {builder: res_array, size: typical, params: {width: 0.69, length: 20.0, series: [2, 8], taps: {B: [4]}}}
- {builder: res_array, size: typical, params: {width: 1.41, length: 10.0, series: [3, 3], parallel: 2}}
- {builder: res_array, size: large, params: {width: 0.35, length: 40.0, series: [8, 24], dummies: 2, taps: {B: [8, 16]}}}
- {builder: mim_array, size: small, params: {w: 2.0, l: 2.0, counts: [1, 2]}}
- {builder: mim_array, size: typical, params: {w: 5.0, l: 5.0, counts: [2, 4]}}
- {builder: mim_array, size: large, params: {w: 10.0, l: 10.0, counts: [4, 16]}}
