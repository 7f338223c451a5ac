import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tools import bench, decim

SOURCES = sorted((bench.ROOT / "model").glob("*.sv")) + [bench.ROOT / "rtl" / "fdsm_decim.sv"]
TOP = "fdsm_model"
# a constant Y = 1 settles to 2^26: the gain of sinc2 with N = 8 and sinc4 with N = 32
FULL_WORD = decim.FULL_WORD


def build(folder):
    """Compile the model with the decimator in Icarus into the folder."""
    program = Path(folder) / f"{TOP}.vvp"
    program.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(program)] + [str(path) for path in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0 or not program.exists():
        raise RuntimeError(f"iverilog failed on the model: {(done.stdout + done.stderr).strip()[-2000:]}")
    return program


def write_curve(path, xs, ys):
    """A two-column curve for the model, x rising."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape or len(xs) < 2:
        raise ValueError("a curve needs two 1-D arrays of equal length, at least 2 points")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise ValueError("curve holds non-finite values")
    if np.any(np.diff(xs) <= 0):
        raise ValueError("curve x must rise strictly")
    Path(path).write_text("".join(f"{x:.17g} {y:.17g}\n" for x, y in zip(xs, ys)))
    return Path(path)


@dataclass
class VcoPoint:
    fed: float
    pin: float
    frequency: float


def write_vco_curve(path, points):
    """The VCO's curve for the model, keyed to the current measured at its pin, which a shunt leaves short of the
    source's setting."""
    points = sorted(points, key=lambda point: point.pin)
    return write_curve(path, [point.pin for point in points], [point.frequency for point in points])


@dataclass
class Stimulus:
    dc: float = 0.0
    amplitude: float = 0.0
    frequency: float = 0.0
    noise_uvrms: float = 0.0
    seed: int = 1
    phase: float = 0.0

    def plusargs(self):
        for name in ("dc", "amplitude", "frequency", "noise_uvrms", "phase"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is {getattr(self, name)}")
        return [f"+dc={self.dc:.17g}", f"+amplitude={self.amplitude:.17g}", f"+frequency={self.frequency:.17g}",
                f"+noise_uvrms={self.noise_uvrms:.17g}", f"+seed={int(self.seed)}", f"+phase={self.phase:.17g}"]


@dataclass
class Job:
    name: str
    stimulus: Stimulus
    words: int
    gm: Path
    vco: Path
    extra: list = field(default_factory=list)


def read_words(path, count):
    """Decimated words written by the model, one whole number a line, exactly count of them."""
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    try:
        words = np.array([int(line) for line in lines], dtype=np.int64)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if len(words) != count:
        raise ValueError(f"{path} holds {len(words)} words, not {count}")
    if np.any(words < 0) or np.any(words > FULL_WORD):
        raise ValueError(f"{path} holds a word outside 0 to 2^26")
    return words


def run(program, folder, job):
    """Run one model job and return its decimated words, the first one after reset included."""
    if job.words < 1:
        raise ValueError(f"{job.words} words asked for")
    folder = Path(folder)
    output = folder / f"{job.name}.words"
    output.unlink(missing_ok=True)
    log = folder / f"{job.name}.log"
    command = ["vvp", "-n", str(program), f"+gm={job.gm}", f"+vco={job.vco}", f"+words={job.words}",
               f"+out={output}"] + job.stimulus.plusargs() + list(job.extra)
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise RuntimeError(f"model run {job.name} failed: {text.strip()[-1000:]}")
    return read_words(output, job.words)


def run_all(program, folder, jobs):
    """Run model jobs one after another and return their words in the order of the jobs."""
    return [run(program, folder, job) for job in jobs]

