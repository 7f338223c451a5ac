import dataclasses
import math
import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from tools import spice, trim, wave

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "fdsm_core.spice"
CENTRE_HZ = 5e6
CLOCK_HZ = 20e6
FULL_SCALE = 0.3
COMMON_MODE = 1.0
IBIAS = 5e-6
TRIM_TEMP = 27.0
# largest time step of every ring transient: halving it from 1.5 ns moved the trimmed centre at tt from 5.0118 to
# 5.0137 MHz, 0.04 % (runs/timestep.txt); clocked transients keep 1 ns, the step with which the correction table
# of dbc8e36 lost no count (the table of 201fc71 shows late edges of Y, an open item in signoff/pending)
TMAX = 1.5e-9
CLOCKED_TMAX = 1e-9
# a ring frequency is timed over exactly two whole periods from the first rising edge after the settle time, which
# at the three corners gave the tuning bench's figures of ten periods within 0.002 MHz and 0.028 % of span
# (runs/record-tuning.txt); its record holds 1.1 periods of its guess more, since that edge can come up to a period
# late, and ends END_GUARD after them, where the last steps are cut short to meet the end
RING_PERIODS = 2
RECORD_SLACK = 1.1
END_GUARD = 6e-9
# the ring's first rising edge after its initial condition comes within a tenth of a period (35 ns at 2.9 MHz) and ends
# a period about 0.5 % short; from the second edge on the periods are steady, so timing starts at the first edge
# after 150 ns (runs/record-tuning.txt against 300 ns)
RING_SETTLE = 0.15e-6
RECORD_RETRIES = 2
DEFAULT_RECORD = 4.5e-6
GUESS_MARGIN = 0.9
# a sample 30 % slow at the first trial code still holds its periods
FIRST_TRIAL_GUESS = 3.8e6
# the ring node is timed rather than the buffer output: its edges span several 1.5 ns steps, which place its
# crossings well, while a sharp buffer edge falls between two steps; over 18 periods at tt the period varied by
# 0.019 ns (standard deviation) at the ring node and by 0.335 ns at the buffer
RING_NODE = "xdut.ring"

# SKY130's ngspice start-up: HSPICE compatibility for its models, and no model check, which also speeds the reading
STARTUP = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# KLU solves a transient of the core about a quarter faster than the default solver, with the same waveform; .noise
# keeps the default solver, whose results KLU breaks
TRANSIENT_SOLVER = ".option klu"

# clocked transients: the fine charge tolerance and Gear integration keep the flip-flops' latches in their state
CLOCKED_OPTIONS = "chgtol=1e-16 method=gear"

# a log line that voids a run
FAILURE = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*simulation interrupted.*"
                     r"|.*could not find a valid modelname.*|.*unknown subckt.*|.*singular matrix.*|.*ic on non-existent node.*)$")


def whole_setting(name, default, low, high=None):
    """A whole-number setting SIGNOFF_NAME, as signoff's --at passes it, from low to high; the default without one.

    signoff passes every parameter as a real number, so 10.0 reads as 10.
    """
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value != int(value) or value < low or (high is not None and value > high):
        bound = f"from {low} to {high}" if high is not None else f"of at least {low}"
        raise ValueError(f"{name} = {text}, need a whole number {bound}")
    return int(value)


@dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    ibias: float = IBIAS
    tmax: float = TMAX
    periods: int = RING_PERIODS
    settle: float = RING_SETTLE

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ValueError(f"not run by signoff: {', '.join(missing)} unset")
        setup = cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                    float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                    float(os.environ.get("SIGNOFF_IBIAS", IBIAS)), float(os.environ.get("SIGNOFF_TMAX", TMAX)),
                    whole_setting("periods", RING_PERIODS, 2, 40),
                    float(os.environ.get("SIGNOFF_SETTLE_US", RING_SETTLE * 1e6)) * 1e-6)
        if not 0 < setup.tmax <= 5e-9:
            raise ValueError(f"largest time step {setup.tmax} s outside (0, 5 ns]")
        if not 0.1e-6 <= setup.settle <= 2e-6:
            raise ValueError(f"ring settle time {setup.settle} s outside 0.1 to 2 us")
        for path in (setup.header, setup.netlist, setup.folder, CORE):
            if not path.exists():
                raise ValueError(f"{path} does not exist")
        return setup


def trim_levels(code, vdd):
    if not 0 <= code <= 31 or int(code) != code:
        raise ValueError(f"trim code {code} outside 0 to 31")
    return [vdd * ((int(code) >> bit) & 1) for bit in (4, 3, 2, 1, 0)]


