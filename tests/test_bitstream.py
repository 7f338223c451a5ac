import numpy as np
import pytest

from tools.bitstream import bits, count_slope, density, late_edges, ring_frequency

CLOCK = 20e6
TC = 1 / CLOCK


def accumulator_bits(f, count):
    phase = 0.13 + np.arange(-1, count) * f / CLOCK
    level = np.floor(2 * phase).astype(int) % 2
    return level[1:] ^ level[:-1]


def waveforms(y):
    clock_corners, clock_levels = [-5e-9], [0.0]
    y_corners, y_levels = [-5e-9], [0.0]
    previous = 0
    for k, bit in enumerate(y):
        start = k * TC
        clock_corners += [start, start + 1e-9, start + TC / 2, start + TC / 2 + 1e-9]
        clock_levels += [0.0, 1.8, 1.8, 0.0]

        # y launches 3 ns after the rising clock edge
        y_corners += [start + 3e-9, start + 4e-9]
        y_levels += [1.8 * previous, 1.8 * bit]
        previous = bit

    time = np.unique(np.concatenate([clock_corners, y_corners, [len(y) * TC]]))
    return time, np.interp(time, y_corners, y_levels), np.interp(time, clock_corners, clock_levels)


def test_bits_sampled_on_falling_edge():
    y = accumulator_bits(4.7e6, 60)
    time, volts, clock = waveforms(y)

    np.testing.assert_array_equal(bits(time, volts, time, clock, 0.9), y)
    np.testing.assert_array_equal(bits(time, volts, time, clock, 0.9, edge="rise"), np.concatenate([[0], y[:-1]]))


def test_ring_frequency_of_accumulator():
    count = 400
    f = 4.7e6
    time, volts, clock = waveforms(accumulator_bits(f, count))

    stream = bits(time, volts, time, clock, 0.9)

    assert len(stream) == count
    assert abs(ring_frequency(density(stream), CLOCK) - f) <= CLOCK / (2 * count)


def test_bits_without_clock_edges():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        bits(time, np.zeros_like(time), time, np.full_like(time, 1.8), 0.9)
    with pytest.raises(ValueError):
        bits(time, np.zeros_like(time), time, np.linspace(0, 1.8, 101), 0.9, edge="high")


def test_bits_clock_outside_data():
    clock_time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    with pytest.raises(ValueError):
        bits([0.0, 1e-9], [0.0, 1.8], clock_time, [1.8, 1.8, 0.0, 0.0], 0.9)


def test_density():
    assert density(np.array([0, 1, 1, 1])) == 0.75
    assert density([1, 0, 0, 0, 0]) == 0.2


@pytest.mark.parametrize("stream", [[], [0, 2, 1], [0.5, 1], [1, np.nan]])
def test_density_bad_stream(stream):
    with pytest.raises(ValueError):
        density(np.array(stream))


@pytest.mark.parametrize("f", [2.913e6, 4.97e6, 5.03e6, 7.087e6])
def test_count_slope_reads_a_steady_ring(f):
    fit, plain = [], []
    for start in np.linspace(0.0, 0.45, 10):
        phase = start + np.arange(-1, 200) * f / CLOCK
        level = np.floor(2 * phase).astype(int) % 2
        stream = level[1:] ^ level[:-1]
        fit.append(abs(ring_frequency(count_slope(stream), CLOCK) - f))
        plain.append(abs(ring_frequency(density(stream), CLOCK) - f))

    # 200 clocks of density resolve 50 kHz; the fit holds a fraction of that
    assert max(fit) < 15e3
    assert max(fit) < max(plain)


def test_count_slope_of_known_patterns():
    assert count_slope([1, 0] * 50) == pytest.approx(0.5, abs=1e-3)
    assert count_slope([1, 0, 0, 0] * 50) == pytest.approx(0.25, abs=1e-3)
    assert count_slope([1] * 100) == pytest.approx(1.0)
    assert count_slope([0] * 100) == 0.0


