"""Post-layout pairs of joltkit_cp2x: each deck of the post-layout form runs on the netlist extracted in the Magic
style spec.yaml pairs its corner with (`post_layout_pairs`, joltkit.spec.pairs).

plan() is the post-layout form's decks, each with its style (pure: the spec file and the case list only);
netlists() extracts every style the plan needs once (the sign-off extraction, blocks.cp2x.layout.signoff, is
the ngspice() one) and returns each corner's netlist for benches.run_form; check_records() holds the styles
the finished decks were simulated on (read from each netlist's first line) against the spec's pairs.
"""
from __future__ import annotations

from pathlib import Path
from typing import Iterable, Mapping

from blocks.cp2x import benches, check
from blocks.cp2x.design import DESIGN, Design
from joltkit.spec import pairs

FORM = "short"  # the form `python -m blocks.cp2x` runs post-layout
# CI's subset (tests/integration/test_cp2x_layout.py): one startup_100u deck at tt 27 °C on the nominal
# extraction, a form of its own that UNMET.yaml entries name (runs.startup-tt27)
CI_FORM = "startup-tt27"
# the rows that one deck judges whole (the range rows vin, fclk and duty need their ends, other decks the rest)
CI_ROWS = ("vout_100u", "ripple", "t_nonoverlap", "t_gate_margin", "efficiency", "startup")


def plan(form: str = FORM, d: Design = DESIGN, spec_path: Path | None = None) -> list[tuple[benches.Case, str]]:
    """Every deck of `form` with the extraction style its corner is paired with; SpecError naming a corner
    that has no pair."""
    prs = pairs.load(spec_path or check.SPEC)
    return [(c, pairs.style_for(prs, c.corner)) for c in benches.cases(form, d)]


def corner_styles(plan_: Iterable[tuple[benches.Case, str]]) -> dict[str, str]:
    """corner -> style of a plan; ValueError naming a corner planned with two styles."""
    out: dict[str, str] = {}
    for c, style in plan_:
        if out.setdefault(c.corner, style) != style:
            raise ValueError(f"corner {c.corner!r} planned with {out[c.corner]} and {style}")
    return out


def extract_style(gds: Path, out: Path, style: str, d: Design = DESIGN) -> Path:
    """The sign-off extraction (blocks.cp2x.layout.signoff: MiM plates without a resistance network, the
    schematic's pins) of `gds` in `style`, into `out`."""
    from blocks.cp2x import layout
    from joltkit.verify.magic import extract, pex_env
    return extract(gds, layout.NAME, out, mode="pex", pins=layout.PINS, pex=pex_env(nets=layout.resistance_nets(d)),
                   style=style)


def netlists(rec: Mapping, out: Path, form: str = FORM, d: Design = DESIGN,
             spec_path: Path | None = None, progress=print) -> dict[str, Path]:
    """corner -> netlist for `form`'s post-layout decks: the sign-off extraction rec["pex"] for corners paired
    with ngspice() (its first line must say so), each other style extracted once from rec["gds"] into
    <out>/pex_<style tag>/."""
    import time

    from joltkit.verify.magic import NOMINAL_STYLE, netlist_style, style_tag
    styles = corner_styles(plan(form, d, spec_path))
    by_style: dict[str, Path] = {}
    for style in sorted(set(styles.values())):
        if style == NOMINAL_STYLE:
            p = Path(rec["pex"])
            if netlist_style(p) != NOMINAL_STYLE:
                raise ValueError(f"{p}: extraction style {netlist_style(p)} (not {NOMINAL_STYLE}); "
                                 f"sign the layout off again (python -m blocks.cp2x)")
        else:
            t = time.monotonic()
            p = extract_style(Path(rec["gds"]), Path(out) / f"pex_{style_tag(style)}", style, d)
            if progress:
                progress(f"extracted {style}: {p} ({time.monotonic() - t:.1f} s)")
        by_style[style] = p
    return {c: by_style[s] for c, s in styles.items()}


def check_records(records: Iterable[Mapping], spec_path: Path | None = None) -> None:
    """SpecError when the decks' (corner, style) — each record's style as read from the netlist it
    simulated — differ from the spec's pairs (a record without a style counts as 'none')."""
    ran = [(r["corner"], r.get("style") or "none") for r in records]
    pairs.check_plan(ran, pairs.load(spec_path or check.SPEC), "cp2x post-layout decks")
