"""Writing, running and reading back ngspice decks on the SKY130 kit models.

Measurement convention. Each named measure becomes three control lines::

    echo JK_WANT name          # announces the measure, so a missing value is noticed
    let jkm_name = <expr>
    print jkm_name             # with `set numdgt=12` -> "jkm_name = 1.234567890123e-04"

`echo $&vec` only gives 6 digits whatever numdgt says, hence `print`. A measure that was announced but
never printed, or a `.meas` ngspice reports as "failed", comes back as NaN and is listed in
`SimResult.failed`; `run` raises unless told to allow failures. Hand-written `echo JK_MEAS name value`
lines and the batch-mode `.meas` block ("name = value" under "Measurements for ...") are read as well.
"""
from __future__ import annotations

import math
import os
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable, Mapping, Sequence

from joltkit import tools
from joltkit.pdk import sky130

MOS_CORNERS: tuple[str, ...] = ("tt", "ss", "ff", "sf", "fs")
# the combined library's resistor/capacitor corners (low/high R and C, MOS at tt), sections ll hh hl lh
RC_CORNERS: tuple[str, ...] = ("ll", "hh", "hl", "lh")
ALLOWED_CORNERS: tuple[str, ...] = MOS_CORNERS + RC_CORNERS + tuple(c + "_mm" for c in MOS_CORNERS + RC_CORNERS)

# One thread per ngspice process. Without the variable `num_threads` ngspice runs its device loads (BSIM4,
# OSDI) on two OpenMP threads, so two parallel jobs put four threads on a 2-core machine. Checked with
# ngspice-45: neither OMP_NUM_THREADS=1 nor `-D num_threads=1` on the command line changes that; the
# variable set in .spiceinit (or in the control block before the analysis) does. write_deck puts it in the
# .spiceinit beside each deck and `run` adds it to a deck folder's .spiceinit that lacks it (decks written
# outside write_deck, e.g. joltkit.views.osdi's model-only runs); OMP_NUM_THREADS=1 covers other OpenMP code.
SPICEINIT_THREADS = "set num_threads=1"
RUN_ENV: dict[str, str] = {"OMP_NUM_THREADS": "1"}

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PRINT_RE = re.compile(rf"^\s*jkm_([a-z0-9_]+)\s*=\s*({_NUM})\s*$")
_WANT_RE = re.compile(r"^\s*JK_WANT\s+(\S+)\s*$")
_ECHO_RE = re.compile(r"^\s*JK_MEAS\s+(\S+)(?:\s+(\S+))?\s*$")
_MEAS_LINE_RE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUM}|failed)", re.IGNORECASE)
_MEAS_FAILED_RE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\S+)\s.*failed!", re.IGNORECASE)

# Log lines that mean the simulation cannot be trusted. "Error: measure ..." is left out: a failed
# .meas is reported as a failed measure (NaN), not as a broken run.
ERROR_PATTERNS: tuple[str, ...] = (
    r"^\s*Error(?!: measure)\b.*",
    r".*could not find.*",
    r".*singular matrix.*",
    r".*Timestep too small.*",
    r".*unknown subckt.*",
    r".*no simulations run.*",
    r".*simulation\(s\) aborted.*",
    r".*Simulation interrupted.*",
)


# ----------------------------------------------------------------------------- corners

@dataclass(frozen=True)
class Corner:
    """A MOS process corner of the combined kit library, optionally with local mismatch (`_mm`)."""

    process: str
    mismatch: bool = False

    @classmethod
    def parse(cls, name: "str | Corner") -> "Corner":
        """'tt' -> Corner('tt'); 'ss_mm' -> Corner('ss', True). Unknown names raise ValueError."""
        if isinstance(name, Corner):
            return name
        key = str(name).strip().lower()
        if key not in ALLOWED_CORNERS:
            raise ValueError(f"unknown corner {name!r}; allowed: {', '.join(ALLOWED_CORNERS)}")
        return cls(key.removesuffix("_mm"), key.endswith("_mm"))

    @property
    def lib_section(self) -> str:
        return self.process + ("_mm" if self.mismatch else "")

    def with_mismatch(self) -> "Corner":
        return Corner(self.process, True)

    def __str__(self) -> str:
        return self.lib_section


