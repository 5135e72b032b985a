"""joltkit.release: no bundle while UNMET.yaml holds a row (refused first, nothing written); with an empty
list and every input present, the sky130 IP folder layout per block; a missing input is named and nothing
is written. Fake inputs in a temporary repository tree; no tools run."""
import json
import subprocess
import sys

import pytest
import yaml

from joltkit import release as R

ROW = {"block": "ldo", "view": "schematic", "row": "dropout", "required": "≤ 200 mV at 20 mA", "limit": "≤ 0.2 V",
       "runs": {"short": {"worst": 0.247, "where": "fs 125C 20 mA", "commit": "1052b23", "date": "2026-12-18"}}}

EXPECTED = {
    "ldo": ["docs/README.md", "docs/datasheet.md", "docs/layout.png", "gds/joltkit_ldo.gds",
            "lef/joltkit_ldo.lef", "manifest.json", "netlist/layout/joltkit_ldo.ext.spice",
            "netlist/pex/joltkit_ldo_pex.spice", "netlist/schematic/joltkit_ldo.spice", "verilog/joltkit_ldo.va",
            "xschem/joltkit_ldo.sch"],
    "cp2x": ["docs/cp2x_corners.png", "docs/datasheet.md", "gds/joltkit_cp2x.gds", "lef/joltkit_cp2x.lef",
             "manifest.json", "netlist/layout/joltkit_cp2x.ext.spice", "netlist/pex/joltkit_cp2x_pex.spice",
             "netlist/schematic/joltkit_cp2x.spice", "verilog/joltkit_cp2x.va", "xschem/joltkit_cp2x.sch"],
}


