import fcntl
import hashlib
import math
import os
import shutil
import subprocess
import tempfile
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tools import bench, decim

SOURCES = sorted((bench.ROOT / "model").glob("*.sv")) + [bench.ROOT / "rtl" / "fdsm_decim.sv"]
TOP = "fdsm_model"
# a constant Y = 1 settles to 2^26: the gain of sinc2 with N = 8 and sinc4 with N = 32
FULL_WORD = decim.FULL_WORD

# one thread to build and to run, since signoff's jobs are the parallelism; modules without a timescale take that of
# fdsm_model, the only one with delays
FLAGS = ["--binary", "--timing", "--build-jobs", "1", "--timescale", "1ns/1ps", "--top-module", TOP]
# Compiling takes about 12 s of CPU against about 1 s for a 4104-word sine, so compiled models are kept here by a
# hash of their sources, the flags and the Verilator version.
CACHE = bench.ROOT / "build" / "model"


def verilator():
    """The verilator on PATH and its version line."""
    path = shutil.which("verilator")
    if path is None:
        raise RuntimeError("verilator is not on PATH: the model is compiled with Verilator 5")
    done = subprocess.run([path, "--version"], capture_output=True, text=True, timeout=60)
    version = done.stdout.strip()
    if done.returncode != 0 or not version.startswith("Verilator 5."):
        raise RuntimeError(f"{path} --version gave {(done.stdout + done.stderr).strip()[:200]!r}, not Verilator 5")
    return path, version


def model_key(version):
    """The cache entry's name: a hash of the Verilator version, the flags and the sources."""
    digest = hashlib.sha256()
    for part in [version, *FLAGS]:
        digest.update(part.encode() + b"\0")
    for path in SOURCES:
        content = Path(path).read_bytes()
        digest.update(f"{Path(path).name} {len(content)}\0".encode() + content)
    return digest.hexdigest()[:24]


def compile_model(path, entry):
    """Verilate and compile the sources into a new cache entry."""
    staging = Path(tempfile.mkdtemp(prefix=f".{entry.name}.", dir=entry.parent))
    try:
        done = subprocess.run([path, *FLAGS, "--Mdir", str(staging / "obj")] + [str(source) for source in SOURCES],
                              cwd=staging, capture_output=True, text=True, timeout=1800)
        output = done.stdout + done.stderr
        binary = staging / "obj" / f"V{TOP}"
        if done.returncode != 0 or not binary.exists():
            raise RuntimeError(f"verilator failed on the model: {output.strip()[-2000:]}")
        (staging / "verilator.log").write_text(output)
        binary.rename(staging / TOP)
        shutil.rmtree(staging / "obj")
        staging.rename(entry)
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def build(folder):
    """Compile the model with the decimator in Verilator, or take it from the cache, and copy it into the folder."""
    path, version = verilator()
    entry = CACHE / model_key(version)
    cached = entry / TOP

    # Bench jobs that start together share the cache. A model is built in a staging folder and renamed into place
    # whole, so that no job runs a half-built one, and the lock keeps them from compiling the same model twice.
    if not cached.exists():
        CACHE.mkdir(parents=True, exist_ok=True)
        with open(CACHE / f"{entry.name}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not cached.exists():
                compile_model(path, entry)

    program = Path(folder) / TOP
    part = Path(folder) / f".{TOP}.{os.getpid()}.{threading.get_ident()}"
    shutil.copy2(cached, part)
    os.replace(part, program)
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
    # whole paths, since the model runs in the folder
    folder = Path(folder).resolve()
    output = folder / f"{job.name}.words"
    output.unlink(missing_ok=True)
    log = folder / f"{job.name}.log"
    command = [str(Path(program).resolve()), f"+gm={Path(job.gm).resolve()}", f"+vco={Path(job.vco).resolve()}",
               f"+words={job.words}", f"+out={output}"] + job.stimulus.plusargs() + list(job.extra)
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")

    # Verilator writes %Fatal and %Error
    if done.returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise RuntimeError(f"model run {job.name} failed: {text.strip()[-1000:]}")
    return read_words(output, job.words)


def run_all(program, folder, jobs):
    """Run model jobs one after another and return their words in the order of the jobs."""
    return [run(program, folder, job) for job in jobs]

