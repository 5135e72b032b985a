"""The committed datasheets are what the code writes from the committed records (docs/<block>/records, copied
from a run by `make publish`), so `make signoff && make views` (which write only build/) leave the tree
clean and a page never drifts from its code. Also: the copies hold no machine path and stay small, and
`make publish` refuses, writing nothing, a record it cannot vouch for."""
import difflib
import json
from pathlib import Path

import pytest

from blocks import publish as PUB
from blocks.cp2x import datasheet as CP
from blocks.ldo import datasheet as LDO
from joltkit import provenance
from joltkit.project_words import findings
from joltkit.spec.markdown import relink

SHEETS = {"ldo": LDO, "cp2x": CP}
MAX_RECORD_BYTES = 400_000


@pytest.mark.parametrize("block", SHEETS)
def test_the_committed_datasheet_is_what_the_code_writes_from_the_committed_records(block):
    mod = SHEETS[block]
    want = mod.published_page()
    have = mod.OUT.read_text(encoding="utf-8")
    if want != have:
        diff = "\n".join(list(difflib.unified_diff(have.splitlines(), want.splitlines(), "committed", "code",
                                                   lineterm=""))[:40])
        pytest.fail(f"docs/{block}/datasheet.md differs from `python -m blocks.{block}.datasheet --published` "
                    f"(regenerate with it, or `make publish` after a run):\n{diff}")


@pytest.mark.parametrize("block", SHEETS)
def test_the_committed_records_are_one_runs_named_small_and_path_free(block):
    mod = SHEETS[block]
    docs = []
    for rel in mod.RECORDS:
        p = mod.PUBLISHED / rel
        if rel in getattr(mod, "OPTIONAL_RECORDS", ()) and not p.is_file():
            continue   # published without it: the page must say so (test below)
        assert p.is_file(), p
        assert p.stat().st_size <= MAX_RECORD_BYTES, f"{p}: {p.stat().st_size} bytes"
        text = p.read_text(encoding="utf-8")
        assert not findings(text, str(p)), p     # the project's words: no machine path, no tracker number
        assert "/opt/" not in text, p            # nor the kit's own folder ($PDK_ROOT/... instead)
        if p.suffix == ".json":
            doc = json.loads(text)
            commit = provenance.commit_of(doc)
            assert commit and "uncommitted" not in commit, (p, commit)
            docs.append(doc)
    digests = {d.get("netlist_sha256") for d in docs}
    assert len(digests) == 1 and None not in digests, digests
    page = mod.OUT.read_text(encoding="utf-8")
    for d in docs:   # the page names each record's run the one way (commit, digest, date)
        assert provenance.run_name(d) in page, provenance.run_name(d)


def test_the_pages_write_no_date_or_commit_of_their_own():
    for mod in SHEETS.values():
        assert "Page written" not in mod.OUT.read_text(encoding="utf-8")


# ---- make publish ------------------------------------------------------------------------------------------

def _run(tmp_path, block="ldo", commit="abc1234", sha="0123456789abcdef", drop=()):
    mod = SHEETS[block]
    root = tmp_path / "build" / block
    for rel in mod.RECORDS:
        if rel in drop:
            continue
        p = root / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        if p.suffix == ".json":
            p.write_text(json.dumps({"commit": commit, "netlist_sha256": sha, "date": "2026-12-17 12:00 UTC",
                                     "log": f"{tmp_path}/build/{block}/x/deck.log",
                                     "model": "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice",
                                     "paths": [[0, 1]]}))
        else:
            p.write_text(f"LEF `{tmp_path}/build/{block}/joltkit_{block}.lef`\n")
    return tmp_path / "build"


def test_publish_makes_every_path_relative(tmp_path):
    texts = PUB.prepare("ldo", _run(tmp_path), "/opt/pdk")
    for rel, text in texts.items():
        assert str(tmp_path) not in text and "/opt/pdk" not in text, (rel, text)
    doc = json.loads(texts["measured.json"])
    assert doc["log"] == "build/ldo/x/deck.log"
    assert doc["model"] == "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
    assert "paths" in doc and "paths" not in json.loads(texts["layout/signoff.json"])   # DROP: the layout's only
    assert texts["views/views.md"] == "LEF `build/ldo/joltkit_ldo.lef`\n"


@pytest.mark.parametrize("commit", [None, "not recorded", "abc1234 + uncommitted changes"])
def test_publish_refuses_a_run_of_no_named_commit(tmp_path, commit):
    with pytest.raises(PUB.PublishError, match="commit"):
        PUB.prepare("cp2x", _run(tmp_path, "cp2x", commit=commit))


