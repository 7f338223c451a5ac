import math
from pathlib import Path

import pytest

from tools import bench, noise

CASES = Path(__file__).parent / "cases"


def test_starve_noise_of_the_reviewed_devices():
    # 0.60 and 0.96 nArms over five stages, 13.8 uA/V at the ring: 18.3 uVrms at the input
    volts = noise.starve_input_noise(0.60e-9, 0.96e-9, 5, 13.8e-6)
    assert volts == pytest.approx(math.sqrt(5 * (0.60 ** 2 + 0.96 ** 2)) * 1e-9 / 10 / 13.8e-6, rel=1e-12)
    assert volts == pytest.approx(18.34e-6, rel=1e-3)


def test_one_stage_device_takes_half_the_period():
    assert noise.starve_input_noise(1e-9, 1e-30, 1, 1.0) == pytest.approx(0.5e-9, rel=1e-9)


def test_starve_noise_scales_with_current_and_slope():
    base = noise.starve_input_noise(0.3e-9, 0.8e-9, 5, 14e-6)
    assert noise.starve_input_noise(0.6e-9, 1.6e-9, 5, 14e-6) == pytest.approx(2 * base)
    assert noise.starve_input_noise(0.3e-9, 0.8e-9, 5, 28e-6) == pytest.approx(base / 2)
    assert noise.starve_input_noise(0.8e-9, 0.3e-9, 5, 14e-6) == pytest.approx(base)


def test_more_stages_average_the_devices():
    assert noise.starve_input_noise(1e-9, 1e-9, 20, 1.0) == pytest.approx(noise.starve_input_noise(1e-9, 1e-9, 5, 1.0) / 2)


@pytest.mark.parametrize("pmos, nmos, stages, slope", [
    (math.nan, 1e-9, 5, 1e-5), (1e-9, -1e-9, 5, 1e-5), (1e-9, 1e-9, 5, 0.0), (1e-9, 1e-9, 0, 1e-5),
    (1e-9, 1e-9, 2.5, 1e-5), ("garbled", 1e-9, 5, 1e-5), (1e-9, None, 5, 1e-5), (1e-9, 1e-9, 5, math.inf),
])
def test_starve_noise_rejects_bad_input(pmos, nmos, stages, slope):
    with pytest.raises(ValueError):
        noise.starve_input_noise(pmos, nmos, stages, slope)


def test_power_sum():
    assert noise.power_sum(3.0, 4.0) == pytest.approx(5.0)
    assert noise.power_sum(36.2e-6, 12.7e-6) == pytest.approx(38.36e-6, rel=1e-3)


@pytest.mark.parametrize("levels", [(), (3.0, math.nan), (3.0, -4.0), ("x",)])
def test_power_sum_rejects_bad_input(levels):
    with pytest.raises(ValueError):
        noise.power_sum(*levels)


def test_subcircuit_block_is_cut_whole_and_renamed():
    block = bench.subcircuit((CASES / "two_subcircuits.spice").read_text(), "stage")
    lines = block.splitlines()
    assert lines[0] == ".SUBCKT stage VDDA VSS A Y"
    assert lines[-1] == ".ENDS stage"
    assert len(lines) == 4
    renamed = bench.rename(block, "lone_stage").splitlines()
    assert renamed[0] == ".SUBCKT lone_stage VDDA VSS A Y"
    assert renamed[-1] == ".ends lone_stage"
    assert renamed[1:-1] == lines[1:-1]


@pytest.mark.parametrize("case, name", [
    ("two_subcircuits.spice", "missing"), ("two_subcircuits.spice", "stag"), ("unended_subcircuit.spice", "stage"),
    ("empty.txt", "stage"),
])
def test_subcircuit_missing_or_cut_off_fails(case, name):
    with pytest.raises(ValueError):
        bench.subcircuit((CASES / case).read_text(), name)


def test_subcircuit_defined_twice_fails():
    text = (CASES / "two_subcircuits.spice").read_text()
    with pytest.raises(ValueError):
        bench.subcircuit(text + text, "stage")


def test_flicker_of_a_linear_device_follows_noia():
    # 10/6 at 4.02 uA, 0.471 V overdrive, 451 fF of gate, 27 C: q kT NOIA L^2 / (1e10 Lnoi^2 Cgg (Vg + 2vt) (N0 + N*))
    density = noise.flicker_linear(4.020186e-6, 0.470891, 4.511e-13, 6e-6, 27.0)
    assert density / 4.020186e-6 ** 2 == pytest.approx(2.5546e-11, rel=1e-3)


def test_flicker_scales_with_noia_current_and_area():
    base = noise.flicker_linear(4e-6, 0.47, 4.5e-13, 6e-6, 27.0)
    assert noise.flicker_linear(4e-6, 0.47, 4.5e-13, 6e-6, 27.0, noia=2 * noise.NOIA) == pytest.approx(2 * base)
    assert noise.flicker_linear(8e-6, 0.47, 4.5e-13, 6e-6, 27.0) == pytest.approx(4 * base)
    assert noise.flicker_linear(4e-6, 0.47, 9e-13, 6e-6, 27.0) == pytest.approx(base / 2)
    assert noise.flicker_linear(4e-6, 0.47, 4.5e-13, 6e-6, 85.0) > base