def check_corner(name: str | Corner) -> str:
    """Validated library section name for `name` (ValueError naming it and the allowed list)."""
    return Corner.parse(name).lib_section


# ----------------------------------------------------------------------------- model library

# The kit's combined library (sky130.paths()["spice_lib"]) loads, in every corner section, its legacy discrete
# models as well: corners/<corner>.spice and corners/<corner>/specialized_cells.spice (the SRAM cells'
# special FETs, SONOS, RF and vpp devices, 188 subcircuits and models). No device the project draws or
# simulates is among them (its MOS, PNP, resistor and MiM devices and the hd cells' nfet_01v8 and
# pfet_01v8_hvt are in continuous/ and rescap/), and reading them is most of a run's start: an op deck of
# five devices took 9.9 s with the kit's library and 0.3 s without them (ngspice-45, 2026-12-20). The project's
# decks load `model_library()`: the kit's file with those lines left out, every other line as it is and
# every include pointing at the kit's file where it lies. A device of the legacy files would stop ngspice
# ("unknown subckt", "could not find a valid modelname": ERROR_PATTERNS), never simulate on another model.
LEGACY_INCLUDE = re.compile(r'^\s*\.include\s+"?corners/', re.IGNORECASE)
_INCLUDE = re.compile(r'^(\s*\.include\s+)"?([^"\s]+)"?\s*$', re.IGNORECASE)
_LIB_SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
MODEL_LIBRARY_NAME = "sky130_models.lib.spice"


def model_library_text(kit_lib: Path) -> str:
    """The text of `model_library()` for the kit library file `kit_lib` (see LEGACY_INCLUDE's comment).

    Raises ValueError naming the file when it has no `.lib` section, a section without `.endl`, no legacy
    include to leave out (the kit's layout is not the one described above) or an absolute include."""
    kit_lib = Path(kit_lib)
    text = kit_lib.read_text()
    out = [f"* The project's model library: {kit_lib} without its legacy discrete models",
           "* (joltkit.sim.ngspice.model_library; every include is the kit's file where it lies)"]
    section, dropped, sections = None, 0, []  # dropped: legacy includes left out, over the whole file
    for ln in text.splitlines():
        m = _LIB_SECTION.match(ln)
        if m:
            section = m.group(1)
            sections.append(section)
        elif re.match(r"^\s*\.endl\b", ln, re.IGNORECASE):
            if section is None:
                raise ValueError(f"{kit_lib}: .endl without a .lib section")
            section = None
        if LEGACY_INCLUDE.match(ln):
            if section is None:
                raise ValueError(f"{kit_lib}: a corners/ include outside any .lib section: {ln.strip()}")
            dropped += 1
            out.append(f"* left out: {ln.strip()}")
            continue
        inc = _INCLUDE.match(ln)
        if inc:
            rel = Path(inc.group(2))
            if rel.is_absolute():
                raise ValueError(f"{kit_lib}: absolute include {ln.strip()!r}: expected paths relative to the kit")
            ln = f"{inc.group(1)}{kit_lib.parent / rel}"
        out.append(ln)
    if not sections:
        raise ValueError(f"{kit_lib}: no .lib section")
    if not dropped:
        raise ValueError(f"{kit_lib}: no corners/ include to leave out: the library is not laid out as "
                         "joltkit.sim.ngspice expects")
    if section is not None:
        raise ValueError(f"{kit_lib}: section {section} has no .endl")
    return "\n".join(out) + "\n"


def _write_if_changed(path: Path, text: str) -> Path:
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
        tmp.write_text(text)
        tmp.replace(path)   # whole or not at all: decks written side by side read one complete file
    return path


# Of what a section loads, the MOS file (continuous/models_fet.spice: 22 subcircuits, about 42 000 lines of
# binned models) takes most of the reading: with the LDO's two 5 V devices alone a run's start fell from 4.5 s
# to 2.6 s (ngspice-45, 2026-12-21). model_library(devices=...) loads a copy of that file holding only the
# subcircuits the deck instantiates (and those they instantiate in turn); every other line of the library is
# the same. A MOS device left out would stop ngspice ("unknown subckt": ERROR_PATTERNS), never simulate on
# another model.
FET_FILE = "continuous/models_fet.spice"
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_KIT_DEVICE = re.compile(r"\bsky130_fd_pr__\w+", re.IGNORECASE)


