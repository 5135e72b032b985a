"""The blocks (joltkit_cp2x, joltkit_ldo) as cell sources of the fault campaign (joltkit/verify/campaign.py).

A block is large (cp2x about 0.057 mm², the LDO about 0.078 mm², whose place-and-route takes about a minute),
so it is drawn once per campaign run (`prepare`): its GDS and LVS reference netlist go to
<out>/blocks/<name>/, and every mutant starts from a copy read back from that GDS.

Layout mutants. The mutations of joltkit/verify/mutate.py work on a flat cell. The LDO is flat already; the
charge pump keeps the kit's sky130_fd_sc_hd cells as subcells (netgen compares them with the kit's own
netlists), so a block mutation is applied to a flattened copy and then carried back to the hierarchical top
cell as a difference per layer: what the mutation added is drawn in the top cell, what it removed is removed
from the top cell's own shapes, labels moved are moved in the top cell. A mutation that would remove a shape
of a kit cell (a change inside a standard cell) is not carried over: it raises NotApplicable and the campaign
draws the next derived seed, so block mutants act on the designer's own geometry only.

Netlist mutants act on the block's own subcircuit in the reference only, never on the kit's hd-cell
subcircuits that cp2x's reference carries, nor on the LDO's list of primitive dummies (a layout artefact,
not the designer's schematic).

Checks: the block sign-off's (KLayout full deck, Magic drc(full), netgen LVS) plus the campaign's own
(units, ring checks), all on the mutant written to its own folder. Post-layout benches are not run for
block mutants (docs/faults.md says why); the LDO's netlist mutants also get the specification check
(`spec`, joltkit/verify/spec_faults.py) in the full campaign.
"""
from __future__ import annotations

import json
import os
import random
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

from joltkit.layout import write_gds
from joltkit.verify import mutate

ENV = "JOLTKIT_FAULTS_BLOCKS"  # folder the prepared blocks are in (inherited by the worker processes)
BLOCKS = ("joltkit_cp2x", "joltkit_ldo")
DUMMY_MARK = "* dummy devices drawn by the primitives"
# kinds that act on a device (MOS, ring, well): on a hierarchical block they see the top cell's own shapes only,
# the kit cells left out (the other kinds see the flattened block: spacing, shorts and opens need the
# neighbours and the connectivity through the kit cells)
OWN_ONLY = ("device", "tap_delete", "well_shrink")


# ------------------------------------------------------------------------------------------- prepare
def _folder(root: Path, name: str) -> Path:
    return Path(root) / "blocks" / name


def prepare(out: Path, names: tuple[str, ...] = BLOCKS) -> dict:
    """Draw each block once into <out>/blocks/<name>/ (<name>.gds, <name>_ref.spice, info.json); sets ENV
    so that worker processes find them. Returns {name: seconds}."""
    import time
    os.environ[ENV] = str(Path(out).resolve())
    took = {}
    for name in names:
        t0 = time.monotonic()
        folder = _folder(out, name)
        folder.mkdir(parents=True, exist_ok=True)
        if name == "joltkit_cp2x":
            from blocks.cp2x import circuit, layout
            b = layout.build()
            gds = b.write(folder)
            sch = circuit.export(outdir=folder / "sch")
            ref = layout.reference_netlist(sch, folder / f"{name}_ref.spice")
            pins = list(layout.PINS)
        elif name == "joltkit_ldo":
            from blocks.ldo import layout
            ly, top, ref_text, _info = layout.layout(None, folder / "work")
            gds = write_gds(ly, top, folder / f"{name}.gds")
            ref = folder / f"{name}_ref.spice"
            ref.write_text(ref_text)
            pins = ["VIN", "VOUT", "VSS"]
        else:
            raise ValueError(f"block {name!r}: known {', '.join(BLOCKS)}")
        took[name] = round(time.monotonic() - t0, 1)
        (folder / "info.json").write_text(json.dumps({"gds": str(gds), "reference": str(ref), "pins": pins,
                                                      "seconds": took[name]}))
    return took


def prepared(name: str) -> dict:
    root = os.environ.get(ENV)
    if not root or not (_folder(Path(root), name) / "info.json").exists():
        raise RuntimeError(f"block {name} not prepared: call block_faults.prepare(out) first ({ENV} unset)")
    return json.loads((_folder(Path(root), name) / "info.json").read_text())


# ------------------------------------------------------------------------------------------- the cell
def _layer_keys(ly: db.Layout) -> list[tuple[int, int, int]]:
    return [(li, ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()]


def _texts(cell: db.Cell, li: int, rec: bool) -> list[tuple[str, int, int]]:
    if rec:
        it = cell.begin_shapes_rec(li)
        out = []
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, t.trans.disp.x, t.trans.disp.y))
            it.next()
        return out
    return [(s.text.string, s.text.trans.disp.x, s.text.trans.disp.y) for s in cell.shapes(li).each() if s.is_text()]


