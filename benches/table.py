import multiprocessing
import resource
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from tools import bench, bitstream, decim, table

POINTS = 17
# the first words after reset are wrong while the filters fill, and at least two are averaged after them
DROPPED = 8
WORDS = DROPPED + 2
SETTLE = 2e-6
# the decimator gives its first word 3 bits after a whole word of bits
SLACK_CLOCKS = 8
# one point is about an hour of CPU, beyond the default limit of one ngspice run
TIMEOUT = 3 * 3600
# Y follows the rising clock edge by under 1 ns, so a later edge is a flip-flop that resolved late
LATE_WINDOW = 5e-9


@dataclass
class Point:
    index: int
    vid: float
    words: list
    mean_word: float
    ring_hz: float
    cpu_s: float
    late: list


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(setup, index, vid, code, words, dropped):
    """One DC input: the whole core clocked through the quantizer, the bitstream through fdsm_decim."""
    folder = setup.folder / f"point{index:02d}"
    folder.mkdir(exist_ok=True)
    local = replace(setup, folder=folder)
    clocks = words * decim.CLOCKS_PER_WORD + SLACK_CLOCKS
    stop = SETTLE + clocks / bench.CLOCK_HZ

    # each worker runs its points one after another, so the growth of its children's time is this point's
    start = children_cpu()
    trace = bench.clocked_transient(local, "table", stop, ["v(clk)", "v(y)"], timeout=TIMEOUT, code=code, temp=setup.temp,
                                    vid=vid)
    cpu_s = children_cpu() - start

    window = trace["time"] >= SETTLE
    time, y, clock = trace["time"][window], trace["v(y)"][window], trace["v(clk)"][window]
    bits = bitstream.bits(time, y, time, clock, setup.vdd / 2)
    late = bitstream.late_edges(time, y, time, clock, setup.vdd / 2, LATE_WINDOW)
    if len(bits) != clocks:
        raise ValueError(f"point {index}: {len(bits)} clocks sampled in place of {clocks}")
    stream = decim.decimate(bits, folder)
    if len(stream) != words:
        raise ValueError(f"point {index}: {len(stream)} words from {clocks} clocks in place of {words}")
    mean = table.point_mean(stream, dropped)
    return Point(index, vid, stream, mean, decim.ring_frequency(mean, bench.CLOCK_HZ), cpu_s, list(late))


def main():
    setup = bench.Setup.from_environment()
    jobs = bench.whole_setting("jobs", 1, 1)
    points = bench.whole_setting("points", POINTS, 2)
    words = bench.whole_setting("words", WORDS, 2)
    dropped = bench.whole_setting("dropped", DROPPED, 0)
    if words <= dropped:
        raise ValueError(f"{words} words leave none after the {dropped} dropped")

    code = bench.centre_trim(setup).code
    bench.say("code", code)
    inputs = np.linspace(-bench.FULL_SCALE, bench.FULL_SCALE, points)
    print(f"{points} points of {words} words, the first {dropped} dropped, {jobs} at once", flush=True)

    # forked workers, because a spawned one would import this module afresh
    results = []
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
        futures = [pool.submit(measure, setup, index, float(vid), code, words, dropped)
                   for index, vid in enumerate(inputs)]
        for future in futures:
            try:
                point = future.result()
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
            results.append(point)
            print(f"words: vid {point.vid:+.4f} V gives {' '.join(str(word) for word in point.words)}", flush=True)
            print(f"point: vid {point.vid:+.4f} V gives mean word {point.mean_word:.2f}, ring {point.ring_hz / 1e6:.6f} MHz, "
                  f"{point.cpu_s:.0f} s of CPU", flush=True)
            if point.late:
                instants = ", ".join(f"{instant * 1e6:.3f}" for instant in point.late)
                print(f"late: vid {point.vid:+.4f} V has {len(point.late)} late edges of Y, at {instants} us", flush=True)

    print(f"correction table at {setup.temp:g} C, trim code {code}, mean of words {dropped + 1} to {words}")
    print(f"{'vid_v':>8} {'mean_word':>14} {'ring_mhz':>10}")
    for point in results:
        print(f"{point.vid:+8.4f} {point.mean_word:14.2f} {point.ring_hz / 1e6:10.6f}")

    cpu = [point.cpu_s for point in results]
    bench.say("centre_mhz", results[len(results) // 2].ring_hz / 1e6)
    bench.say("cpu_s_per_point", float(np.mean(cpu)))
    bench.say("late_edges", sum(len(point.late) for point in results))


if __name__ == "__main__":
    main()
