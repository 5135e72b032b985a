"""Current mirrors of 5 V MOS units, common-centroid, with dummies and the guard ring of their type."""
from __future__ import annotations

from joltkit.primitives.base import Primitive
from joltkit.primitives.mos_array import (_check_size, MosType, Nets, array_name, centroid_pattern, draw_mos_array,
                                          with_dummies)


def mirror_counts(ratios: tuple[int, ...], units: int) -> dict[str, int]:
    """Unit counts per device: REF and OUT1..OUTk from ratios (ref first) times `units` per ratio step."""
    if len(ratios) < 2:
        raise ValueError(f"ratios={ratios!r}: give the reference and at least one output, e.g. (1, 2)")
    for r in ratios:
        if isinstance(r, bool) or not isinstance(r, int) or not 1 <= r <= 16:
            raise ValueError(f"ratio {r!r} in {ratios}: allowed integers 1..16")
    if isinstance(units, bool) or not isinstance(units, int) or not 1 <= units <= 8:
        raise ValueError(f"units={units!r}: allowed integers 1..8 per ratio step")
    names = ["REF"] + (["OUT"] if len(ratios) == 2 else [f"OUT{i}" for i in range(1, len(ratios))])
    return {n: r * units for n, r in zip(names, ratios)}


def current_mirror(mos: MosType = "nfet", w: float = 2.0, l: float = 2.0, ratios: tuple[int, ...] = (1, 2),
                   units: int = 1, rows: int = 1, n_dummy: int = 1) -> Primitive:
    """A current mirror: diode-connected reference REF and outputs with integer ratios to it.

    Each device is `ratio x units` single-finger units (w x l); all units share one common centroid
    (see mos_array.centroid_pattern), with `n_dummy` dummies at both ends of each row, gates strapped on a
    met1 bar per row and tied to REF, sources on a common track. Ports (met3 buses, labels at their tops)::

        REF   reference drain = gates (diode)        ratios (1, 2)    -> REF, OUT
        OUTk  output drains (OUT for one output)     ratios (1, 2, 4) -> REF, OUT1, OUT2
        S     common source                          B: guard ring (met1, right side): substrate for
                                                        nfet, N-well for pfet

        one row, ratios (1, 2), n_dummy 1:   D  OUT  REF  OUT  D      (pitch = diff width + 0.6 um)

    Raises ValueError for ratios with no common-centroid arrangement in `rows` rows (odd counts).
    """
    _check_size(mos, w, l)
    counts = mirror_counts(tuple(ratios), units)
    grid = with_dummies(centroid_pattern(counts, rows), n_dummy)
    name = array_name("mirror", mos, w, l, counts, rows, n_dummy)
    outs = [g for g in counts if g != "REF"]
    nets = Nets(drain={g: g for g in counts}, gate={g: "REF" for g in counts})
    prim = draw_mos_array(name, mos, w, l, grid, nets, "common", ["REF", *outs, "S", "B"])
    prim.params = prim.params | dict(mos=mos, w=w, l=l, ratios=list(ratios), units=units, rows=rows, n_dummy=n_dummy,
                       grid=grid)
    return prim
