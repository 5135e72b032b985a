"""The fixed fault list (tests/faults/list.yaml): read and validate it, apply a fault's patch to a copy, and
judge whether the check named for the fault caught it for its reason.

Every planted fault is a patch script under tests/faults/ (its first docstring line says it is a deliberate
test bug) with `apply(path, **args) -> str`: it damages the file at `path` in place (a copy in the test's own
folder: a GDS or a netlist) and returns what it changed; when the site it looks for is not there it raises
(the fault's test then fails, never skips). The list names, per fault: the design, the kind, what the patch
is applied to (target), its arguments, the check that must catch it and the verdict that check must give:

- `lvs`: `property_error` (netgen matched the circuits uniquely and reports a property error) or `mismatch`
  (no unique match, or a pin mismatch);
- `drc`: `{rule: R}`: the KLayout full deck counts rule R and Magic's drc(full) counts at least one error;
- `rings`: `pmos_outside` or `nmos_outside` (joltkit.verify.layout_checks.check_guard_rings);
- `tap_rings`: `open_ring` (joltkit.verify.layout_checks_taps.check_tap_rings);
- `spec`: `{row: R, case: [...]}`: the block's bench at that one case measures row R past its limit at a
  resolved point (a numeric worst value with a negative margin); an unresolved point, a failed or a
  non-converged simulation is its own failure, never a catch.

A fault with `listed: <block>/fault/<row>` is a listed miss: UNMET.yaml holds that not-built entry, and the
test requires that the check still does not catch it (it stays on the list until a check does; it is never
dropped or swapped). tests/unit/test_fault_list_shape.py holds the list's shape and these verdicts without tools;
tests/integration/test_fault_list.py runs every fault. Standard library and PyYAML only (no joltkit import at
module level), so the pure parts load anywhere.
"""
from __future__ import annotations

import importlib.util
import inspect
import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import yaml

FAULTS_DIR = Path(__file__).resolve().parent / "faults"
LIST = FAULTS_DIR / "list.yaml"
FIRST_LINE = "DELIBERATE TEST BUG"

# the kinds every design carries (or names why one cannot apply); `spec` marks the specification's own faults
REQUIRED_KINDS = ("missize", "short", "open", "spacing")
KINDS = (*REQUIRED_KINDS, "spec", "other")
TARGETS = ("gds", "netlist")
CHECKS = ("lvs", "drc", "rings", "tap_rings", "spec")
LVS_VERDICTS = ("property_error", "mismatch")
RING_VERDICTS = ("pmos_outside", "nmos_outside")
DESIGN_KINDS = ("block", "gallery")
# the specification's named faults (README "The specification, item by item"): design, kind, check, verdict
SPEC_NAMED = (("ldo", "spec", "spec", "dropout"),      # the pass device at a tenth of its width
              ("ldo", "spec", "spec", "vout"),         # the PNP ratio 8 made 1
              ("ldo", "spec", "rings", "pmos_outside"))  # a guard ring removed

FAULT_KEYS = {"name", "design", "kind", "target", "patch", "args", "check", "expect", "listed", "why"}
DESIGN_KEYS = {"kind", "gallery", "cell"}


class ListError(ValueError):
    """tests/faults/list.yaml is malformed: the message names the entry and the field."""


@dataclass(frozen=True)
class Design:
    name: str
    kind: str                 # block | gallery
    gallery: str | None       # gallery cells: "<builder> <size>" (the first gallery entry that matches)
    cell: str | None          # the cell name the design must have (a moved generator fails its test)


@dataclass(frozen=True)
class Fault:
    name: str
    design: str
    kind: str
    target: str
    patch: str
    args: dict = field(default_factory=dict)
    check: str = "lvs"
    expect: Any = None
    listed: str | None = None
    why: str = ""

    @property
    def expected(self) -> str:
        """The verdict, as a short word for the test id: property_error, m3.2, dropout, ..."""
        if isinstance(self.expect, dict):
            return str(self.expect.get("row") or self.expect.get("rule"))
        return str(self.expect)

    @property
    def id(self) -> str:
        """design-fault-check.verdict, the test id."""
        return f"{self.design}-{self.name}-{self.check}.{self.expected}"

    @property
    def script(self) -> Path:
        return FAULTS_DIR / self.patch