@dataclass
class BlockCell:
    """One block read back from its prepared GDS; quacks like joltkit.primitives.Primitive for the campaign
    (name, layout, cell, pins, netlist, write) and adds mutate_layout / mutate_netlist."""

    name: str
    layout: db.Layout
    cell: db.Cell
    pins: list[str]
    netlist: str

    @classmethod
    def load(cls, name: str) -> "BlockCell":
        info = prepared(name)
        ly = db.Layout()
        ly.read(info["gds"])
        return cls(name, ly, ly.cell(name), info["pins"], Path(info["reference"]).read_text())

    units_baseline = True  # finger-split differences of the drawn block are its baseline (campaign._baseline)
    units_known: list | None = None

    @property
    def units_top_only(self) -> bool:
        """finger_check compares the block's own devices (its top subcircuit) when it has kit subcells."""
        return self.hierarchical

    @property
    def ring_cell(self) -> db.Cell:
        """The cell the ring checks look at: the block's own shapes. The kit's hd cells have no guard rings
        of their own (their row is tied by tapvpwrvgnd cells, which Magic's latch-up rules check)."""
        if not self.hierarchical:
            return self.cell
        ly = self.layout.dup()
        c = ly.cell(self.name)
        c.clear_insts()
        self._keep = ly  # the copy must outlive the returned cell
        return c

    @property
    def hierarchical(self) -> bool:
        return any(True for _ in self.cell.each_child_cell())

    def write(self, folder: Path) -> tuple[Path, Path]:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        gds = write_gds(self.layout, self.cell, folder / f"{self.name}.gds")
        spice = folder / f"{self.name}.spice"
        spice.write_text(self.netlist)
        return gds, spice

    # -------------------------------------------------------------------------------- layout mutants
    def mutate_layout(self, kind: str, rng: random.Random) -> mutate.Mutation:
        fn = mutate.LAYOUT_MUTATIONS[kind]
        flat_ly = self.layout.dup()
        flat = flat_ly.cell(self.name)
        if kind in OWN_ONLY:
            flat.clear_insts()  # the kit cells' devices, wells and taps are not the designer's to mutate
        else:
            for c in flat_ly.each_cell():  # kit cells' labels are no candidates (pin_label moves the block's)
                if c.cell_index() != flat.cell_index():
                    for li in flat_ly.layer_indexes():
                        for t in [t for t in c.shapes(li).each() if t.is_text()]:
                            c.shapes(li).erase(t)
            flat.flatten(True)
            if kind == "pin_label":  # the block's pins only; a net-name label on an internal net is no pin
                for li in flat_ly.layer_indexes():
                    for t in [t for t in flat.shapes(li).each() if t.is_text() and t.text.string not in self.pins]:
                        flat.shapes(li).erase(t)
        before = {(l, d): (db.Region(flat.shapes(li)), _texts(flat, li, False)) for li, l, d in _layer_keys(flat_ly)}
        m = fn(flat, rng)
        ly, top = self.layout, self.cell
        edits = []
        for li, l, d in _layer_keys(flat_ly):
            reg0, txt0 = before.get((l, d), (db.Region(), []))
            reg1, txt1 = db.Region(flat.shapes(li)), _texts(flat, li, False)
            added, removed = reg1 - reg0, reg0 - reg1
            t_add = [t for t in txt1 if t not in txt0]
            t_del = [t for t in txt0 if t not in txt1]
            if added.is_empty() and removed.is_empty() and not t_add and not t_del:
                continue
            tli = ly.layer(l, d)
            own = db.Region(top.shapes(tli))
            if not (removed - own).is_empty():
                raise mutate.NotApplicable(f"{kind}: the mutation removes layer {l}/{d} geometry inside a kit cell")
            own_txt = _texts(top, tli, False)
            if any(t not in own_txt for t in t_del):
                raise mutate.NotApplicable(f"{kind}: the mutation moves a label of a kit cell")
            edits.append((tli, own, added, removed, t_add, t_del))
        for tli, own, added, removed, t_add, t_del in edits:
            if not removed.is_empty():
                touched = [s for s in top.shapes(tli).each()
                           if not s.is_text() and not db.Region(s.polygon).interacting(removed).is_empty()]
                region = db.Region()
                for s in touched:
                    region.insert(s.polygon)
                    top.shapes(tli).erase(s)
                top.shapes(tli).insert((region - removed))
            if not added.is_empty():
                top.shapes(tli).insert(added)
            for s in [s for s in top.shapes(tli).each() if s.is_text()]:
                key = (s.text.string, s.text.trans.disp.x, s.text.trans.disp.y)
                if key in t_del:
                    t_del.remove(key)
                    top.shapes(tli).erase(s)
            for string, x, y in t_add:
                top.shapes(tli).insert(db.Text(string, db.Trans(x, y)))
        return m

    # ------------------------------------------------------------------------------- netlist mutants
    def own_section(self) -> tuple[int, int]:
        """Line range [a, b) of the block's own subcircuit body (without the dummy list)."""
        lines = self.netlist.splitlines()
        start = next(i for i, ln in enumerate(lines) if re.match(rf"\.subckt\s+{self.name}\b", ln, re.I))
        end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
        dummy = next((i for i in range(start, end) if lines[i].startswith(DUMMY_MARK)), end)
        return start + 1, dummy

    def mutate_netlist(self, fn: Callable[[str, random.Random], tuple[str, str]],
                       rng: random.Random) -> tuple[str, str]:
        lines = self.netlist.splitlines()
        a, b = self.own_section()
        body = "\n".join(lines[a:b]) + "\n"
        new, desc = fn(body, rng)
        return "\n".join(lines[:a] + new.splitlines() + lines[b:]) + "\n", desc


def cells() -> list[tuple[str, Callable]]:
    """The campaign's `blocks` source: (label, factory) per block."""
    return [(name, (lambda name=name: BlockCell.load(name))) for name in BLOCKS]
