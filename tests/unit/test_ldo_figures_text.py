"""The LDO benches' figures name a failed case without this machine's folders (no tools)."""
from __future__ import annotations

import math

from blocks.ldo.benches import __main__ as B


def test_paths_are_shown_from_build_on():
    f = B._no_machine_path
    assert f("ngspice failed (log: /srv/runs/x_1/build/ldo/benches/full/dc/a/deck.log)") == \
        "ngspice failed (log: build/ldo/benches/full/dc/a/deck.log)"
    assert f("build/ldo/a stays; /usr/local/bin/ngspice stays") == "build/ldo/a stays; /usr/local/bin/ngspice stays"


def test_a_failed_case_is_unresolved_and_names_no_machine_folder():
    case = B.Case("dc", "hh", -40.0, 2.7)
    err = "ngspice: exit 0: Warning: singular matrix (log: /srv/runs/run_x/build/ldo/benches/full/dc/dc_hh/deck.log)"
    fig, raw = B.figures({case: {"error": err}}, (1.746, 1.854))
    for row in B.rows_of(case):
        e = fig[row][0]
        assert math.isnan(e["value"]) and e["suspect"].startswith("simulation failed")
        assert "/srv/" not in e["suspect"] and "build/ldo/benches/full/dc/dc_hh/deck.log" in e["suspect"]
