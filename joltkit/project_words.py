"""The project speaks in its own terms: words and references its tracked files never use.

`findings(text)` names every line of a text that breaks a rule; `check_tree(root)` runs it over the files git
tracks (tests/fixtures/, which other programs wrote, and binary files left out). The rules:

- the word for the old name of the specification (say "required" or "specification");
- a tracker number (the word issue, or issues, followed by a number, with or without '#'): say what is meant,
  or cite a commit or a document's section;
- a reference document by its file name or number: cite it by title and section;
- a machine path (this workplace's own folders), which means nothing on another machine.

Each pattern below is written so that this file does not match it itself.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXCLUDED = ("tests/fixtures/",)

RULES: tuple[tuple[str, re.Pattern], ...] = (
    ("the specification's old name (say 'required' or 'specification')", re.compile(r"\bb[r]ief\b", re.I)),
    ("a tracker number: say what is meant, or cite a commit or a document's section",
     re.compile(r"\bissues?\s*#?\s*\d+", re.I)),
    ("a reference document by file name: cite its title and section",
     re.compile(r"\b00[01]_[0-9a-f]{8,}|low-iq-ldo-wide-input-range\.txt|"
                r"negative-ldo-quiescent-current-reduction\.txt")),
    ("a reference document by number: cite its title and section", re.compile(r"\bref\.?\s00[01]\b", re.I)),
    ("a machine path: name the file from the repository or its build/ folder",
     re.compile(r"(?<![\w.])/(?:wor[k]|tm[p])/")),
)


@dataclass(frozen=True)
class Finding:
    path: str
    line: int
    rule: str
    text: str

    def __str__(self) -> str:
        return f"{self.path}:{self.line}: {self.rule}: {self.text.strip()[:160]}"


def findings(text: str, path: str = "<text>") -> list[Finding]:
    """Every (line, rule) of `text` that breaks a rule, in line order (line numbers from 1)."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        for rule, rx in RULES:
            if rx.search(line):
                out.append(Finding(path, n, rule, line))
    return out


def tracked_files(root: Path = ROOT) -> list[str]:
    """The files git tracks under `root` (relative paths), less EXCLUDED."""
    r = subprocess.run(["git", "ls-files", "-z"], capture_output=True, cwd=root, check=True)
    names = [n for n in r.stdout.decode().split("\0") if n]
    kept = [n for n in names if not n.startswith(EXCLUDED)]
    if not kept:  # nothing to read is no pass
        raise RuntimeError(f"{root}: git lists no tracked file to check ({len(names)} listed, all excluded)")
    return kept


def text_of(path: Path) -> str | None:
    """The file's text, or None for a binary file (a NUL byte, or not UTF-8) or one missing from the tree."""
    try:
        data = Path(path).read_bytes()
    except (FileNotFoundError, IsADirectoryError):
        return None
    if b"\0" in data[:8192]:
        return None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError:
        return None


def check_tree(root: Path = ROOT) -> list[Finding]:
    out = []
    for name in tracked_files(root):
        text = text_of(root / name)
        if text is not None:
            out += findings(text, name)
    return out


def main() -> int:
    found = check_tree()
    for f in found:
        print(f)
    files = sorted({f.path for f in found})
    print(f"{len(found)} finding(s) in {len(files)} file(s)" + (": " + ", ".join(files) if files else ""))
    return 1 if found else 0


if __name__ == "__main__":
    raise SystemExit(main())