def deck(setup, title, *, code, temp, vdd=None, vinp=None, vinn=None, vid=0.0, ibias=None, clock=False, ac=False,
         shunt=True, supplies=None, core=CORE, body=""):
    """A bench around fdsm_core: inputs through 1 kOhm and 1 pF a side, IBIAS sunk with 10 MOhm beside it, Y into a dfxtp_1.

    Without the shunt the 10 MOhm is left out. Supplies maps further supply nodes to their volts, for a core given in
    place of fdsm_core that takes them as pins after Y; each node is driven by a source of its own name.
    """
    supplies = dict(supplies or {})
    for node, volts in supplies.items():
        if not re.fullmatch(r"vdd\w+", node) or node in ("vdda", "vddd"):
            raise ValueError(f"supply node {node!r} must start with vdd and differ from vdda and vddd")
        if not (isinstance(volts, (int, float)) and math.isfinite(volts) and volts > 0):
            raise ValueError(f"supply {node} of {volts!r} V must be positive and finite")
    supply_sources = "".join(f"\n{node} {node} 0 dc {volts}" for node, volts in supplies.items())
    supply_pins = "".join(f" {node}" for node in supplies)
    shunt_resistor = "\nribias ibias 0 10meg" if shunt else ""
    vdd = setup.vdd if vdd is None else vdd
    ibias = setup.ibias if ibias is None else ibias
    vinp = COMMON_MODE + vid / 2 if vinp is None else vinp
    vinn = COMMON_MODE - vid / 2 if vinn is None else vinn
    trims = "\n".join(f"vtrim{bit} trim{bit}_drive 0 dc {level}\nrtrim{bit} trim{bit}_drive trim{bit} 1k"
                      for bit, level in zip((4, 3, 2, 1, 0), trim_levels(code, vdd)))
    if clock:
        clock_source = f"vclk clk_drive 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)"
    else:
        clock_source = "vclk clk_drive 0 dc 0"
    return f"""* {title}
.include "{setup.header}"
.include "{setup.netlist}"
.include "{core}"
.temp {temp}

* supplies
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vdd}{supply_sources}

* inputs
vinp inp_drive 0 dc {vinp}{" ac 1" if ac else ""}
rinp inp_drive inp 1k
cinp inp 0 1p
vinn inn_drive 0 dc {vinn}
rinn inn_drive inn 1k
cinn inn 0 1p
iibias ibias 0 dc {ibias}{shunt_resistor}

* trim pins and clock
{trims}
{clock_source}
rclk clk_drive clk 50

xdut vdda vddd 0 inp inn ibias clk trim4 trim3 trim2 trim1 trim0 y{supply_pins} fdsm_core
xload clk y 0 0 vddd vddd y_sampled sky130_fd_sc_hd__dfxtp_1

{body}
.end
"""