def _need(d: dict, key: str, where: str, kind=str):
    if key not in d:
        raise ListError(f"{where}: no {key!r}")
    v = d[key]
    if not isinstance(v, kind) or (kind is str and not v.strip()):
        raise ListError(f"{where}: {key} {v!r} is not a non-empty {kind.__name__}")
    return v


def _check_expect(f: dict, where: str) -> None:
    check, expect = f["check"], f.get("expect")
    if check == "lvs" and expect not in LVS_VERDICTS:
        raise ListError(f"{where}: lvs expect {expect!r}: allowed {', '.join(LVS_VERDICTS)}")
    if check == "rings" and expect not in RING_VERDICTS:
        raise ListError(f"{where}: rings expect {expect!r}: allowed {', '.join(RING_VERDICTS)}")
    if check == "tap_rings" and expect != "open_ring":
        raise ListError(f"{where}: tap_rings expect {expect!r}: allowed open_ring")
    if check == "drc" and not (isinstance(expect, dict) and set(expect) == {"rule"} and isinstance(expect["rule"], str)
                               and expect["rule"]):
        raise ListError(f"{where}: drc expect {expect!r}: a mapping {{rule: NAME}}")
    if check == "spec":
        if not (isinstance(expect, dict) and set(expect) == {"row", "case"}):
            raise ListError(f"{where}: spec expect {expect!r}: a mapping {{row: ID, case: [...]}}")
        case = expect["case"]
        if not (isinstance(expect["row"], str) and isinstance(case, list) and len(case) >= 3
                and isinstance(case[0], str) and isinstance(case[1], str)
                and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in case[2:])):
            raise ListError(f"{where}: spec case {case!r}: [bench, corner, temperature, ...numbers]")


def first_line(script: Path) -> str:
    """The first line of a patch script's module docstring ('' when it has none)."""
    text = Path(script).read_text()
    for q in ('"""', "'''"):
        if text.lstrip().startswith(q):
            return text.lstrip()[3:].splitlines()[0].strip()
    return ""


