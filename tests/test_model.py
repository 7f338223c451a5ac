import math
from pathlib import Path

import numpy as np
import pytest

from tools import bench, blocks, decim, model, spectrum

CASES = Path(__file__).parent / "cases"
FULL_SCALE = 0.3
CENTRE = 5e6
DEVIATION = 1.6e6


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


@pytest.fixture
def ideal(tmp_path):
    gm = model.write_curve(tmp_path / "gm.txt", [-0.4, 0.4], [-0.4, 0.4])
    vco = model.write_curve(tmp_path / "vco.txt", [-0.4, 0.4],
                            [CENTRE - DEVIATION * 0.4 / FULL_SCALE, CENTRE + DEVIATION * 0.4 / FULL_SCALE])
    return gm, vco


def mean_frequency(program, folder, gm, vco, dc, words=64):
    job = model.Job(f"dc{dc:+.3f}", model.Stimulus(dc=dc), words, gm, vco)
    return decim.ring_frequency(np.mean(model.run(program, folder, job)[spectrum.DROPPED:]), bench.CLOCK_HZ)


@pytest.mark.parametrize("dc, frequency", [(0.0, 5e6), (0.3, 6.6e6), (-0.3, 3.4e6), (0.1, 5.5333333e6)])
def test_dc_input_gives_its_ring_frequency(program, tmp_path, ideal, dc, frequency):
    assert mean_frequency(program, tmp_path, *ideal, dc) == pytest.approx(frequency, rel=2e-4)


def test_vco_curve_is_keyed_to_the_pin_current_past_a_shunt(program, tmp_path):
    # a shunt at the pin takes a tenth of the source's current, and the ring runs at 0.25 MHz per uA at the pin
    def ring(pin):
        return 0.25e12 * pin

    fed = np.linspace(10e-6, 34e-6, 9)
    points = [model.VcoPoint(amps, 0.9 * amps, ring(0.9 * amps)) for amps in fed[::-1]]
    gm = model.write_curve(tmp_path / "gm.txt", [-0.35, 0.35], [20e-6 - 0.7 / 70e3, 20e-6 + 0.7 / 70e3])
    vco = model.write_vco_curve(tmp_path / "vco.txt", points)
    for dc in (-0.3, 0.0, 0.3):
        expected = ring(20e-6 + 2 * dc / 70e3)
        assert mean_frequency(program, tmp_path, gm, vco, dc) == pytest.approx(expected, rel=2e-4)


def test_start_is_defined_and_runs_repeat(program, tmp_path, ideal):
    job = model.Job("repeat", model.Stimulus(dc=0.1, noise_uvrms=500, seed=3, phase=0.3), 16, *ideal)
    first = model.run(program, tmp_path, job)
    assert np.array_equal(first, model.run(program, tmp_path, job))
    other = model.run(program, tmp_path, model.Job("seed", model.Stimulus(dc=0.1, noise_uvrms=500, seed=4, phase=0.3),
                                                   16, *ideal))
    assert not np.array_equal(first[spectrum.DROPPED:], other[spectrum.DROPPED:])


def test_noise_level_in_the_band_is_the_one_asked_for(program, tmp_path, ideal):
    # 2 mVrms in the band is far above the quantization noise, so the band holds the input noise alone
    count = 512
    words = model.run(program, tmp_path, model.Job("noise", model.Stimulus(noise_uvrms=2000, seed=5), count + 8, *ideal))
    volts = (np.array([decim.ring_frequency(word, bench.CLOCK_HZ) for word in words[8:]]) - CENTRE) * FULL_SCALE / DEVIATION
    power = np.abs(np.fft.rfft(volts)) ** 2 * 2 / count ** 2
    bins = np.arange(len(power)) * spectrum.WORD_HZ / count
    band = (bins >= 20) & (bins <= 19e3)
    measured = math.sqrt(np.sum(power[band] / spectrum.response(bins[band])))
    assert measured == pytest.approx(2000e-6, rel=0.15)


class Generator:
    """The source's xorshift64 and Box-Muller, written again in Python."""

    MASK = (1 << 64) - 1

    def __init__(self, seed):
        state = (seed + 0x9e3779b97f4a7c15) & self.MASK
        state = ((state ^ (state >> 30)) * 0xbf58476d1ce4e5b9) & self.MASK
        state = ((state ^ (state >> 27)) * 0x94d049bb133111eb) & self.MASK
        self.state = (state ^ (state >> 31)) or 1

    def uniform(self):
        state = self.state
        state ^= (state << 13) & self.MASK
        state ^= state >> 7
        state ^= (state << 17) & self.MASK
        self.state = state
        return (state >> 11) / 9007199254740992.0

    def gaussian(self):
        u1 = 1.0 - self.uniform()
        u2 = self.uniform()
        return math.sqrt(-2.0 * math.log(u1)) * math.cos(6.283185307179586 * u2)


