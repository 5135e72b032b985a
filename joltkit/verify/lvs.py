"""netgen LVS with the kit setup. netgen exits 0 whatever it finds, so its report is parsed."""
from __future__ import annotations

import re
from pathlib import Path

from joltkit import tools
from joltkit.pdk import sky130
from joltkit.verify.magic import extract, subckt_ports
from joltkit.verify.result import LvsResult

_COUNT = re.compile(r"Number of (devices|nets):\s*(\d+)[^|]*\|\s*Number of \1:\s*(\d+)")
_PIN_FAIL = ("Top level cell failed pin matching", "(no matching pin)", "(no pin, node is", "**Mismatch**",
             "pin lists are not equivalent")


def parse_netgen_report(text: str, top: str) -> dict:
    """Verdict fields from a netgen LVS report (log file text)."""
    finals = [ln for ln in text.splitlines() if ln.startswith("Final result:")]
    # the top cell's own comparison is the last "Netlists ..." line; netgen ends a unique match whose top
    # pins then differ with "Final result: Top level cell failed pin matching." (netlists matched, the
    # verdict is the pin mismatch, set below), and a short with the same final line after "do not match"
    netlists = [ln.strip() for ln in text.splitlines() if ln.startswith("Netlists ")]
    final = finals[-1].strip() if finals else ""
    match_unique = final == "Final result: Circuits match uniquely." or (
        final == "Final result: Top level cell failed pin matching."
        and bool(netlists) and netlists[-1].startswith("Netlists match uniquely"))
    property_errors = "Property errors were found" in text or "with property errors" in text
    pin_mismatch = any(s in text for s in _PIN_FAIL)
    counts = _COUNT.findall(text)
    dev = next(((int(a), int(b)) for k, a, b in reversed(counts) if k == "devices"), None)
    nets = next(((int(a), int(b)) for k, a, b in reversed(counts) if k == "nets"), None)
    msgs = [ln.strip() for ln in text.splitlines()
            if any(s in ln for s in ("do not match", "Property errors", "pin", "black box", "Final result"))
            and "Equate pins" not in ln][:40]
    return dict(match_unique=match_unique, property_errors=property_errors, pin_mismatch=pin_mismatch,
                device_counts=dev, net_counts=nets, messages=msgs, has_final=bool(finals))


def subckt_pins(spice_text: str, name: str) -> list[str]:
    """Port names of `.subckt name` (following '+' continuation lines); ValueError if it is absent."""
    pins = subckt_ports(spice_text, name)
    if not pins:
        raise ValueError(f"no .subckt {name} in netlist")
    return pins


def run_netgen(layout_spice: Path, ref_spice: Path, top: str, outdir: Path) -> LvsResult:
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    report = outdir / f"{top}.lvs.log"
    report.unlink(missing_ok=True)
    res = tools.run("netgen", ["-batch", "lvs", f"{Path(layout_spice).resolve()} {top}",
                               f"{Path(ref_spice).resolve()} {top}", str(sky130.paths()["netgen_setup"]),
                               str(report)], log=outdir / f"{top}.netgen.log", cwd=outdir, timeout=1800)
    if not report.is_file():
        raise tools.ToolError("netgen", "wrote no LVS report", res.log)
    fields = parse_netgen_report(report.read_text(), top)
    if not fields.pop("has_final"):
        raise tools.ToolError("netgen", "LVS report has no 'Final result' line", report)
    # the layout's top pins must be the reference's pins (same names, none missing or extra)
    lay_pins = set(subckt_pins(Path(layout_spice).read_text(), top))
    ref_pins = set(subckt_pins(Path(ref_spice).read_text(), top))
    if lay_pins != ref_pins:
        fields["pin_mismatch"] = True
        fields["messages"].append(f"pins: layout {sorted(lay_pins)} vs reference {sorted(ref_pins)}")
    return LvsResult(cell=top, report=report, seconds=res.seconds, **fields)


def device_lines(spice_text: str) -> list[str]:
    """Element lines (not comments, controls or continuations) of a netlist."""
    return [ln for ln in spice_text.splitlines() if ln.strip() and ln.strip()[0] not in "*.+"]


def compare_pins_only(lay_spice: Path, ref_spice: Path, top: str, outdir: Path) -> LvsResult:
    """LVS of a cell without devices (a lone guard ring): netgen declines to check an empty cell, so the
    verdict rests on both netlists being empty and their pins being the same names."""
    lay, ref = Path(lay_spice).read_text(), Path(ref_spice).read_text()
    lay_pins, ref_pins = subckt_pins(lay, top), subckt_pins(ref, top)
    empty = not device_lines(lay) and not device_lines(ref)
    same = sorted(lay_pins) == sorted(ref_pins)
    report = Path(outdir) / f"{top}.lvs.log"
    msg = [f"no devices in layout or reference: pins compared only; layout {lay_pins}, reference {ref_pins}"]
    report.write_text("\n".join(msg) + f"\nresult: {'match' if empty and same else 'mismatch'}\n")
    return LvsResult(top, empty and same, False, not same, (0, 0), (len(lay_pins), len(ref_pins)), msg,
                     report, 0.0)


def run_lvs(gds: Path, top: str, ref_spice: Path, outdir: Path) -> LvsResult:
    """Extract `top` from `gds` with Magic and compare it with `ref_spice` in netgen."""
    lay = extract(gds, top, outdir, mode="lvs")
    if not device_lines(Path(ref_spice).read_text()) and not device_lines(lay.read_text()):
        return compare_pins_only(lay, ref_spice, top, outdir)
    return run_netgen(lay, ref_spice, top, outdir)