def parse(doc: Any, faults_dir: Path = FAULTS_DIR) -> tuple[dict[str, Design], list[Fault], dict[tuple[str, str], str]]:
    """(designs, faults, not_applicable {(design, kind): why}) from the list's YAML document; ListError names
    the first problem: an unknown or missing field, a patch that is not there or does not say in its first line
    that it is a deliberate test bug, a design without one of the required kinds (and no reason why it cannot
    have it), a duplicate fault, a missing specification fault."""
    if not isinstance(doc, dict) or set(doc) != {"designs", "faults", "not_applicable"}:
        raise ListError(f"the list must hold exactly designs, faults and not_applicable, has "
                        f"{sorted(doc) if isinstance(doc, dict) else type(doc).__name__}")
    designs: dict[str, Design] = {}
    if not isinstance(doc["designs"], dict) or not doc["designs"]:
        raise ListError("designs: a non-empty mapping")
    for name, d in doc["designs"].items():
        where = f"design {name}"
        if not isinstance(d, dict) or set(d) - DESIGN_KEYS:
            raise ListError(f"{where}: fields {sorted(set(d) - DESIGN_KEYS) if isinstance(d, dict) else d!r} unknown")
        kind = _need(d, "kind", where)
        if kind not in DESIGN_KINDS:
            raise ListError(f"{where}: kind {kind!r}: allowed {', '.join(DESIGN_KINDS)}")
        if kind == "gallery":
            _need(d, "gallery", where)
            _need(d, "cell", where)
        designs[name] = Design(name, kind, d.get("gallery"), d.get("cell"))
    faults: list[Fault] = []
    seen: set[tuple[str, str]] = set()
    if not isinstance(doc["faults"], list) or not doc["faults"]:
        raise ListError("faults: a non-empty list")
    for i, f in enumerate(doc["faults"]):
        where = f"fault {i}" + (f" ({f.get('name')})" if isinstance(f, dict) and f.get("name") else "")
        if not isinstance(f, dict):
            raise ListError(f"{where}: a mapping")
        if set(f) - FAULT_KEYS:
            raise ListError(f"{where}: fields {sorted(set(f) - FAULT_KEYS)} unknown")
        for key in ("name", "design", "kind", "target", "patch", "check"):
            _need(f, key, where)
        if f["design"] not in designs:
            raise ListError(f"{where}: design {f['design']!r} is not under designs")
        if f["kind"] not in KINDS:
            raise ListError(f"{where}: kind {f['kind']!r}: allowed {', '.join(KINDS)}")
        if f["target"] not in TARGETS:
            raise ListError(f"{where}: target {f['target']!r}: allowed {', '.join(TARGETS)}")
        if f["check"] not in CHECKS:
            raise ListError(f"{where}: check {f['check']!r}: allowed {', '.join(CHECKS)}")
        if f["check"] == "spec" and not (f["target"] == "netlist" and designs[f["design"]].kind == "block"):
            raise ListError(f"{where}: a spec check runs a block's bench on a patched netlist")
        _check_expect(f, where)
        args = f.get("args", {})
        if not isinstance(args, dict):
            raise ListError(f"{where}: args {args!r} is not a mapping")
        listed = f.get("listed")
        if listed is not None and (not isinstance(listed, str) or listed.count("/") != 2
                                   or listed.split("/")[1] != "fault"):
            raise ListError(f"{where}: listed {listed!r}: <block>/fault/<row> of UNMET.yaml's not-built items")
        script = Path(faults_dir) / f["patch"]
        if not script.is_file():
            raise ListError(f"{where}: patch {f['patch']!r} is not in {faults_dir}")
        if not first_line(script).startswith(FIRST_LINE):
            raise ListError(f"{where}: patch {f['patch']}'s first line does not say it is a {FIRST_LINE}")
        key = (f["design"], f["name"])
        if key in seen:
            raise ListError(f"{where}: fault {f['name']!r} twice on {f['design']}")
        seen.add(key)
        faults.append(Fault(f["name"], f["design"], f["kind"], f["target"], f["patch"], dict(args), f["check"],
                            f.get("expect"), listed, str(f.get("why", ""))))
    na: dict[tuple[str, str], str] = {}
    for i, n in enumerate(doc["not_applicable"] or []):
        where = f"not_applicable {i}"
        if not isinstance(n, dict) or set(n) != {"design", "kind", "why"}:
            raise ListError(f"{where}: a mapping of design, kind and why")
        if n["design"] not in designs or n["kind"] not in REQUIRED_KINDS:
            raise ListError(f"{where}: design {n['design']!r} / kind {n['kind']!r} unknown")
        if not isinstance(n["why"], str) or len(n["why"].split()) < 3:
            raise ListError(f"{where}: why {n['why']!r} does not say why")
        na[(n["design"], n["kind"])] = n["why"]
    for d in designs:
        for k in REQUIRED_KINDS:
            have = [f for f in faults if f.design == d and f.kind == k and f.listed is None]
            if have and (d, k) in na:
                raise ListError(f"design {d}: kind {k} has faults and is also named not applicable")
            if not have and (d, k) not in na:
                raise ListError(f"design {d}: no {k} fault that a check must catch, and no reason why none applies")
    for d, kind, check, verdict in SPEC_NAMED:
        if not any(f.design == d and f.kind == kind and f.check == check and f.expected == verdict
                   and f.listed is None for f in faults):
            raise ListError(f"the specification's fault {d}/{check}.{verdict} is not on the list")
    return designs, faults, na


def load(path: Path = LIST) -> tuple[dict[str, Design], list[Fault], dict[tuple[str, str], str]]:
    path = Path(path)
    if not path.is_file():
        raise ListError(f"the fault list {path} is not there")
    return parse(yaml.safe_load(path.read_text()), path.parent)


# -------------------------------------------------------------------------------------------- patches
def module(script: Path):
    """The patch script as a module (loaded from its file; tests/faults is no package)."""
    script = Path(script)
    spec = importlib.util.spec_from_file_location(f"fault_{script.stem}", script)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not callable(getattr(mod, "apply", None)):
        raise ListError(f"{script}: no apply()")
    return mod