def interpolate(xs, ys, x):
    k = 1
    while k < len(xs) - 1 and x > xs[k]:
        k += 1
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def difference_equation(stimulus, gm, vco, clocks):
    """Y of each clock: the phase advances by f(vin) / fs, where vin is the previous clock's input, and Y is the XOR
    of the tap level after the two previous edges."""
    sigma = stimulus.noise_uvrms * 1e-6 * math.sqrt(spectrum.CLOCK_HZ / (2.0 * 18980.0))
    noise = Generator(stimulus.seed)
    vin = stimulus.dc + sigma * noise.gaussian()
    phase = stimulus.phase
    taps = [phase >= 0.5]
    for k in range(1, clocks):
        phase = phase + interpolate(*vco, interpolate(*gm, vin)) / spectrum.CLOCK_HZ
        if phase >= 1.0:
            phase = phase - 1.0
        taps.append(phase >= 0.5)
        vin = (stimulus.dc + stimulus.amplitude * math.sin(6.283185307179586 * stimulus.frequency * float(k)
                                                           / spectrum.CLOCK_HZ) + sigma * noise.gaussian())
    taps = np.array(taps, dtype=np.int64)
    return taps[1:] ^ taps[:-1]


def test_words_equal_the_difference_equation_bit_for_bit(program, tmp_path):
    gm = ([-0.4, 0.0, 0.4], [-0.4, 0.01, 0.4])
    vco = ([-0.4, 0.4], [CENTRE - DEVIATION * 0.4 / FULL_SCALE, CENTRE + DEVIATION * 0.4 / FULL_SCALE])
    stimulus = model.Stimulus(dc=0.02, amplitude=0.25, frequency=37e3, noise_uvrms=300, seed=9, phase=0.3)
    count = 136
    words = model.run(program, tmp_path, model.Job("equation", stimulus, count, model.write_curve(tmp_path / "gm.txt", *gm),
                                                   model.write_curve(tmp_path / "vco.txt", *vco)))
    bits = difference_equation(stimulus, gm, vco, (count + 4) * 256)

    # running sums of 8, twice, then of 32, four times, at every alignment of the two decimations
    first = np.convolve(bits, np.convolve(np.ones(8, np.int64), np.ones(8, np.int64)))
    second = np.ones(32, np.int64)
    for _ in range(3):
        second = np.convolve(second, np.ones(32, np.int64))
    settled = words[spectrum.DROPPED:count - 4]
    matches = []
    for first_phase in range(8):
        stage = np.convolve(first[first_phase::8], second)
        for second_phase in range(32):
            decimated = stage[second_phase::32]
            for start in range(len(decimated) - len(settled) + 1):
                if np.array_equal(settled, decimated[start:start + len(settled)]):
                    matches.append((first_phase, second_phase, start))
    assert len(matches) == 1


@pytest.mark.parametrize("name", ["curve_garbled.txt", "curve_falling.txt", "curve_one_point.txt",
                                  "curve_three_columns.txt", "empty.txt", "missing.txt"])
def test_bad_curve_file_stops_the_run(program, tmp_path, ideal, name):
    job = model.Job("bad", model.Stimulus(), 16, CASES / name, ideal[1])
    with pytest.raises(RuntimeError):
        model.run(program, tmp_path, job)


@pytest.mark.parametrize("line", ["0.4 0.4;", "0.4 -", "0.4 1e", "0.4 0.4.1", "0.4 .", "0.4", "0.4 nan", "0,4 0,4"])
def test_curve_field_that_is_not_a_whole_number_stops_the_run(program, tmp_path, ideal, line):
    (tmp_path / "gm.txt").write_text(f"-0.4 -0.4\n{line}\n")
    with pytest.raises(RuntimeError, match="not two numbers"):
        model.run(program, tmp_path, model.Job("field", model.Stimulus(), 16, tmp_path / "gm.txt", ideal[1]))


def test_curve_with_blank_lines_tabs_and_carriage_returns_reads_alike(program, tmp_path, ideal):
    (tmp_path / "spaced.txt").write_text("\n  \n-4e-1\t-0.40\r\n\n  +.4  4E-1\r\n\n")
    plain = model.run(program, tmp_path, model.Job("plain", model.Stimulus(dc=0.1), 16, *ideal))
    spaced = model.Job("spaced", model.Stimulus(dc=0.1), 16, tmp_path / "spaced.txt", ideal[1])
    assert np.array_equal(plain, model.run(program, tmp_path, spaced))


def test_input_outside_the_curve_stops_the_run(program, tmp_path, ideal):
    with pytest.raises(RuntimeError):
        model.run(program, tmp_path, model.Job("outside", model.Stimulus(dc=0.45), 16, *ideal))