def _put(path, text="x\n"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture
def repo(tmp_path):
    """A repository tree with every input of both bundles (fake contents) and an empty UNMET list."""
    r = tmp_path / "repo"
    _put(r / "UNMET.yaml", "rows: []\n")
    b = r / "build"
    for f in ("ldo/joltkit_ldo.gds", "ldo/joltkit_ldo.lef", "ldo/layout/ref/joltkit_ldo.spice",
              "ldo/layout/lvs/joltkit_ldo.ext.spice", "ldo/joltkit_ldo_pex.spice",
              "cp2x/joltkit_cp2x.gds", "cp2x/joltkit_cp2x.lef", "cp2x/joltkit_cp2x.spice",
              "cp2x/lvs/joltkit_cp2x.ext.spice", "cp2x/joltkit_cp2x_pex.spice"):
        _put(b / f, f"fake {f}\n")
    for blk in ("ldo", "cp2x"):
        _put(r / "blocks" / blk / f"joltkit_{blk}.sch", "v {xschem}\n")
        _put(r / "blocks" / blk / f"joltkit_{blk}.va", "module m; endmodule\n")
    # the datasheets link pictures and pages in their own folder (taken along) and elsewhere (left out)
    _put(r / "docs/ldo/datasheet.md", "# LDO\n![layout](layout.png) [page](README.md) [spec](../../blocks/ldo/spec.yaml)"
                                      " [web](https://example.org/x.png)\n")
    _put(r / "docs/ldo/README.md", "# page\n![layout again](layout.png)\n")
    _put(r / "docs/ldo/layout.png", "png")
    _put(r / "docs/ldo/unlinked.png", "png")
    _put(r / "docs/cp2x/datasheet.md", '# CP\n<img src="cp2x_corners.png"> [section](#pins)\n')
    _put(r / "docs/cp2x/cp2x_corners.png", "png")
    return r


def _all_files(folder):
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*") if p.is_file())


def test_empty_list_assembles_the_tree(repo):
    before = _all_files(repo)
    done = R.release(root=repo)
    assert set(done) == {"ldo", "cp2x"}
    for blk, want in EXPECTED.items():
        folder = repo / "build" / "release" / blk
        assert done[blk] == folder
        assert R.tree(folder) == want, blk
        for f in R.FOLDERS:
            assert (folder / f).is_dir(), f"{blk}/{f}"
        man = json.loads((folder / "manifest.json").read_text())
        assert man["block"] == blk and man["unmet_rows"] == 0
        assert sorted(x["path"] for x in man["files"]) == [w for w in want if w != "manifest.json"]
        gds = next(x for x in man["files"] if x["path"].startswith("gds/"))
        assert (folder / gds["path"]).read_text() == f"fake {blk}/joltkit_{blk}.gds\n"
    # only the bundle was added; no temporary folder is left beside it
    added = sorted(set(_all_files(repo)) - set(before))
    assert all(a.startswith("build/release/") for a in added), added
    assert sorted(p.name for p in (repo / "build").iterdir()) == ["cp2x", "ldo", "release"]


def test_rerun_replaces_the_bundle(repo):
    R.release(root=repo)
    stale = _put(repo / "build/release/ldo/gds/old.gds")
    (repo / "build/ldo/joltkit_ldo.gds").write_text("new layout\n")
    R.release(root=repo, blocks=["ldo"])
    assert not stale.exists()
    assert (repo / "build/release/ldo/gds/joltkit_ldo.gds").read_text() == "new layout\n"
    assert (repo / "build/release/cp2x").is_dir()   # a block not asked for is left as it was


def test_a_listed_row_refuses_and_writes_nothing(repo):
    (repo / "UNMET.yaml").write_text(yaml.safe_dump({"rows": [ROW]}, allow_unicode=True))
    before = _all_files(repo)
    with pytest.raises(R.Refused) as info:
        R.release(root=repo)
    msg = str(info.value)
    assert "dropout" in msg and "0.247" in msg and "1 unmet figure" in msg
    assert _all_files(repo) == before
    assert not (repo / "build" / "release").exists()


def test_refused_before_inputs_are_looked_for(repo, tmp_path):
    """The list is checked first: with a row listed and every input missing, the answer is the refusal."""
    empty = tmp_path / "empty"
    _put(empty / "UNMET.yaml", yaml.safe_dump({"rows": [ROW]}, allow_unicode=True))
    with pytest.raises(R.Refused):
        R.release(root=empty)
    assert sorted(p.name for p in empty.iterdir()) == ["UNMET.yaml"]


def test_missing_input_is_named_and_nothing_written(repo):
    (repo / "build/cp2x/joltkit_cp2x.lef").unlink()
    (repo / "docs/ldo/layout.png").unlink()
    before = _all_files(repo)
    with pytest.raises(R.ReleaseError) as info:
        R.release(root=repo)
    msg = str(info.value)
    assert "2 input(s) missing" in msg
    assert "build/cp2x/joltkit_cp2x.lef (written by make views)" in msg
    assert "docs/ldo/layout.png" in msg
    assert _all_files(repo) == before
    assert not (repo / "build" / "release").exists()


def test_a_failure_while_copying_leaves_no_bundle(repo, monkeypatch):
    real = R.shutil.copy2
    calls = []

    def copy_then_fail(src, dst):
        calls.append(src)
        if len(calls) == 5:
            raise OSError("disk full (simulated)")
        return real(src, dst)

    monkeypatch.setattr(R.shutil, "copy2", copy_then_fail)
    with pytest.raises(OSError, match="simulated"):
        R.release(root=repo)
    assert len(calls) == 5
    assert sorted(p.name for p in (repo / "build" / "release").parent.iterdir()) == ["cp2x", "ldo"]


def test_unknown_block_is_named(repo):
    with pytest.raises(R.ReleaseError, match="unknown block 'nokit'"):
        R.release(root=repo, blocks=["nokit"])


def test_command_line(repo, tmp_path):
    """`python -m joltkit.release` exits 1 printing the list while it holds a row, 2 naming a missing input,
    0 with the bundle written."""
    listed = tmp_path / "UNMET_listed.yaml"
    listed.write_text(yaml.safe_dump({"rows": [ROW]}, allow_unicode=True))
    base = [sys.executable, "-m", "joltkit.release", "--root", str(repo), "--out", str(tmp_path / "rel")]
    run = lambda *extra: subprocess.run(base + list(extra), capture_output=True, text=True, timeout=120)  # noqa: E731
    r = run("--unmet", str(listed))
    assert r.returncode == 1, r.stdout + r.stderr
    assert "dropout" in r.stdout and "refused" in r.stdout
    assert not (tmp_path / "rel").exists()
    gone = repo / "build/ldo/joltkit_ldo_pex.spice"
    gone.rename(tmp_path / "pex.keep")
    r = run("--blocks", "ldo")
    assert r.returncode == 2, r.stdout + r.stderr
    assert "build/ldo/joltkit_ldo_pex.spice (written by make ldo-layout)" in r.stderr
    assert not (tmp_path / "rel").exists()
    (tmp_path / "pex.keep").rename(gone)
    r = run("--blocks", "ldo")
    assert r.returncode == 0, r.stdout + r.stderr
    assert R.tree(tmp_path / "rel" / "ldo") == EXPECTED["ldo"]
    assert "gds/joltkit_ldo.gds" in r.stdout