def test_count_slope_follows_the_ones():
    stream = accumulator_bits(2.9e6, 200)
    assert count_slope(stream) == pytest.approx(2 * 2.9e6 / CLOCK, abs=4e-3)
    assert count_slope(1 - stream) == pytest.approx(1 - 2 * 2.9e6 / CLOCK, abs=4e-3)


@pytest.mark.parametrize("stream", [[], [1], [0, 2, 1], [0.5, 1], [1, np.nan], [[0, 1], [1, 0]]])
def test_count_slope_bad_stream(stream):
    with pytest.raises(ValueError):
        count_slope(np.array(stream))


def test_ring_frequency():
    assert ring_frequency(0.5, 20e6) == 5e6
    assert ring_frequency(0.25, 20e6) == 2.5e6


@pytest.mark.parametrize("value, clock_hz", [(-0.1, 20e6), (1.1, 20e6), (np.nan, 20e6), (0.5, 0.0), (0.5, -20e6)])
def test_ring_frequency_bad_input(value, clock_hz):
    with pytest.raises(ValueError):
        ring_frequency(value, clock_hz)


def test_late_edges_none_in_time():
    time, volts, clock = waveforms(accumulator_bits(4.7e6, 60))
    assert len(late_edges(time, volts, time, clock, 0.9, 5e-9)) == 0

    # the same edges 3.5 ns after the clock are late against a window of 3 ns
    assert len(late_edges(time, volts, time, clock, 0.9, 3e-9)) > 0


def test_late_edge_at_falling_clock():
    clock_corners = [0.0]
    clock_levels = [0.0]
    for k in range(6):
        clock_corners += [k * TC, k * TC + 1e-9, k * TC + TC / 2, k * TC + TC / 2 + 1e-9]
        clock_levels += [0.0, 1.8, 1.8, 0.0]

    # a count launched after rising edge 1, and one that a late flip-flop raises 1 ns after falling edge 3
    y_corners = [0.0, TC + 3e-9, TC + 4e-9, 2 * TC + 3e-9, 2 * TC + 4e-9,
                 3 * TC + TC / 2 + 2e-9, 3 * TC + TC / 2 + 3e-9, 4 * TC + 3e-9, 4 * TC + 4e-9]
    y_levels = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0]
    time = np.unique(np.concatenate([clock_corners, y_corners, [6 * TC]]))
    volts = np.interp(time, y_corners, y_levels)
    clock = np.interp(time, clock_corners[1:], clock_levels[1:])

    found = late_edges(time, volts, time, clock, 0.9, 5e-9)

    assert found == pytest.approx([3 * TC + TC / 2 + 2.5e-9], abs=1e-12)
    assert len(late_edges(time, volts, time, clock, 0.9, 30e-9)) == 0

    # the falling edge that samples Y misses the late count
    np.testing.assert_array_equal(bits(time, volts, time, clock, 0.9), [0, 1, 0, 0, 0, 0])


def test_late_edges_before_first_clock():
    time = np.array([0.0, 1e-9, 2e-9, 10e-9, 11e-9, 20e-9])
    volts = np.array([0.0, 1.8, 1.8, 1.8, 1.8, 1.8])
    clock = np.array([0.0, 0.0, 0.0, 0.0, 1.8, 1.8])
    assert len(late_edges(time, volts, time, clock, 0.9, 5e-9)) == 1


@pytest.mark.parametrize("window", [0.0, -1e-9, np.nan])
def test_late_edges_bad_window(window):
    time, volts, clock = waveforms(accumulator_bits(4.7e6, 20))
    with pytest.raises(ValueError):
        late_edges(time, volts, time, clock, 0.9, window)


def test_late_edges_without_clock():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        late_edges(time, np.zeros_like(time), time, np.full_like(time, 1.8), 0.9, 5e-9)