def fet_subset_text(fet_text: str, devices: Iterable[str], source: str = FET_FILE) -> tuple[str, list[str]]:
    """(`fet_text` holding only the subcircuits named in `devices` and those they instantiate, every line
    outside a subcircuit kept; the subcircuits kept, sorted). Names compare without case, as ngspice's do.
    Raises ValueError naming `source` for a `.subckt` without `.ends` or a `.ends` outside one."""
    lines = fet_text.splitlines()
    spans: dict[str, tuple[int, int]] = {}
    start = name = None
    for k, ln in enumerate(lines):
        m = _SUBCKT.match(ln)
        if m:
            if name is not None:
                raise ValueError(f"{source}: .subckt {m.group(1)} inside .subckt {name} (line {k + 1})")
            start, name = k, m.group(1).lower()
        elif _ENDS.match(ln):
            if name is None:
                raise ValueError(f"{source}: .ends outside a subcircuit (line {k + 1})")
            spans[name] = (start, k)
            name = None
    if name is not None:
        raise ValueError(f"{source}: .subckt {name} has no .ends")
    keep: set[str] = set()
    todo = [d.lower() for d in devices if d.lower() in spans]
    while todo:
        d = todo.pop()
        if d in keep:
            continue
        keep.add(d)
        a, b = spans[d]
        todo += [t.lower() for ln in lines[a + 1:b] for t in _KIT_DEVICE.findall(ln) if t.lower() in spans]
    drop = sorted((a, b) for n, (a, b) in spans.items() if n not in keep)
    out, k = [], 0
    for a, b in drop:
        out += lines[k:a]
        k = b + 1
    out += lines[k:]
    return "\n".join(out) + "\n", sorted(keep)


_SUBSET_CACHE: dict[tuple, tuple[str, list[str], bool]] = {}


def deck_devices(body: str) -> frozenset[str] | None:
    """The kit device names (sky130_fd_pr__*, lower case) in `body` and in the files it `.include`s, and
    theirs in turn (each file once, so an include loop ends); None when an included file cannot be read or a
    text loads a library of its own (`.lib`): the deck then gets the whole library."""
    found: set[str] = set()
    seen: set[Path] = set()
    texts = [body]
    while texts:
        text = texts.pop()
        found |= {t.lower() for t in _KIT_DEVICE.findall(text)}
        for ln in text.splitlines():
            if re.match(r"^\s*\.lib\s", ln, re.IGNORECASE):
                return None
            inc = _INCLUDE.match(ln)
            if not inc or Path(inc.group(2)) in seen:
                continue
            seen.add(Path(inc.group(2)))
            try:
                texts.append(Path(inc.group(2)).read_text())
            except (OSError, UnicodeDecodeError):
                return None
    return frozenset(found)


def model_library(build: Path | None = None, devices: Iterable[str] | None = None) -> Path:
    """The library file the project's decks load: build/pdk/sky130_models.lib.spice, written from the kit's
    combined library when missing or different (model_library_text). With `devices` (kit device names, as
    deck_devices gives them), a library whose MOS file holds only the MOS subcircuits among them (FET_FILE's
    comment): build/pdk/sky130_models.<digest>.lib.spice beside its models_fet.<digest>.spice; with every
    MOS subcircuit among them, the library above."""
    import hashlib

    kit = sky130.paths()["spice_lib"]
    pdk = Path(build or tools.build_dir()) / "pdk"
    text = model_library_text(kit)
    if devices is None:
        return _write_if_changed(pdk / MODEL_LIBRARY_NAME, text)
    fet = kit.parent / FET_FILE
    include = re.compile(rf"^(\s*\.include\s+){re.escape(str(fet))}\s*$", re.MULTILINE)
    if not include.search(text) or not fet.is_file():
        # no MOS file to narrow (a kit laid out otherwise): the whole library, whose include ngspice reports
        return _write_if_changed(pdk / MODEL_LIBRARY_NAME, text)
    st = fet.stat()
    key = (str(fet), st.st_mtime_ns, st.st_size, frozenset(d.lower() for d in devices))
    if key not in _SUBSET_CACHE:
        fet_text = fet.read_text()
        subset, kept = fet_subset_text(fet_text, key[3], str(fet))
        names = {m.group(1).lower() for ln in fet_text.splitlines() if (m := _SUBCKT.match(ln))}
        whole = len(kept) == len(names)
        _SUBSET_CACHE[key] = (subset, kept, whole)
    subset, kept, whole = _SUBSET_CACHE[key]
    if whole:
        return _write_if_changed(pdk / MODEL_LIBRARY_NAME, text)
    digest = hashlib.sha256((text + "\0" + subset).encode()).hexdigest()[:16]
    fet_path = _write_if_changed(pdk / f"models_fet.{digest}.spice",
                                 f"* {fet} with only the MOS subcircuits {', '.join(kept) or '(none)'} "
                                 f"(joltkit.sim.ngspice.model_library)\n" + subset)
    new = include.sub(lambda m: f"{m.group(1)}{fet_path}", text)
    return _write_if_changed(pdk / f"sky130_models.{digest}.lib.spice", new)


