"""Common-centroid differential pairs of 5 V MOS units with dummies and a guard ring."""
from __future__ import annotations

from joltkit.primitives.base import Primitive
from joltkit.primitives.mos_array import (_check_size, MosType, Nets, array_name, centroid_pattern, draw_mos_array,
                                          with_dummies)


def diff_pair(mos: MosType = "nfet", w: float = 4.0, l: float = 1.0, units: int = 2, rows: int = 2,
              n_dummy: int = 1) -> Primitive:
    """A differential pair: devices A and B of `units` single-finger units each (w x l), common source.

    Units pair up about the array centre (rows 2, units 2 -> A B / B A, a cross-quad), so A's and B's
    centroids coincide; `n_dummy` dummies at both ends of each row. Gates: A from the top contacts to a met2
    track above each row, B from the bottom contacts to a track below, so neither crosses the other. Drains
    DA and DB run on met2 tracks of the same length across every row, with one via per unit on each side
    (equal wire length and via count). Ports (met3 buses, labels at their tops)::

        GA GB   gates        DA DB   drains       S   common source
        B       guard ring (met1, right side): substrate for nfet, N-well for pfet

        rows 2, units 2, n_dummy 1:     D  B  A  D
                                         D  A  B  D

    Raises ValueError when `units` has no common-centroid arrangement in `rows` rows.
    """
    _check_size(mos, w, l)
    if isinstance(units, bool) or not isinstance(units, int) or not 1 <= units <= 32:
        raise ValueError(f"units={units!r}: allowed integers 1..32 per device")
    counts = {"A": units, "B": units}
    grid = with_dummies(centroid_pattern(counts, rows), n_dummy)
    name = array_name("dpair", mos, w, l, counts, rows, n_dummy)
    nets = Nets(drain={"A": "DA", "B": "DB"}, gate={"A": "GA", "B": "GB"})
    prim = draw_mos_array(name, mos, w, l, grid, nets, "split", ["GA", "GB", "DA", "DB", "S", "B"])
    prim.params = prim.params | dict(mos=mos, w=w, l=l, units=units, rows=rows, n_dummy=n_dummy, grid=grid)
    return prim
