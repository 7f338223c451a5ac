import math

import numpy as np
import pytest

from tools.loop import margins, opened


def two_poles(dc_gain, first, second, frequency):
    t = dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return 20 * np.log10(abs(t)), np.degrees(np.unwrap(np.angle(t)))


def test_two_pole_loop_of_known_margin():
    # 60 dB with poles at 1 kHz and 1 MHz: unity near 786 kHz, margin 51.8 degrees
    frequency = np.logspace(0, 9, 2000)
    gain, phase = two_poles(1000, 1e3, 1e6, frequency)
    unity, margin, low = margins(frequency, gain, phase)
    assert unity == pytest.approx(786e3, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6)), abs=0.2)
    assert margin == pytest.approx(51.8, abs=0.3)
    assert low == pytest.approx(60, abs=0.01)


def test_second_pole_moved_changes_the_margin_the_right_way():
    frequency = np.logspace(0, 9, 2000)
    near = margins(frequency, *two_poles(1000, 1e3, 0.5e6, frequency))[1]
    far = margins(frequency, *two_poles(1000, 1e3, 2e6, frequency))[1]
    assert near < 40 < 60 < far


def test_single_pole_has_ninety_degrees():
    frequency = np.logspace(0, 8, 800)
    gain, phase = two_poles(100, 1e3, 1e12, frequency)
    unity, margin, _ = margins(frequency, gain, phase)
    assert unity == pytest.approx(100e3, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(unity / 1e3)), abs=0.1)


def test_positive_feedback_is_refused():
    frequency = np.logspace(0, 8, 100)
    gain, phase = two_poles(100, 1e3, 1e6, frequency)
    with pytest.raises(ValueError, match="not negative"):
        margins(frequency, gain, phase + 180)


def test_no_crossing_and_no_gain_are_refused():
    frequency = np.logspace(0, 3, 50)
    gain, phase = two_poles(1000, 1e3, 1e6, frequency)
    with pytest.raises(ValueError, match="stays above"):
        margins(frequency, gain, phase)
    with pytest.raises(ValueError, match="no unity-gain"):
        margins(frequency, gain - 80, phase)


def test_garbled_input_is_refused():
    with pytest.raises(ValueError):
        margins([1, 2], [10], [0, 0])
    with pytest.raises(ValueError):
        margins([2, 1], [10, -10], [0, -90])
    with pytest.raises(ValueError):
        margins([1, 2], [10, float("nan")], [0, -90])


BLOCK = """.subckt fdsm_reg VDDA VSS IBIAS VR
XM1 D1 FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=10 nf=1
+ ad=1
XM2 PG VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=10 nf=1
.ends"""


def test_opened_moves_the_gate_and_adds_the_source():
    text = opened(BLOCK, "XM1", "FB", "FBG")
    lines = text.splitlines()
    assert lines[1].split()[:5] == ["XM1", "D1", "FBG", "TAIL", "VSS"]
    assert lines[-2] == "vloop FBG FB dc 0 ac 1"
    assert lines[-1] == ".ends"
    assert "XM2 PG VREF TAIL VSS" in text


def test_opened_refuses_a_wrong_gate_or_instance():
    with pytest.raises(ValueError, match="gate of XM2"):
        opened(BLOCK, "XM2", "FB", "FBG")
    with pytest.raises(ValueError, match="0 instances"):
        opened(BLOCK, "XM9", "FB", "FBG")
    with pytest.raises(ValueError, match="no vloop"):
        opened(opened(BLOCK, "XM1", "FB", "FBG"), "XM2", "VREF", "VREFG")
