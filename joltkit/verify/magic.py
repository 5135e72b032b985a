"""Magic in batch: DRC in drc(full) style, extraction for LVS, and R+C parasitic extraction."""
from __future__ import annotations

import platform
import re
import shutil
from pathlib import Path

from joltkit import tools
from joltkit.pdk import sky130
from joltkit.verify.result import DrcResult

HERE = Path(__file__).parent
_RULE_ID = re.compile(r"\(([^()]+)\)\s*$")


# Magic orders part of what it writes by memory address: with address-space randomisation on, two R+C
# extractions of the same LDO GDS gave netlists with other tap numbers (VOUT.t78 / VOUT.t13), .ext lines in
# another order and a capacitor differing in its 6th digit; a small resistor array or MOS cell extracts to
# netlists whose coupling capacitors come in another order. Under `setarch <machine> -R` (randomisation off)
# the same layout extracts to byte-identical files, whatever the folder. Every Magic run goes through here.
SETARCH = ("setarch", platform.machine(), "-R")


def run_magic(args: list[str], log: Path, cwd: Path, env: dict[str, str], timeout: float) -> tools.RunResult:
    """`magic args` under SETARCH (tools.run; a missing magic or setarch is a ToolError naming it)."""
    return tools.run("magic", args, log=log, cwd=cwd, env=env, timeout=timeout, launcher=SETARCH)


def _magic(script: str, env: dict, log: Path, cwd: Path, timeout: float = 1800) -> tools.RunResult:
    res = run_magic(["-dnull", "-noconsole", "-rcfile", str(sky130.paths()["magicrc"]), str(HERE / script)],
                    log=log, cwd=cwd, env=env, timeout=timeout)
    m = re.search(r"^JK_NO_TOP (.*)$", res.stdout, flags=re.M)
    if m:
        cells = re.search(r"^JK_CELLS(.*)$", res.stdout, flags=re.M)
        held = cells.group(1).split() if cells else []
        shown = ", ".join(held[:12]) + (f" and {len(held) - 12} more" if len(held) > 12 else "")
        raise tools.ToolError("magic", f"top cell {m.group(1).strip()!r} is not in {env.get('JK_GDS')} "
                              f"(it holds: {shown or 'no cells'}); refusing to check an empty cell", log)
    if "JK_DONE" not in res.stdout or "JK_ERROR" in res.stderr:
        raise tools.ToolError("magic", f"{script} did not finish", log)
    return res


def parse_magic_drc(stdout: str) -> dict[str, int]:
    """Per-rule counts from the JK_DRC_RULE lines that magic_drc.tcl prints; key = rule id in brackets."""
    counts: dict[str, int] = {}
    total = None
    for line in stdout.splitlines():
        if line.startswith("JK_DRC_RULE "):
            _, n, why = line.split(" ", 2)
            m = _RULE_ID.search(why)
            key = m.group(1) if m else why.strip()
            counts[key] = counts.get(key, 0) + int(n)
        elif line.startswith("JK_DRC_TOTAL "):
            total = int(line.split()[1])
    if total is None:
        raise ValueError("no JK_DRC_TOTAL line in Magic's output")
    if total != sum(counts.values()):
        raise ValueError(f"Magic DRC total {total} disagrees with per-rule sum {sum(counts.values())}")
    return counts


def run_magic_drc(gds: Path, top: str, outdir: Path) -> DrcResult:
    gds, outdir = Path(gds).resolve(), Path(outdir).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"GDS not found: {gds}")
    outdir.mkdir(parents=True, exist_ok=True)
    log = outdir / f"{top}.magic_drc.log"
    res = _magic("magic_drc.tcl", {"JK_GDS": str(gds), "JK_TOP": top}, log, outdir)
    try:
        counts = parse_magic_drc(res.stdout)
    except ValueError as err:
        raise tools.ToolError("magic", f"unexpected DRC report: {err}", log) from None
    return DrcResult("magic", top, sum(counts.values()), counts, log, res.seconds)


def _subckt_header(text: str, top: str) -> re.Match | None:
    """The `.subckt top ...` line, with any '+' continuation lines (Magic wraps long port lists)."""
    return re.search(rf"^\.subckt\s+{re.escape(top)}\b(.*(?:\n\+.*)*)$", text, flags=re.M | re.I)


def subckt_ports(text: str, top: str) -> list[str]:
    """Port names of subcircuit `top` in `text` ([] if it is not there)."""
    m = _subckt_header(text, top)
    return m.group(1).replace("\n+", " ").split() if m else []


