import pytest

from benches import supply


def test_shift_is_taken_in_per_cent_of_the_reference():
    assert supply.shift_pct(4.9e6, 5e6) == pytest.approx(-2.0)
    assert supply.shift_pct(5.1e6, 5e6) == pytest.approx(2.0)
    assert supply.shift_pct(5e6, 4.9e6) == pytest.approx(2.0408, abs=1e-4)


@pytest.mark.parametrize("frequency", [None, 0.0, -5e6, float("nan"), float("inf"), "5e6", True])
def test_shift_refuses_a_bad_frequency(frequency):
    with pytest.raises(ValueError):
        supply.shift_pct(frequency, 5e6)
    with pytest.raises(ValueError):
        supply.shift_pct(5e6, frequency)


def test_split_core_gives_each_part_its_supply_pin():
    lines = supply.split_core().splitlines()
    assert lines[0].split()[-3:] == ["VDDA_GM", "VDDA_DAC", "VDDA_RING"]
    assert "xgm VDDA_GM VSS INP INN IBIAS GM_OUT fdsm_gm" in lines
    assert "xreg VDDA_RING VSS IBIAS VR fdsm_reg" in lines
    assert "xvco VDDA_DAC VSS ISUM TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] RING VR fdsm_vco" in lines
    assert "xbuf VDDA VSS RING D VR fdsm_buf" in lines
    assert "visum GM_OUT ISUM dc 0" in lines
    assert lines[-1] == ".ends fdsm_core"


def test_split_vco_monitors_idac():
    block = """.subckt fdsm_vco VDDA VSS IIN TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] OUT VR
X1 VDDA VSS IIN IDAC TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] fdsm_dac
X2 VR VSS IDAC OUT fdsm_ring
.ends"""
    lines = supply.split_vco(block).splitlines()
    assert lines[0].endswith(" OUT VR")
    assert lines[1] == "X1 VDDA VSS IIN IDAC TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] fdsm_dac"
    assert lines[2] == "X2 VR VSS RING_BIAS OUT fdsm_ring"
    assert lines[3] == "vidac RING_BIAS IDAC dc 0"
    with pytest.raises(ValueError):
        supply.split_vco(block.replace("X2 VR VSS IDAC OUT", "X2 VR VSS IIN OUT"))