@pytest.mark.parametrize("block", SHEETS)
def test_publish_refuses_a_missing_record_naming_it(tmp_path, block):
    rel = SHEETS[block].RECORDS[-1]
    with pytest.raises(PUB.PublishError, match=rel.split("/")[-1]):
        PUB.prepare(block, _run(tmp_path, block, drop=(rel,)))


def test_publish_goes_without_an_optional_record_and_the_page_says_so(tmp_path):
    """The LDO's post-layout record is optional: left out of the copy when the run has none (its column then
    reads "not run"); every other record stays required."""
    mod = SHEETS["ldo"]
    assert mod.OPTIONAL_RECORDS == ("spec_post.json",)
    texts = PUB.prepare("ldo", _run(tmp_path, drop=("spec_post.json",)))
    assert set(texts) == set(mod.RECORDS) - {"spec_post.json"}
    for rel in set(mod.RECORDS) - set(mod.OPTIONAL_RECORDS):
        with pytest.raises(PUB.PublishError, match=rel.split("/")[-1]):
            PUB.prepare("ldo", _run(tmp_path / rel.replace("/", "_"), drop=(rel, "spec_post.json")))
    if not (mod.PUBLISHED / "spec_post.json").is_file():
        assert "Post-layout column: not run" in mod.OUT.read_text(encoding="utf-8")


def test_publish_refuses_records_of_two_netlists(tmp_path):
    build = _run(tmp_path, "cp2x")
    lay = build / "cp2x" / "layout.json"
    lay.write_text(json.dumps({**json.loads(lay.read_text()), "netlist_sha256": "fedcba9876543210"}))
    with pytest.raises(PUB.PublishError, match="fedcba9876543210"):
        PUB.prepare("cp2x", build)


def test_publish_refuses_garbled_json_and_an_unknown_block(tmp_path):
    build = _run(tmp_path)
    (build / "ldo" / "spec_post.json").write_text("{not json")
    with pytest.raises(PUB.PublishError, match="spec_post.json is not JSON"):
        PUB.prepare("ldo", build)
    with pytest.raises(PUB.PublishError, match="unknown block 'nokit'"):
        PUB.prepare("nokit", build)


def _tree(folder: Path) -> dict:
    return {p: p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()} if folder.exists() else {}


def test_publish_writes_nothing_when_one_block_is_refused(tmp_path):
    """The ldo's records are fine, the charge pump's lack one: neither block's committed files change."""
    build = _run(tmp_path, "ldo")
    _run(tmp_path, "cp2x", drop=("layout.json",))
    before = {b: _tree(m.DOCS) for b, m in SHEETS.items()}
    with pytest.raises(PUB.PublishError, match="layout.json"):
        PUB.publish(("ldo", "cp2x"), build)
    assert {b: _tree(m.DOCS) for b, m in SHEETS.items()} == before


def test_relink_moves_relative_links_only():
    text = "[p](README.md) ![x](a.png) [u](https://example.org/a.png) [h](#head) [abs](/x/y.png)"
    out = relink(text, Path("docs/ldo"), Path("build/ldo"))
    assert out == ("[p](../../docs/ldo/README.md) ![x](../../docs/ldo/a.png) [u](https://example.org/a.png) "
                   "[h](#head) [abs](/x/y.png)")
    assert relink(out, Path("build/ldo"), Path("docs/ldo")) == text.replace("../../docs/ldo/", "")
    assert relink(text, Path("docs/ldo"), Path("docs/ldo")) == text


def test_publish_replaces_only_the_datasheets_records(tmp_path, monkeypatch):
    """A record folder may hold records of other runs (the LDO's recipe.json): publish replaces the datasheet's
    own records (and removes an optional one the run has not), and leaves the rest."""
    mod = SHEETS["ldo"]
    dest = tmp_path / "docs" / "records"
    (dest / "layout").mkdir(parents=True)
    (dest / "recipe.json").write_text('{"kept": true}')
    (dest / "spec_post.json").write_text('{"stale": true}')
    monkeypatch.setattr(mod, "PUBLISHED", dest)
    monkeypatch.setattr(mod, "OUT", tmp_path / "docs" / "datasheet.md")
    monkeypatch.setattr(mod, "main", lambda argv: 0)
    PUB.publish(("ldo",), _run(tmp_path, drop=("spec_post.json",)))
    assert (dest / "recipe.json").read_text() == '{"kept": true}'
    assert not (dest / "spec_post.json").exists()
    assert (dest / "measured.json").is_file() and (dest / "layout" / "signoff.json").is_file()
