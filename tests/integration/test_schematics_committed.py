"""The committed schematics are the generated ones: each block's .sch is written again from its circuit
module into a temporary folder and must equal the committed file byte for byte. (`make ldo` rewrites
blocks/ldo/joltkit_ldo.sch, `make cp2x` netlists blocks/cp2x/joltkit_cp2x.sch: with this test green neither
leaves a tracked file changed.) Marked `tools`: the generators read the kit's xschem symbols."""
import difflib

import pytest

from blocks.cp2x import circuit as cp2x_circuit
from blocks.ldo import circuit as ldo_circuit

pytestmark = pytest.mark.tools

GENERATE = {
    "ldo": (ldo_circuit.SCH, lambda path: ldo_circuit.build(None).write(path),
            "python -m blocks.ldo.circuit"),
    "cp2x": (cp2x_circuit.SCH, lambda path: cp2x_circuit.write_schematic(path),
             "python -m blocks.cp2x.circuit --write-sch"),
}


def first_difference(a: bytes, b: bytes, name: str) -> str:
    """'' when equal, else a short unified diff (or the sizes, for bytes that are not text)."""
    if a == b:
        return ""
    try:
        diff = difflib.unified_diff(a.decode().splitlines(), b.decode().splitlines(), f"{name} (committed)",
                                    f"{name} (generated)", lineterm="", n=1)
        return "\n".join(list(diff)[:30])
    except UnicodeDecodeError:
        return f"{name}: {len(a)} bytes committed, {len(b)} generated"


@pytest.mark.parametrize("block", sorted(GENERATE))
def test_committed_schematic_is_generated(block, tmp_path):
    committed, generate, command = GENERATE[block]
    out = generate(tmp_path / committed.name)
    assert out.parent == tmp_path
    diff = first_difference(committed.read_bytes(), out.read_bytes(), committed.name)
    assert not diff, f"{committed} is not what its generator writes (regenerate: {command}):\n{diff}"


def test_comparison_sees_one_changed_byte(tmp_path):
    """The comparison can fail: the LDO schematic with one value changed differs, and says where."""
    committed = GENERATE["ldo"][0].read_bytes()
    changed = committed.replace(b"W=", b"W=1", 1)
    assert changed != committed
    diff = first_difference(committed, changed, "joltkit_ldo.sch")
    assert diff and "W=1" in diff
    assert first_difference(committed, committed, "joltkit_ldo.sch") == ""
