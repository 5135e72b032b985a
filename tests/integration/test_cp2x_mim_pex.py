"""Magic's extraction of one cap_mim_m3_1 unit ("MiM plate parasitics" in docs/cp2x/README.md):
a bare met3 plate extracts as the tech file's area + perimeter capacitance; with extresist's networks the
unit's plates carry their own coupling capacitor again as substrate capacitance; without a network (the
block's sign-off choice for plate nets) they carry what the tech file gives."""
import pytest

from blocks.cp2x import mim_pex

pytestmark = pytest.mark.tools


@pytest.fixture(scope="module")
def caps(tmp_path_factory):
    res = mim_pex.run(30.0, 30.0, tmp_path_factory.mktemp("mim_pex"))
    return {(r.case, r.net): r for r in res}


def test_bare_plates_match_tech_file(caps):
    for key in (("met3", "BOT"), ("met4", "TOP")):
        r = caps[key]
        assert r.c_sub == pytest.approx(r.expected, rel=0.02), key


def test_extresist_adds_coupling_to_substrate(caps):
    for net in ("TOP", "BOT"):
        with_r, plain = caps[("unit", net)], caps[("unit_plain", net)]
        assert with_r.c_other == pytest.approx(plain.c_other, rel=1e-3)
        # the extra substrate capacitance is the plate-to-plate coupling capacitor once more
        assert with_r.c_sub - plain.c_sub == pytest.approx(plain.c_other, rel=0.02), net


def test_plain_bottom_plate_is_the_met3_plate(caps):
    assert caps[("unit_plain", "BOT")].c_sub == pytest.approx(caps[("met3", "BOT")].c_sub, rel=0.10)
    assert caps[("unit_plain", "TOP")].c_sub < 0.5 * caps[("met4", "TOP")].c_sub  # shielded by its met3