def order_ports(text: str, top: str, pins: list[str]) -> str:
    """Rewrite the `.subckt top ...` line with its ports in `pins` order (same names, none missing)."""
    m = _subckt_header(text, top)
    if not m:
        raise ValueError(f"no .subckt {top} in the extracted netlist")
    have = subckt_ports(text, top)
    if sorted(have) != sorted(pins):
        raise ValueError(f"extracted ports {have} are not the expected pins {pins}")
    return text[:m.start()] + f".subckt {top} {' '.join(pins)}" + text[m.end():]


# Extraction styles of the kit's Magic tech (sky130A.tech: `style ngspice variants (),(orig),(si),(hrhc),(lrhc),
# (hrlc),(lrlc)`): ngspice() is the tech's first style (Magic's default), typical sheet and contact resistance
# and typical capacitance; (hrhc) high R high C, (lrhc) low R high C, (hrlc) high R low C, (lrlc) low R low C
# (the tech's "high-end" / "low-end" corner values, e.g. met1 125 / 145 / 105 mohm/sq, met1 area cap to
# substrate 25.78 / 35.7 / 20.2 aF/um^2). (orig) extracts devices differently and (si) writes SI units against
# the kit's `.option scale`: neither is a post-layout corner.
STYLES = ("ngspice()", "ngspice(hrhc)", "ngspice(lrhc)", "ngspice(hrlc)", "ngspice(lrlc)")
NOMINAL_STYLE = "ngspice()"


def check_style(style: str) -> str:
    """`style` if it is one of STYLES, else ValueError naming it."""
    if style not in STYLES:
        raise ValueError(f"extraction style {style!r}: allowed {', '.join(STYLES)}")
    return style


def style_tag(style: str) -> str:
    """A file-name tag for a style: 'nominal' for ngspice(), else the variant ('hrhc', ...)."""
    check_style(style)
    return style[len("ngspice("):-1] or "nominal"


def ext_styles(folder: Path) -> dict[str, str]:
    """The `style` line of every cell's .ext file Magic wrote in `folder` (file name -> style; '' when it has
    none). extresist's <cell>.res.ext (resistor network only, no header) is not a cell's file."""
    out = {}
    for f in sorted(x for x in Path(folder).glob("*.ext") if not x.name.endswith(".res.ext")):
        m = re.search(r"^style\s+(\S+)\s*$", f.read_text(errors="replace"), flags=re.M)
        out[f.name] = m.group(1) if m else ""
    return out


STYLE_LINE = "* joltkit: Magic extraction style "


def netlist_style(netlist: Path) -> str | None:
    """The extraction style extract() wrote into `netlist`'s first line (None: not one of its netlists)."""
    with open(netlist, errors="replace") as fh:
        first = fh.readline().rstrip("\n")
    return first[len(STYLE_LINE):].strip() if first.startswith(STYLE_LINE) else None


# A light R+C style for blocks too large for the full network (the LDO: 139k R, 43k C, an op point in 10 min):
# resistor networks only on the nets that carry the load current and the pass gate (others lumped), capacitors
# under 0.1 fF left out. Magic then writes lumped nets without part of their substrate capacitance (LDO: pb
# 771 -> 396 fF); the VIN/VOUT/pg networks keep theirs. Skipping li1/tap resistance instead (extresist skip)
# gave a netlist with an 8.7 mA VIN-VSS leak at 20 mA load that the full extraction does not have: not used.
# Measured on the LDO: docs/ldo/postlayout.md.
PEX_LIGHT = {"nets": ["VIN", "VOUT", "pg"], "cmin": 0.1}


# ngspice's default solver (Sparse 1.3) is slow on an extracted R+C network: the LDO's nominal extraction (29 000
# nodes, 47 000 resistors) took 379 s for the 0.4 s start of its DC bench at tt 27 °C, 2.7 V, 1 µA, KLU 85 s,
# VOUT at the end 2e-8 V apart; on the schematic's 776 nodes the two took the same time (23 s and 22 s); the
# charge pump's startup_100u at tt on its extraction 251 s and 124 s, every printed measure the same. (The decks
# tests/integration/test_ldo_postlayout.py and test_cp2x_layout.py write, run as written and with `option klu`
# added, one core each, ngspice-45, 2026-12-21.) So an R+C extraction asks for KLU itself (a line of its own
# after the style line): the decks that include it, and only those, solve with KLU.
PEX_SOLVER = "* the solver for this R+C network (joltkit.verify.magic.PEX_SOLVER)\n.option klu\n"


