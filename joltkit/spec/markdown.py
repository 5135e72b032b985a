"""Markdown pieces for generated reports and datasheets."""
from __future__ import annotations

import os
import re
from pathlib import Path
from typing import Iterable, Sequence


def table(head: Sequence[str], rows: Iterable[Sequence]) -> str:
    """A GitHub-flavoured Markdown table; '|' inside a cell is escaped."""
    out = ["| " + " | ".join(str(h) for h in head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c).replace("|", "\\|") for c in r) + " |" for r in rows]
    return "\n".join(out)


_LINK = re.compile(r"(\]\()([^)\s]+)(\))")


def relink(text: str, src: Path, dst: Path) -> str:
    """`text`'s relative links, written for a page in folder `src`, rewritten for the same page written in
    folder `dst` (URLs, anchors and absolute paths kept); unchanged when the folders are the same."""
    src, dst = Path(src).resolve(), Path(dst).resolve()
    if src == dst:
        return text

    def one(m: re.Match) -> str:
        target = m.group(2)
        if re.match(r"^[a-z][a-z0-9+.-]*:", target) or target.startswith(("#", "/")):
            return m.group(0)
        return m.group(1) + Path(os.path.relpath(src / target, dst)).as_posix() + m.group(3)

    return _LINK.sub(one, text)