# ----------------------------------------------------------------------------- formatting

_PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "µ", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}


def si(value: float, unit: str = "", digits: int = 3) -> str:
    """`value` with an SI prefix and `digits` significant digits: si(1.234e-6, 'A') -> '1.23 µA'."""
    if math.isnan(value) or math.isinf(value):
        return f"{value} {unit}".strip()
    if value == 0:
        return f"0 {unit}".strip()
    # Round first so 999.6e-6 becomes 1.00 mA rather than 1000 µA.
    rounded = float(f"{value:.{digits - 1}e}")
    exp3 = max(-15, min(12, 3 * math.floor(math.log10(abs(rounded)) / 3)))
    mant = rounded / 10.0 ** exp3
    # decimals so that `digits` significant digits show, trailing zeros kept (1.2 -> "1.20")
    lead = math.floor(math.log10(abs(mant)) + 1e-9)
    text = f"{mant:.{max(0, digits - 1 - lead)}f}"
    return f"{text} {_PREFIXES[exp3]}{unit}".rstrip()


# ----------------------------------------------------------------------------- parsing

def parse_measures(text: str) -> dict[str, float]:
    """Measured values found in ngspice output (stdout and stderr together); NaN marks a failed one.

    Reads `print jkm_NAME` lines, `echo JK_MEAS NAME VALUE` lines, and the batch `.meas` block. A name
    announced with `JK_WANT` but never printed, a JK_MEAS line without a number, and a `.meas` that
    ngspice calls "failed" all give NaN.
    """
    values: dict[str, float] = {}
    in_meas_block = False
    for line in text.splitlines():
        if m := _WANT_RE.match(line):
            values.setdefault(m.group(1).lower(), math.nan)
            continue
        if m := _PRINT_RE.match(line):
            values[m.group(1)] = float(m.group(2))
            continue
        if m := _ECHO_RE.match(line):
            values[m.group(1).lower()] = _to_float(m.group(2))
            continue
        if m := _MEAS_FAILED_RE.match(line):
            values[m.group(1).lower()] = math.nan
            continue
        # The .meas block: a "Measurements for X Analysis" header, a blank line, then "name = value"
        # lines until the next blank line (so "Stack = 0 bytes." further down is not taken).
        if re.match(r"^\s*Measurements for .* Analysis", line):
            in_meas_block, seen = True, False
            continue
        if in_meas_block:
            if not line.strip():
                if seen:
                    in_meas_block = False
                continue
            seen = True
            if m := _MEAS_LINE_RE.match(line):
                values[m.group(1).lower()] = _to_float(m.group(2))
    return values


def _to_float(text: str | None) -> float:
    try:
        return float(text) if text is not None else math.nan
    except ValueError:
        return math.nan


def find_errors(text: str) -> list[str]:
    """Log lines matching ERROR_PATTERNS, in order, without repeats."""
    found: list[str] = []
    for line in text.splitlines():
        if any(re.match(p, line, re.IGNORECASE) for p in ERROR_PATTERNS):
            line = line.strip()
            if line not in found:
                found.append(line)
    return found


# ----------------------------------------------------------------------------- decks

def measure_lines(measures: Mapping[str, str], suffix: str = "") -> str:
    """Control lines for `measures` (name -> ngspice real scalar expression); see the module doc.

    `suffix` is appended to each vector name (e.g. '__s$run' inside a seed loop).
    """
    out = []
    for name, expr in measures.items():
        _check_name(name)
        vec = f"{name}{suffix}"
        out += [f"echo JK_WANT {vec}", f"let jkm_{vec} = {expr}", f"print jkm_{vec}"]
    return "\n".join(out)