def pex_env(tol: float = 10.0, rmin: float | None = None, nets: list[str] | None = None,
            cmin: float = 0.0, skip: list[str] | None = None) -> dict[str, str]:
    """Environment for magic_extract.tcl's pex options (the defaults give the gallery's full extraction).

    tol: extresist tolerance (> 0; a larger value gives resistor networks to more nets); rmin: extresist
    threshold in ohms (resistors below it are merged; None = Magic's default); nets: extract resistance of only
    these nets (None = all); cmin: ext2spice cthresh in fF (capacitors below it are dropped; 0 keeps all);
    skip: Magic layer types given no resistance (extresist skip; None = none)."""
    if not tol > 0:
        raise ValueError(f"pex tolerance {tol!r}: must be > 0")
    if rmin is not None and not rmin >= 0:
        raise ValueError(f"pex rmin {rmin!r} ohm: must be >= 0")
    if not cmin >= 0:
        raise ValueError(f"pex cmin {cmin!r} fF: must be >= 0")
    if nets is not None and (not nets or any(not re.fullmatch(r"[A-Za-z_][\w.\[\]]*", n) for n in nets)):
        raise ValueError(f"pex nets {nets!r}: need a non-empty list of plain net names")
    if skip is not None and (not skip or any(not re.fullmatch(r"[a-z][a-z0-9]*", t) for t in skip)):
        raise ValueError(f"pex skip {skip!r}: need a non-empty list of Magic layer type names")
    env = {"JK_PEX_TOL": f"{tol:g}", "JK_PEX_CMIN": f"{cmin:g}"}
    if rmin is not None:
        env["JK_PEX_RMIN"] = f"{rmin:g}"
    if skip is not None:
        env["JK_PEX_SKIP"] = ",".join(skip)
    if nets is not None:
        env["JK_PEX_NETS"] = " ".join(nets)
    return env


def extract(gds: Path, top: str, outdir: Path, mode: str = "lvs", pins: list[str] | None = None,
            pex: dict[str, str] | None = None, style: str = NOMINAL_STYLE) -> Path:
    """Extract `top` to SPICE: mode 'lvs' (devices, connectivity) or 'pex' (plus R and C).

    `pex`: options from pex_env() (None = its defaults, the full R+C extraction the gallery signs off with).
    `style`: the extraction style (one of STYLES), set before `extract all`; every .ext file Magic writes must
    carry it (Magic keeps its old style, with a message only, on a name it does not take), else ToolError.

    Runs in a fresh folder so no stale .ext is reused; returns outdir/<top>[_pex].spice, whose first line names
    the style (STYLE_LINE; netlist_style() reads it) and, for 'pex', whose next lines ask ngspice for KLU
    (PEX_SOLVER). With `pins`, the
    subcircuit's ports are put in that order (so the netlist drops into a bench written for the schematic);
    a port set that differs raises ToolError.
    """
    if mode not in ("lvs", "pex"):
        raise ValueError(f"extraction mode {mode!r}: allowed 'lvs' or 'pex'")
    check_style(style)
    gds, outdir = Path(gds).resolve(), Path(outdir).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"GDS not found: {gds}")
    work = outdir / f"ext_{mode}"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    spice = outdir / (f"{top}_pex.spice" if mode == "pex" else f"{top}.ext.spice")
    spice.unlink(missing_ok=True)
    tmp = work / "out.spice"
    log = outdir / f"{top}.magic_{mode}.log"
    env = {"JK_GDS": str(gds), "JK_TOP": top, "JK_MODE": mode, "JK_SPICE": str(tmp), "JK_EXT_STYLE": style}
    if mode == "pex":
        env.update(pex if pex is not None else pex_env())
    _magic("magic_extract.tcl", env, log, work)
    if not tmp.is_file():
        raise tools.ToolError("magic", f"{mode} extraction wrote no netlist", log)
    got = ext_styles(work)
    wrong = {f: s for f, s in got.items() if s != style}
    if not got or wrong:
        raise tools.ToolError("magic", f"{mode} extraction of {top}: asked for style {style}, the .ext files "
                              f"carry {wrong or 'nothing (no .ext written)'}", log)
    text = tmp.read_text()
    if mode == "pex":
        # the flattened copy is extracted; give the subcircuit the cell's own name back
        text = re.sub(rf"^\.subckt {re.escape(top)}_flat\b", f".subckt {top}", text, flags=re.M)
    if mode == "pex" and "VSUBS" not in subckt_ports(text, top):
        # Magic names the substrate VSUBS; a cell without a substrate port sits on the bench's ground.
        text = re.sub(r"\bVSUBS\b", "0", text)
    if pins is not None:
        try:
            text = order_ports(text, top, pins)
        except ValueError as err:
            raise tools.ToolError("magic", f"{mode} extraction of {top}: {err}", log) from None
    spice.write_text(f"{STYLE_LINE}{style}\n" + (PEX_SOLVER if mode == "pex" else "") + text)
    return spice
