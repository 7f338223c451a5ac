from pathlib import Path

import pytest

from tools.oppoint import headroom_mv, read_show

CASES = Path(__file__).parent / "cases"


def test_nfet_headroom():
    values = read_show(CASES / "show_nfet.txt")

    assert values == {"vds": 0.6125, "vdsat": 0.0842945}
    assert headroom_mv(values) == pytest.approx(528.2055, abs=1e-9)


def test_pfet_headroom_reads_magnitudes():
    assert headroom_mv(read_show(CASES / "show_pfet.txt")) == pytest.approx(120.0, abs=1e-9)


@pytest.mark.parametrize("vds, vdsat, expected", [(0.2, 0.3, -100.0), (0.3, 0.2, 100.0), (-0.2, -0.3, -100.0)])
def test_headroom_sign_follows_saturation(vds, vdsat, expected):
    assert headroom_mv({"vds": vds, "vdsat": vdsat}) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize(
    "name", ["show_two_devices.txt", "show_garbled.txt", "empty.txt", "missing.txt", "ngspice_clean.log"]
)
def test_unreadable_show_fails(name):
    with pytest.raises(ValueError):
        read_show(CASES / name)


def test_missing_vdsat_fails():
    with pytest.raises(ValueError):
        headroom_mv(read_show(CASES / "show_no_vdsat.txt"))
