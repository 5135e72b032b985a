"""Write xschem schematics from a device list and export their netlists with xschem itself.

A schematic here is drawn "by label": each device symbol from the kit's xschem library is placed on a grid
and every pin gets a net label (devices/lab_pin.sym) at its pin location, so connectivity is by name;
ports are devices/ipin, opin or iopin symbols. xschem opens, shows and netlists the result like any other
schematic; `export_netlist` runs it in batch (LVS form: a real `.subckt` with the ports in order).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from joltkit import tools
from joltkit.pdk import sky130

_PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*name=(\S+?)[ }]", re.M)
_PORT_SYMBOL = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
GRID_X, GRID_Y = 200, 160  # placement pitch of devices, xschem units


def symbol_path(symbol: str) -> Path:
    """The kit's symbol file (e.g. 'sky130_fd_pr/pfet_g5v0d10v5.sym'), read where it lies."""
    path = sky130.kit_path("libs.tech", "xschem", symbol)
    if not path.is_file():
        raise ValueError(f"unknown xschem symbol {symbol!r} (no {path})")
    return path


def symbol_pins(symbol: str) -> dict[str, tuple[float, float]]:
    """Pin name -> pin centre (symbol coordinates) from the symbol's pin boxes."""
    text = symbol_path(symbol).read_text()
    pins = {}
    for x1, y1, x2, y2, name in _PIN_BOX.findall(text):
        pins[name] = ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
    if not pins:
        raise ValueError(f"symbol {symbol} has no pins")
    return pins


def _props(props: dict) -> str:
    out = []
    for k, v in props.items():
        v = str(v)
        out.append(f'{k}="{v}"' if any(c.isspace() for c in v) else f"{k}={v}")
    return " ".join(out)


@dataclass
class Schematic:
    """A flat schematic under construction: ports in order, devices with their pin -> net maps."""

    name: str
    ports: list[tuple[str, str]] = field(default_factory=list)  # (net, direction)
    lines: list[str] = field(default_factory=list)
    _n: int = 0
    _labels: int = 0

    def port(self, net: str, direction: str = "inout") -> None:
        if direction not in _PORT_SYMBOL:
            raise ValueError(f"port direction {direction!r}: allowed in, out, inout")
        y = -GRID_Y * len(self.ports)
        self.ports.append((net, direction))
        self.lines.append(f"C {{{_PORT_SYMBOL[direction]}}} -400 {y} 0 0 {{name=p{len(self.ports)} lab={net}}}")

    def device(self, symbol: str, name: str, nets: dict[str, str], **props) -> None:
        """Place `symbol` as instance `name` with `props`, labelling each pin with its net."""
        pins = symbol_pins(symbol)
        if set(nets) != set(pins):
            raise ValueError(f"{name}: pins {sorted(nets)} do not match symbol {symbol} pins {sorted(pins)}")
        col, row = self._n % 8, self._n // 8
        x0, y0 = col * GRID_X, row * GRID_Y
        self._n += 1
        self.lines.append(f"C {{{symbol}}} {x0} {y0} 0 0 {{name={name} {_props(props)}}}")
        for pin, (px, py) in pins.items():
            self._labels += 1
            flip = 1 if px < 0 else 0  # labels on left-hand pins face left
            self.lines.append(f"C {{devices/lab_pin.sym}} {x0 + px:g} {y0 + py:g} 0 {flip} "
                              f"{{name=l{self._labels} lab={nets[pin]}}}")

    def text(self) -> str:
        head = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        return head + "\n".join(self.lines) + "\n"

    def write(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())
        return path


def export_netlist(sch: Path, outdir: Path, lvs: bool = True) -> Path:
    """Netlist `sch` with xschem in batch; returns outdir/<name>.spice (a `.subckt` when lvs)."""
    sch, outdir = Path(sch).resolve(), Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{sch.stem}.spice"
    out.unlink(missing_ok=True)
    args = ["--rcfile", str(sky130.paths()["xschemrc"]), "-n", "-s", "-q", "-x", "-o", str(outdir),
            "-N", out.name]
    if lvs:
        args += ["--tcl", "set top_is_subckt 1; set lvs_netlist 1"]
    res = tools.run("xschem", [*args, str(sch)], log=outdir / f"{sch.stem}.xschem.log", cwd=outdir, timeout=300)
    if not out.is_file():
        raise tools.ToolError("xschem", f"no netlist written for {sch.name}", res.log)
    if re.search(r"^\*\*\s*(error|undefined)", out.read_text(), flags=re.M | re.I):
        raise tools.ToolError("xschem", f"netlist of {sch.name} reports errors", out)
    return out
