"""Many ngspice runs at once, and results cached by a key: the pieces a block's hand analysis and benches share.

* `quiet_openmp()` — OpenMP threads busy-wait by default, so parallel runs on a 2-core machine slow each
  other down many times over; passive waiting is set for the processes started afterwards (unless the
  caller chose a policy). ngspice itself runs one thread per process (joltkit.sim.ngspice.one_thread,
  RUN_ENV and the `set num_threads=1` in each deck's .spiceinit), so this only matters for other OpenMP
  code the processes may load.
* `cached(folder, key, compute)` — `compute()` -> dict of values, stored in folder/result.json with `key`;
  a later call with the same key reads it back instead of running again.
* `run_pool(items, fn, workers, progress, label)` — fn(item) for every item on a thread pool (each call
  starts its own ngspice process); results in the order of `items`; when a call fails the others still
  end, then the first error is raised.
"""
from __future__ import annotations

import hashlib
import json
import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Any, Callable, Sequence, TypeVar

T = TypeVar("T")
R = TypeVar("R")


def quiet_openmp() -> None:
    os.environ.setdefault("OMP_WAIT_POLICY", "PASSIVE")


def digest(*parts: Any) -> str:
    """A cache key from JSON-serialisable parts."""
    return hashlib.sha256(json.dumps(parts, sort_keys=True, default=str).encode()).hexdigest()


def cached(folder: Path, key: str, compute: Callable[[], dict]) -> tuple[dict, float, bool]:
    """(values, seconds, from_cache) for `compute`, stored under folder/result.json with `key`."""
    cache = Path(folder) / "result.json"
    if cache.is_file():
        try:
            saved = json.loads(cache.read_text())
            if saved.get("key") == key:
                return saved["values"], saved["seconds"], True
        except (ValueError, KeyError):
            pass
    t0 = time.monotonic()
    values = compute()
    dt = time.monotonic() - t0
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "values": values, "seconds": dt}, indent=1))
    return values, dt, False


def run_pool(items: Sequence[T], fn: Callable[[T], R], workers: int | None = None,
             progress: Callable[[str], None] | None = print,
             label: Callable[[T, R | None], str] = lambda item, res: str(item)) -> list[R]:
    """fn over `items` in parallel (module doc); `label(item, result or None)` names a finished call in
    the progress lines."""
    if workers is not None and (isinstance(workers, bool) or not isinstance(workers, int) or workers < 1):
        raise ValueError(f"workers={workers!r}: allowed None or an integer >= 1")
    from joltkit.sim.ngspice import default_workers
    quiet_openmp()
    lock, done, total, t_all = threading.Lock(), [0], len(items), time.monotonic()

    def one(item: T) -> R:
        t0 = time.monotonic()
        res = None
        try:
            res = fn(item)
            return res
        finally:
            with lock:
                done[0] += 1
                if progress:
                    progress(f"[{done[0]}/{total}] {label(item, res)} {time.monotonic() - t0:.1f} s "
                             f"(elapsed {time.monotonic() - t_all:.0f} s)")

    with ThreadPoolExecutor(max_workers=workers or default_workers()) as pool:
        futures = [pool.submit(one, it) for it in items]
        out, err = [], None
        for fut in futures:
            e = fut.exception()
            if e is None:
                out.append(fut.result())
            err = err or e
    if err is not None:
        raise err
    return out