def subcircuit(text, name):
    """The .subckt block of one subcircuit, from its header line to its .ends line."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines)
             if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name.lower()]
    if len(start) != 1:
        raise ValueError(f"{len(start)} definitions of subcircuit {name}, need exactly 1")
    for index in range(start[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            raise ValueError(f"subcircuit {name} holds another .subckt before its .ends")
        if words and words[0].lower() == ".ends":
            return "\n".join(lines[start[0]:index + 1])
    raise ValueError(f"subcircuit {name} has no .ends")


def rename(block, name):
    words = block.splitlines()
    header = words[0].split()
    header[1] = name
    footer = ".ends " + name
    return "\n".join([" ".join(header)] + words[1:-1] + [footer])


def rewired(block, pins=(), instances=None, lines=()):
    """A subcircuit block with pins added to its header, the nodes of instances changed and lines added before its .ends.

    Instances maps an instance name to the nodes it holds and the nodes it takes instead, each a string of words; an
    instance must hold exactly those nodes, on one line.
    """
    text = block.splitlines()
    if len(text) < 2 or text[0].split()[:1] != [".subckt"] or text[-1].split()[:1] != [".ends"]:
        raise ValueError("a subcircuit block runs from its .subckt line to its .ends line")
    text[0] = " ".join(text[0].split() + list(pins))

    for name, (held, taken) in (instances or {}).items():
        found = [index for index, line in enumerate(text) if line.split()[:1] and line.split()[0].lower() == name.lower()]
        if len(found) != 1:
            raise ValueError(f"{len(found)} instances named {name}, need exactly 1")
        index = found[0]
        if index + 1 < len(text) and text[index + 1].startswith("+"):
            raise ValueError(f"instance {name} continues on a second line")
        words = text[index].split()
        parameters = [position for position, word in enumerate(words) if "=" in word]
        cell = (parameters[0] if parameters else len(words)) - 1
        nodes = words[1:cell]
        if [node.lower() for node in nodes] != [node.lower() for node in held.split()]:
            raise ValueError(f"instance {name} holds the nodes {' '.join(nodes)}, not {held}")
        text[index] = " ".join([words[0]] + taken.split() + words[cell:])

    return "\n".join(text[:-1] + list(lines) + text[-1:])


def inner_net(setup, instance, cell, path):
    """A net inside a block as ngspice names it: x2.vbn in the schematic, x2_vbn in a flat extracted netlist."""
    block = subcircuit(setup.netlist.read_text(), cell)
    flat = path.replace(".", "_")
    if "." in path and flat.lower() in block.lower().split():
        return f"{instance}.{flat}"
    return f"{instance}.{path}"


def with_schematic(setup, cell, target, schematic=None):
    """A copy of the setup whose netlist holds the schematic of a drawn cell in place of its extraction."""
    text = setup.netlist.read_text()
    block = subcircuit(text, cell)
    schematic = schematic or ROOT / "build" / "netlist" / f"{cell}.spice"
    schematic = live_subcircuit(schematic, Path(target).with_suffix(".part"))
    Path(target).write_text(text.replace(block, schematic.read_text()))
    return dataclasses.replace(setup, netlist=Path(target))


# the buffer, the quantizer and the rail regulator, schematics in every configuration that draws the ring, and the
# kit's standard cells that the quantizer instantiates
RING_LOADS = ("fdsm_buf", "fdsm_quant", "fdsm_reg")
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def ring_loads(folder):
    """The schematics of the ring's loads, made includable in the folder."""
    return [live_subcircuit(ROOT / "build" / "netlist" / f"{cell}.spice", Path(folder) / f"{cell}.spice")
            for cell in RING_LOADS]


def standard_cells():
    if not STANDARD_CELLS.exists():
        raise ValueError(f"{STANDARD_CELLS} does not exist")
    return STANDARD_CELLS


def live_subcircuit(source, target):
    """Copy an xschem netlist of a top-level schematic with its commented .subckt and .ends lines made live."""
    try:
        lines = Path(source).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {source}: {error}") from error
    opened = [i for i, line in enumerate(lines) if line.lower().startswith("**.subckt ")]
    closed = [i for i, line in enumerate(lines) if line.strip().lower() == "**.ends"]
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise ValueError(f"{source} does not hold exactly one commented subcircuit")
    lines[opened[0]] = lines[opened[0]][2:]
    lines[closed[0]] = lines[closed[0]][2:]

    # a .end inside an included file would end the deck there
    lines = [line for line in lines if line.strip().lower() != ".end"]
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)


def run(setup, name, text, timeout=1800):
    # ngspice reads .spiceinit from its working folder: one thread, or a run takes two, and the kit's own start-up
    # settings, as signoff's decks have them
    # runs in threads share the folder, so the file is replaced whole and never read half written
    init = setup.folder / ".spiceinit"
    if not init.exists() or init.read_text() != STARTUP:
        part = setup.folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        part.write_text(STARTUP)
        os.replace(part, init)
    path = setup.folder / f"{name}.sp"
    path.write_text(text)
    log = setup.folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder, stdout=handle, stderr=subprocess.STDOUT,
                              timeout=timeout)
    output = log.read_text(errors="replace")
    check_log(output, done.returncode, log)
    check_mode(output, log)
    return output


def check_mode(text, where="ngspice"):
    """A run that did not take the kit's compatibility mode read its models otherwise than signoff's decks do."""
    if not re.search(r"(?m)^Note: Compatibility modes selected: hs a\s*$", text):
        raise RuntimeError(f"ngspice in {where} did not report the compatibility mode hs a of the kit's start-up")


def check_log(text, returncode, where="ngspice"):
    failure = FAILURE.search(text)
    if returncode != 0 or failure:
        reason = failure.group(1).strip() if failure else f"exit code {returncode}"
        raise RuntimeError(f"ngspice failed in {where}: {reason}")


def record_commands(step, stop, tmax, data, saves):
    """The commands that run a transient and write the saved vectors with time to the data file."""
    # wrdata prints 8 digits by default, which merges time points less than 1e-13 s apart near 20 us
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=16", f"tran {step} {stop} 0 {tmax}",
            f"wrdata {data} {saves}"]