def _check_name(name: str) -> None:
    # ngspice lower-cases vector names; "__" is kept free as the seed separator.
    if not _NAME.match(name) or "__" in name:
        raise ValueError(f"measure name {name!r} must be lower-case [a-z][a-z0-9_]* without '__'")


def write_deck(folder: Path, body: str, corner: str | Corner = "tt", temp: float = 27.0,
               supplies: Mapping[str, float] | None = None, control: str = "",
               measures: Mapping[str, str] | None = None, name: str = "deck.spice",
               title: str = "joltkit deck") -> Path:
    """Write `folder/name` and `folder/.spiceinit`; return the deck path.

    The deck loads the section for `corner` of the kit's library without its legacy models and with only the
    MOS subcircuits `body` and the files it includes instantiate (`model_library`, `deck_devices`), sets
    `.temp`, adds `V<NAME> <name> 0 <volts>` for each supply, then `body`, then a control block: `control` (the analyses) followed by `measures`.
    """
    lib = model_library(devices=deck_devices(body))
    section = check_corner(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from its working directory; the kit's spinit sets ngbehavior=hsa, without
    # which W=20 nf=4 and W=5 m=4 differ; then one thread per process (SPICEINIT_THREADS).
    spinit = sky130.paths()["spinit"].read_text()
    (folder / ".spiceinit").write_text(spinit.rstrip("\n") + f"\n{SPICEINIT_THREADS}\n")
    lines = [f"* {title}", f".lib {lib} {section}", f".temp {temp:g}"]
    for net, volts in (supplies or {}).items():
        lines.append(f"V{net.upper()} {net} 0 DC {volts:g}")
    lines += [body.strip(), ".control", "set numdgt=12"]
    if control.strip():
        lines.append(control.strip())
    if measures:
        lines.append(measure_lines(measures))
    lines += [".endc", ".end", ""]
    path = folder / name
    path.write_text("\n".join(lines))
    return path


# ----------------------------------------------------------------------------- running

def one_thread(folder: Path) -> Path:
    """`folder/.spiceinit` with SPICEINIT_THREADS: appended to one that lacks it, written alone where
    there is none (a deck without the kit needs none of the kit's settings). Returns its path."""
    init = Path(folder) / ".spiceinit"
    text = init.read_text() if init.is_file() else ""
    if SPICEINIT_THREADS not in text.splitlines():
        init.write_text(text + ("\n" if text and not text.endswith("\n") else "") + SPICEINIT_THREADS + "\n")
    return init


@dataclass
class SimResult:
    """Values read back from one ngspice run. NaN values are failed measures, also named in `failed`."""

    values: dict[str, float]
    log: Path
    seconds: float
    failed: tuple[str, ...] = ()

    def __getitem__(self, name: str) -> float:
        if name in self.failed:
            raise tools.ToolError("ngspice", f"measure {name!r} failed", self.log)
        return self.values[name]


def run(deck: Path, timeout: float = 300, allow_failed: bool = False,
        expect: Iterable[str] = ()) -> SimResult:
    """Run `ngspice -b deck` in the deck's folder, one thread (`one_thread`, RUN_ENV), and read back its
    measures.

    Raises ToolError (naming the log) when ngspice is missing, times out, exits non-zero, prints an
    error (ERROR_PATTERNS), or, unless `allow_failed`, when a measure failed or an `expect`ed one is
    missing.
    """
    deck = Path(deck).resolve()
    log = deck.with_suffix(".log")
    one_thread(deck.parent)
    res = tools.run("ngspice", ["-b", deck.name], log, cwd=deck.parent, timeout=timeout, env=RUN_ENV,
                    check=False)
    text = res.stdout + "\n" + res.stderr
    errors = find_errors(text)
    if errors or res.returncode != 0:
        shown = "; ".join(errors[:3]) or "no error line found"
        raise tools.ToolError("ngspice", f"exit {res.returncode}: {shown}", log)
    values = parse_measures(text)
    for name in expect:
        values.setdefault(name, math.nan)
    failed = tuple(k for k, v in values.items() if math.isnan(v))
    if failed and not allow_failed:
        raise tools.ToolError("ngspice", f"failed measures: {', '.join(failed)}", log)
    return SimResult(values, log, res.seconds, failed)


@dataclass(frozen=True)
class Point:
    """One operating condition: corner, temperature (C) and supply (V, None if the deck has none)."""

    corner: str = "tt"
    temp: float = 27.0
    supply: float | None = None

    def __post_init__(self) -> None:
        object.__setattr__(self, "corner", check_corner(self.corner))

    @property
    def label(self) -> str:
        volts = f" {self.supply:g}V" if self.supply is not None else ""
        return f"{self.corner} {self.temp:g}C{volts}"

    @property
    def folder_name(self) -> str:
        return re.sub(r"[^A-Za-z0-9_.-]+", "_", self.label.replace("-", "m"))


@dataclass
class Deck:
    """What a template returns for one Point; corner and temperature come from the Point."""

    body: str
    control: str = ""
    measures: Mapping[str, str] = field(default_factory=dict)
    supplies: Mapping[str, float] | None = None


def default_workers() -> int:
    # CI machines have 2 cores; more parallel ngspice runs there only thrash.
    return min(2, os.cpu_count() or 1)


def run_points(template_fn: Callable[[Point], Deck], points: Sequence[Point], build: Path,
               workers: int | None = None, timeout: float = 300, allow_failed: bool = False,
               progress: Callable[[str], None] | None = print) -> list[SimResult]:
    """Simulate each point in its own folder under `build`, in parallel; results in `points` order.

    Decks are written here (so `template_fn` need not be picklable); ngspice runs as separate processes
    started from a thread pool. The first failure is raised after all runs end.
    """
    build = Path(build)
    decks: list[tuple[Path, list[str]]] = []
    for i, pt in enumerate(points):
        d = template_fn(pt)
        folder = build / f"{i:03d}_{pt.folder_name}"
        decks.append((write_deck(folder, d.body, pt.corner, pt.temp, d.supplies, d.control,
                                 d.measures, title=pt.label), list(d.measures)))
    done, total, lock = 0, len(points), threading.Lock()

    def one(i: int) -> SimResult:
        nonlocal done
        t0 = time.monotonic()
        status = "failed"
        try:
            result = run(decks[i][0], timeout, allow_failed, expect=decks[i][1])
            status = "done"
            return result
        finally:
            with lock:
                done += 1
                if progress:
                    progress(f"[{done}/{total}] {points[i].label} {status} {time.monotonic() - t0:.1f} s")

    with ThreadPoolExecutor(max_workers=workers or default_workers()) as pool:
        futures = [pool.submit(one, i) for i in range(total)]
        results: list[SimResult] = []
        first_err: BaseException | None = None
        for fut in futures:  # wait for every run, then raise the first failure
            err = fut.exception()
            if err is None:
                results.append(fut.result())
            first_err = first_err or err
    if first_err is not None:
        raise first_err
    return results


def monte_carlo(folder: Path, body: str, measures: Mapping[str, str], seeds: Sequence[int],
                analysis: str = "op", corner: str | Corner = "tt", temp: float = 27.0,
                supplies: Mapping[str, float] | None = None, timeout: float = 300) -> list[dict[str, float]]:
    """Fixed-seed mismatch Monte Carlo: one dict of `measures` per seed, in `seeds` order.

    Uses the `_mm` section of `corner` and the loop `foreach run SEEDS; setseed $run; mc_source;
    ANALYSIS; <measures>; end`, which gives the same values for the same seed on every invocation.
    """
    seeds = [int(s) for s in seeds]
    if not seeds or len(set(seeds)) != len(seeds):
        raise ValueError(f"seeds must be distinct and non-empty, got {seeds}")
    mm = Corner.parse(corner).with_mismatch()
    control = "\n".join([f"foreach run {' '.join(map(str, seeds))}", "setseed $run", "mc_source",
                         analysis.strip(), measure_lines(measures, suffix="__s$run"), "end"])
    deck = write_deck(folder, body, mm, temp, supplies, control, title=f"mismatch MC {mm}")
    expect = [f"{n}__s{s}" for s in seeds for n in measures]
    res = run(deck, timeout, expect=expect)
    return [{n: res.values[f"{n}__s{s}"] for n in measures} for s in seeds]