def apply(fault: Fault, path: Path, info: dict | None = None) -> str:
    """Damage the copy at `path` in place with the fault's patch; its description. `info` (a block layout's
    record) goes to patches whose apply() takes it."""
    mod = module(fault.script)
    params = inspect.signature(mod.apply).parameters
    kw = dict(fault.args)
    if "info" in params:
        if info is None:
            raise ListError(f"{fault.patch} needs the layout's record (info), none was given")
        kw["info"] = info
    out = mod.apply(Path(path), **kw)
    return out if isinstance(out, str) else str(out)


# ------------------------------------------------------------------------------------------- verdicts
@dataclass(frozen=True)
class Verdict:
    caught: bool     # the named check failed for the named reason
    text: str        # what was seen (and why it is or is not a catch)
    decided: bool = True  # False: the check could not decide (unresolved, not run): never a catch


def judge_lvs(expect: str, lvs: dict) -> Verdict:
    """`lvs`: LvsResult.to_dict() (match_unique, property_errors, pin_mismatch, messages)."""
    for k in ("match_unique", "property_errors", "pin_mismatch"):
        if not isinstance(lvs.get(k), bool):
            return Verdict(False, f"the LVS result has no {k} verdict: {lvs.get(k)!r}", decided=False)
    seen = (f"LVS: {'unique match' if lvs['match_unique'] else 'no unique match'}, "
            f"{'property errors' if lvs['property_errors'] else 'no property error'}, "
            f"{'pin mismatch' if lvs['pin_mismatch'] else 'pins match'}")
    if expect == "property_error":
        return Verdict(lvs["match_unique"] and lvs["property_errors"], seen)
    if expect == "mismatch":
        return Verdict((not lvs["match_unique"]) or lvs["pin_mismatch"], seen)
    raise ListError(f"lvs verdict {expect!r}: allowed {', '.join(LVS_VERDICTS)}")


def judge_drc(rule: str, klayout_per_rule: dict | None, magic_total: int | None) -> Verdict:
    """The KLayout deck counts `rule` (and Magic's drc(full) counts at least one error)."""
    if klayout_per_rule is None or magic_total is None:
        return Verdict(False, f"a DRC engine gave no result (KLayout {klayout_per_rule!r}, Magic {magic_total!r})",
                       decided=False)
    n = int(klayout_per_rule.get(rule, 0))
    seen = f"KLayout {rule}: {n} (rules {dict(sorted(klayout_per_rule.items()))}); Magic: {magic_total}"
    return Verdict(n > 0 and magic_total > 0, seen)


def judge_rings(expect: str, nmos_outside: int, pmos_outside: int) -> Verdict:
    n = {"nmos_outside": nmos_outside, "pmos_outside": pmos_outside}[expect]
    return Verdict(n > 0, f"rings: {nmos_outside} NMOS and {pmos_outside} PMOS diffusions outside a closed ring")


def judge_tap_rings(open_rings: int) -> Verdict:
    return Verdict(open_rings > 0, f"tap rings: {open_rings} open")


def judge_spec(row: dict | None, row_id: str) -> Verdict:
    """Caught only when `row` (a block check's evaluated row) is measured and its worst value over resolved
    points is past the limit (margin < 0). Not measured, NaN, or unresolved (no margin): undecided, never a
    catch. A row without `measured` (the charge pump's) is measured when its worst value is a finite number."""
    if row is None:
        return Verdict(False, f"row {row_id}: not in the check's result", decided=False)
    worst, margin = row.get("worst"), row.get("margin")
    where = row.get("where", "")
    number = isinstance(worst, (int, float)) and not isinstance(worst, bool) and math.isfinite(worst)
    # the LDO's rows say whether they are measured; the charge pump's carry a worst value only when resolved
    if not row.get("measured", number) or not number:
        return Verdict(False, f"row {row_id}: no resolved value ({where}; unresolved "
                              f"{row.get('unresolved_cases', [])})", decided=False)
    if not isinstance(margin, (int, float)) or not math.isfinite(margin):
        return Verdict(False, f"row {row_id}: worst {worst!r} without a margin ({where})", decided=False)
    return Verdict(margin < 0, f"row {row_id}: worst {worst:.6g} against {row.get('limit')} "
                               f"(margin {margin:.4g}) at {where}")