def transient(setup, name, stop, vectors, *, step="10n", options="", tmax=None, timeout=1800, **conditions):
    """Run a transient of the core and return the saved vectors, such as v(y) or i(vdda), by name with time."""
    data = setup.folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    saves = " ".join(vectors)
    control = "\n".join(record_commands(step, stop, setup.tmax if tmax is None else tmax, data.name, saves))
    body = f"""{TRANSIENT_SOLVER}
{options}
.ic v({RING_NODE})=0
.save {saves}
.control
{control}
.endc"""
    run(setup, name, deck(setup, name, **conditions, body=body), timeout=timeout)
    return wave.read_wrdata(data)


def clocked_transient(setup, name, stop, vectors, **conditions):
    """A transient of the core with CLK running, through the quantizer.

    The flip-flop pair races by 0.3 ns, which the default charge tolerance blurs into a lost count. With trapezoidal
    integration Y moved away from the clock edges 5 times in the 43,656 clocks of the correction table; in the one of
    them rerun with the inner nodes saved, a latch of the first flip-flop had taken its other state within one long
    step, and the same rerun with Gear integration kept the latch.
    """
    return transient(setup, name, stop, vectors, step="5n", options=f".option {CLOCKED_OPTIONS}", tmax=CLOCKED_TMAX,
                     clock=True, **conditions)


def record_stop(settle, guess, periods=RING_PERIODS):
    """End of a ring record that holds the periods and RECORD_SLACK more of the guess after the settle time, and the
    guard at its end."""
    try:
        guess, settle = float(guess), float(settle)
    except (TypeError, ValueError):
        raise ValueError(f"frequency guess {guess!r} and settle time {settle!r} must be numbers") from None
    if not (guess > 0 and math.isfinite(guess)):
        raise ValueError(f"frequency guess {guess!r} must be positive and finite")
    if not (settle >= 0 and math.isfinite(settle)):
        raise ValueError(f"settle time {settle!r} must be finite and not negative")
    return settle + (periods + RECORD_SLACK) / guess + END_GUARD


def held_run(setup, name, deck_text, commands):
    """Run a deck without .control in the process's one ngspice, which keeps the circuit between runs.

    A run gives the same waveform as the deck alone in `ngspice -b`, without reading the kit's models again: at tt a
    ring run spent 1.0 of its 6.6 s reading and expanding them.
    """
    def check(text, reread):
        check_log(text, 0, setup.folder / f"{name}.log")
        if reread:
            check_mode(text, setup.folder / f"{name}.log")

    return spice.session(STARTUP).run(setup.folder, name, deck_text, commands, check)


def ring_record(setup, name, stop, vectors, deck_text):
    """The saved vectors of a ring transient to the stop, from the held ngspice, cut END_GUARD before the stop."""
    data = setup.folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    held_run(setup, name, deck_text, record_commands("10n", f"{stop:.9e}", setup.tmax, data, " ".join(vectors)))
    trace = wave.read_wrdata(data)
    kept = trace["time"] <= stop - END_GUARD
    return {key: values[kept] for key, values in trace.items()}


def ring_window(setup, trace, vdd, node=RING_NODE):
    """First and last rising edge at the node of the setup's whole periods after the settle time."""
    return wave.whole_periods(trace["time"], trace[f"v({node})"], vdd / 2, setup.settle, setup.periods)


def window_averages(trace, vectors, first, last):
    """Time averages of saved vectors from the first to the last instant, each of which the trace must hold."""
    missing = [vector for vector in vectors if vector.lower() not in trace]
    if "time" not in trace or missing:
        raise ValueError(f"the record holds no {', '.join(missing or ['time'])}")
    return {vector: wave.average(trace["time"], trace[vector.lower()], first, last) for vector in vectors}


def timed_ring_averages(setup, name, text, vdd, stop, vectors, retries=RECORD_RETRIES, node=RING_NODE):
    """Ring frequency at the node of a deck without .control, over exactly the setup's whole periods after the settle
    time, and the averages of further saved vectors over the same periods; a record that holds fewer periods is run
    again twice as long, at most the given number of times."""
    while True:
        trace = ring_record(setup, name, stop, [f"v({node})"] + list(vectors), text)
        try:
            first, last = ring_window(setup, trace, vdd, node)
            return setup.periods / (last - first), window_averages(trace, vectors, first, last)
        except wave.ShortRecord:
            if retries == 0:
                raise
        retries -= 1
        stop = setup.settle + 2 * (stop - setup.settle)