def test_unchanged_sources_take_the_model_from_the_cache(program, tmp_path, monkeypatch):
    def compile_again(*arguments):
        raise AssertionError("the model was compiled again")

    monkeypatch.setattr(model, "compile_model", compile_again)
    assert model.build(tmp_path).read_bytes() == program.read_bytes()


def copied_sources(folder):
    folder.mkdir()
    for source in model.SOURCES:
        (folder / source.name).write_bytes(source.read_bytes())
    return [folder / source.name for source in model.SOURCES]


def test_cache_key_follows_the_sources_and_the_version(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", copied_sources(tmp_path / "sources"))
    key = model.model_key("Verilator 5.046")
    assert model.model_key("Verilator 5.046") == key
    assert model.model_key("Verilator 5.048") != key
    ring = tmp_path / "sources" / "fdsm_ring_model.sv"
    ring.write_text(ring.read_text() + "\n")
    assert model.model_key("Verilator 5.046") != key


def test_garbled_source_fails_the_build_and_leaves_no_model(tmp_path, monkeypatch):
    sources = copied_sources(tmp_path / "sources")
    ring = tmp_path / "sources" / "fdsm_ring_model.sv"
    ring.write_text(ring.read_text().replace("endmodule", ""))
    monkeypatch.setattr(model, "SOURCES", sources)
    monkeypatch.setattr(model, "CACHE", tmp_path / "cache")
    with pytest.raises(RuntimeError, match="verilator failed"):
        model.build(tmp_path)
    assert not [path for path in (tmp_path / "cache").iterdir() if path.is_dir()]
    assert not (tmp_path / model.TOP).exists()


def test_missing_verilator_fails_the_build(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="verilator is not on PATH"):
        model.build(tmp_path)


@pytest.mark.parametrize("xs, ys", [([0.0, 0.0], [1.0, 2.0]), ([0.1, 0.0], [1.0, 2.0]), ([0.0], [1.0]),
                                    ([0.0, math.nan], [1.0, 2.0]), ([0.0, 1.0], [1.0])])
def test_curve_writer_refuses_bad_points(tmp_path, xs, ys):
    with pytest.raises(ValueError):
        model.write_curve(tmp_path / "curve.txt", xs, ys)


@pytest.mark.parametrize("text, count", [("1\n2\n", 3), ("1\nx\n", 2), ("1\n-2\n", 2), ("", 1), ("1.5\n", 1),
                                         (f"{2 ** 26 + 1}\n", 1)])
def test_word_reader_refuses_short_or_garbled_output(tmp_path, text, count):
    (tmp_path / "words").write_text(text)
    with pytest.raises(ValueError):
        model.read_words(tmp_path / "words", count)


def test_word_frequency_is_half_the_density_times_fs():
    assert decim.ring_frequency(2 ** 25, bench.CLOCK_HZ) == pytest.approx(5e6)
    assert decim.ring_frequency(2 ** 26, bench.CLOCK_HZ) == pytest.approx(10e6)


def test_fed_core_takes_the_transconductor_off_isum():
    lines = blocks.fed_core().splitlines()
    assert lines[0].split() == [".subckt", "fdsm_core_fed", "VDDA", "VDDD", "VSS", "ISUM", "INP", "INN", "IBIAS", "CLK",
                                "TRIM[4]", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]", "Y"]
    instances = [line.split()[0].lower() for line in lines if line[:1].lower() in ("x", "c", "v")]
    assert instances == ["xgm", "xreg", "xvco", "xbuf", "xquant", "cisum", "cvr", "cring", "cd", "cy", "vgm_held"]
    transconductor = lines[1].split()
    assert transconductor[-2] == "GM_HELD" and "ISUM" not in transconductor
    assert lines[-1] == ".ends fdsm_core_fed"


def test_dac_ratio_follows_the_code():
    assert blocks.dac_ratio(0) == pytest.approx(42 / 105)
    assert blocks.dac_ratio(16) == pytest.approx(58 / 105)
    assert blocks.dac_ratio(31) == pytest.approx(73 / 105)
    with pytest.raises(ValueError):
        blocks.dac_ratio(32)


def test_vco_points_default_and_recorded_setting(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCO_POINTS", raising=False)
    assert blocks.vco_points() == 9
    monkeypatch.setenv("SIGNOFF_VCO_POINTS", "5.0")
    assert blocks.vco_points() == 5


@pytest.mark.parametrize("points", ["4.5", "2", "0", "-5", "nine", "", "100"])
def test_vco_points_refuses_a_bad_setting(monkeypatch, points):
    monkeypatch.setenv("SIGNOFF_VCO_POINTS", points)
    with pytest.raises(ValueError):
        blocks.vco_points()