@pytest.mark.parametrize("arguments", [
    (math.nan, 0.47, 4.5e-13, 6e-6, 27.0), (4e-6, 0.1, 4.5e-13, 6e-6, 27.0), (4e-6, -0.47, 4.5e-13, 6e-6, 27.0),
    (4e-6, 0.47, 0.0, 6e-6, 27.0), (4e-6, 0.47, 4.5e-13, 6e-6, "warm"), (4e-6, 0.47, 4.5e-13, 6e-6, -300.0),
])
def test_flicker_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        noise.flicker_linear(*arguments)


def test_device_totals_sum_each_instance_in_power():
    values = {
        "inoise_total": 40e-6,
        "inoise_total.m.xdut.xgm.xmt1.msky130_fd_pr__nfet_01v8": 3e-6,
        "inoise_total.m.xdut.xgm.xmt1.msky130_fd_pr__nfet_01v8.1overf": 2.9e-6,
        "inoise_total_r.xdut.xgm.xrs.rhead": 3e-6,
        "inoise_total_r.xdut.xgm.xrs.rbody": 4e-6,
        "inoise_total_r.xdut.xgm.xrs.rbody_thermal": 4e-6,
        "inoise_total_r.xdut.xgm.xrs.rbody_1overf": 1e-9,
        "onoise_total": 1e-3,
    }
    totals = noise.device_totals(values)
    assert set(totals) == {"xdut.xgm.xmt1", "xdut.xgm.xrs"}
    assert totals["xdut.xgm.xmt1"] == pytest.approx(3e-6)
    assert totals["xdut.xgm.xrs"] == pytest.approx(5e-6)


def test_device_totals_without_devices_fail():
    with pytest.raises(ValueError):
        noise.device_totals({"inoise_total": 40e-6, "onoise_total": 1e-3})


def test_block_noise_sums_its_devices_in_power():
    devices = {"xdut.xgm.xm1": 3e-6, "xdut.xgm.xrsa": 4e-6, "xdut.xvco.xm3": 12e-6}
    assert noise.block_noise(devices, "xdut.xgm.") == pytest.approx(5e-6, rel=1e-9)
    assert noise.block_noise(devices, "xdut.xgm") == pytest.approx(5e-6, rel=1e-9)


def test_block_noise_matches_whole_path_parts():
    devices = {"xdut.xgm.xm1": 3e-6, "xdut.xgm2.xm1": 4e-6, "xdut.xgmx.xm1": 12e-6, "xgm.xm1": 7e-6}
    assert set(noise.block_devices(devices, "xdut.xgm.")) == {"xdut.xgm.xm1"}
    assert noise.block_noise(devices, "xdut.xgm.") == pytest.approx(3e-6, rel=1e-9)


def test_block_noise_ignores_order():
    pairs = [("xdut.xgm.xm1", 3e-6), ("xdut.xvco.xm3", 12e-6), ("xdut.xgm.xm2", 4e-6), ("xdut.xgm.x0", 12e-6)]
    assert noise.block_noise(dict(pairs), "xdut.xgm.") == pytest.approx(13e-6, rel=1e-9)
    assert noise.block_noise(dict(reversed(pairs)), "xdut.xgm.") == pytest.approx(13e-6, rel=1e-9)


@pytest.mark.parametrize("devices, prefix", [
    ({"xdut.xvco.xm3": 12e-6, "xdut.xgmx.xm1": 3e-6}, "xdut.xgm."),
    ({}, "xdut.xgm."),
    ({"xdut.xgm": 3e-6}, "xdut.xgm."),
    ({"xdut.xgm.xm1": 3e-6}, ""),
    ({"xdut.xgm.xm1": math.nan}, "xdut.xgm."),
    ({"xdut.xgm.xm1": "garbled"}, "xdut.xgm."),
])
def test_block_noise_without_its_devices_fails(devices, prefix):
    with pytest.raises(ValueError):
        noise.block_noise(devices, prefix)


def test_rail_noise_refers_through_the_two_slopes():
    # 100 uV on a rail of -0.5 MHz/V against an input of 7 MHz/V is 7.14 uV at the input
    assert noise.rail_input_noise(100e-6, -0.5e6, 7e6) == pytest.approx(7.142857e-6)
    assert noise.rail_input_noise(100e-6, 0.5e6, -7e6) == pytest.approx(7.142857e-6)
    assert noise.rail_input_noise(100e-6, 1e6, 7e6) == pytest.approx(2 * noise.rail_input_noise(100e-6, 0.5e6, 7e6))
    assert noise.rail_input_noise(0.0, 1e6, 7e6) == 0.0


@pytest.mark.parametrize("rail, slope, gain", [(-1e-6, 1e6, 7e6), (float("nan"), 1e6, 7e6), (1e-6, None, 7e6),
                                                (1e-6, 1e6, 0.0), (1e-6, 1e6, float("inf")), (1e-6, True, 7e6)])
def test_rail_noise_refuses_bad_input(rail, slope, gain):
    with pytest.raises((ValueError, TypeError)):
        noise.rail_input_noise(rail, slope, gain)