def timed_ring(setup, name, text, vdd, stop, retries=RECORD_RETRIES, node=RING_NODE):
    """Ring frequency at the node of a deck without .control, as timed_ring_averages gives it."""
    return timed_ring_averages(setup, name, text, vdd, stop, (), retries, node)[0]


def ring_averages(setup, name, vectors, *, stop=None, guess=None, **conditions):
    """Ring frequency of fdsm_core timed at the ring node, over exactly the setup's whole periods after the settle
    time, and the averages of further vectors, such as the current of a 0 V source, over the same periods.

    Without a stop, the record is sized from a guess at or below the frequency expected, and is run again twice as
    long, at most twice, while it holds fewer whole periods.
    """
    vdd = conditions.get("vdd") or setup.vdd
    retries = 0 if stop is not None else RECORD_RETRIES
    if stop is None:
        stop = record_stop(setup.settle, guess, setup.periods) if guess is not None else setup.settle + DEFAULT_RECORD
    saves = " ".join([f"v({RING_NODE})"] + list(vectors))
    body = f"{TRANSIENT_SOLVER}\n.ic v({RING_NODE})=0\n.save {saves}"
    return timed_ring_averages(setup, name, deck(setup, name, **conditions, body=body), vdd, stop, vectors, retries)


def ring_frequency(setup, name, *, stop=None, guess=None, **conditions):
    """Ring frequency of fdsm_core as ring_averages gives it."""
    return ring_averages(setup, name, (), stop=stop, guess=guess, **conditions)[0]


def input_noise(setup, name, code):
    """.noise of the core from INP to Vbn plus the starve pmos's Vsg (VR minus Vbp), which move the ring current
    alike, 20 Hz to 19 kHz.

    Returns the input-referred total in Vrms and every noise vector of the integrated plot by name.
    """
    vbn = inner_net(setup, "xdut.xvco", "fdsm_vco", "x2.vbn")
    # two linear controlled sources sum the gate drives, since .noise takes one node pair as its output
    body = f"""estarve_n starve_n 0 {vbn} xdut.xvco.idac 1
estarve starve starve_n xdut.vr 0 1
.control
noise v(starve) vinp dec 20 20 19k 1
let vn_volts = inoise_total
print vn_volts > {name}_total.txt
print all > {name}_devices.txt
.endc"""
    run(setup, name, deck(setup, name, code=code, temp=setup.temp, ac=True, body=body))
    total = wave.read_values(setup.folder / f"{name}_total.txt")["vn_volts"]
    return total, wave.read_values(setup.folder / f"{name}_devices.txt")


def rail_noise(setup, name, code):
    """The level of the regulated rail VR and its noise from 20 Hz to 19 kHz, in Vrms at VR from every device."""
    body = f""".control
op
let vr_level = v(xdut.vr)
print vr_level > {name}_level.txt
noise v(xdut.vr) vinp dec 20 20 19k 1
let vr_volts = onoise_total
print vr_volts > {name}_total.txt
.endc"""
    run(setup, name, deck(setup, name, code=code, temp=setup.temp, ac=True, body=body))
    return (wave.read_values(setup.folder / f"{name}_level.txt")["vr_level"],
            wave.read_values(setup.folder / f"{name}_total.txt")["vr_volts"])


def guided_trim(frequency_of):
    """Successive approximation of the trim code for 5 MHz, where frequency_of(code, guess) times the ring at a code
    with a record sized from the guess."""

    measured = []

    def measure(code):
        # the DAC scales the ring current by (DAC_BASE + code), which sizes the next record from the last one
        if measured:
            last_code, last_frequency = measured[-1]
            guess = GUESS_MARGIN * last_frequency * (trim.DAC_BASE + code) / (trim.DAC_BASE + last_code)
        else:
            guess = FIRST_TRIAL_GUESS
        frequency = frequency_of(code, guess)
        measured.append((code, frequency))
        return frequency

    return trim.search(measure, CENTRE_HZ)


def centre_trim(setup, *, vdd=None, ibias=None):
    """Trim code of fdsm_core for 5 MHz at zero input and 27 C."""
    return guided_trim(lambda code, guess: ring_frequency(setup, f"trim_code{code:02d}", guess=guess, code=code,
                                                          temp=TRIM_TEMP, vdd=vdd, ibias=ibias))


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)
