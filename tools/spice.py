import ctypes
import ctypes.util
import re
import threading
from pathlib import Path

LIBRARY = "ngspice"

# a top-level V or I source with a DC value, which alter can change without reading the deck again
SOURCE = re.compile(r"(?i)^(?P<name>[vi]\S*)(?P<nodes>\s+\S+\s+\S+\s+dc\s+)(?P<value>\S+)(?P<rest>.*)$")

SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                  ctypes.c_void_p)
BackgroundRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class SessionError(RuntimeError):
    """The shared ngspice cannot serve runs any more."""


def split_sources(deck):
    """The deck with its title line and the DC values of its top-level sources blanked, and those values by source
    name."""
    lines = [""]
    values = {}
    depth = 0
    for line in deck.splitlines()[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        match = SOURCE.match(line) if depth == 0 else None
        if match:
            name = match["name"].lower()
            if name in values:
                raise ValueError(f"source {name} appears twice in the deck")
            values[name] = match["value"]
            line = f"{match['name']}{match['nodes']}{{}}{match['rest']}"
        lines.append(line)
    return "\n".join(lines), values


def standalone(deck, commands):
    """The deck with the commands as its .control block, as `ngspice -b` would run it alone."""
    lines = deck.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise ValueError("a deck must end with .end")
    return "\n".join(lines[:-1] + [".control"] + list(commands) + [".endc", ".end"]) + "\n"


class Session:
    """One ngspice in this process, kept as a shared library between runs.

    A deck is read once, and a later deck that differs only in the DC values of its top-level sources is run after
    alter commands; any other difference reads it anew. Each run writes its deck, with the commands as a .control
    block, and the simulator's output into the folder, as a run of `ngspice -b` would.
    """

    def __init__(self, startup):
        path = ctypes.util.find_library(LIBRARY)
        if path is None:
            raise SessionError(f"lib{LIBRARY} not found")
        self.library = ctypes.CDLL(path)
        self.output = []
        self.exited = None
        self.present = False
        self.loaded = None
        self.values = {}
        self.lock = threading.Lock()

        # the callbacks live as long as the session, since ngspice keeps their addresses
        self.callbacks = (SendChar(self._print), SendStat(lambda text, ident, user: 0),
                          ControlledExit(self._exit), BackgroundRunning(lambda running, ident, user: 0))
        send_char, send_stat, controlled_exit, background = self.callbacks
        if self.library.ngSpice_Init(send_char, send_stat, controlled_exit, None, None, background, None) != 0:
            raise SessionError("ngSpice_Init failed")
        for line in startup.splitlines():
            if line.strip():
                self._command(line.strip())

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for stream in ("stdout ", "stderr "):
            if line.startswith(stream):
                line = line[len(stream):]
        self.output.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _command(self, command):
        if self.exited is not None:
            raise SessionError(f"ngspice asked to exit with status {self.exited}")
        if self.library.ngSpice_Command(command.encode()) != 0:
            self.output.append(f"Error: command failed: {command}")
        if self.exited is not None:
            raise SessionError(f"ngspice asked to exit with status {self.exited} after: {command}")

    def _load(self, deck):
        if self.present:
            self._command("remcirc")
        self.present = False
        self.loaded = None
        lines = deck.splitlines()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        if self.library.ngSpice_Circ(array) != 0:
            self.output.append("Error: ngSpice_Circ failed")
        self.present = True

    def run(self, folder, name, deck, commands, check):
        """Run the commands on the deck and return the output; check(text) raises on a failed run.

        The deck must hold no .control block. Its output of a new reading is part of the run that read it.
        """
        folder = Path(folder)
        template, values = split_sources(deck)
        with self.lock:
            self.output = []
            reread = template != self.loaded
            try:
                if reread:
                    self._load(deck)
                else:
                    for source, value in values.items():
                        if value != self.values.get(source):
                            self._command(f"alter {source} dc={value}")
                for command in commands:
                    self._command(command)
                self._command("destroy all")
            finally:
                text = "".join(line + "\n" for line in self.output)
                (folder / f"{name}.sp").write_text(standalone(deck, commands))
                (folder / f"{name}.log").write_text(text if reread else
                                                   "* circuit held from the run before, with its sources altered\n" + text)
            try:
                check(text, reread)
            except Exception:
                # a failed run may leave the circuit in any state, so the next run reads its deck again
                self.loaded = None
                raise
            if reread:
                self.loaded = template
            self.values = values
            return text


_session = None
_session_lock = threading.Lock()


def session(startup):
    """The process's one ngspice, started on first use with the start-up commands."""
    global _session
    with _session_lock:
        if _session is None:
            _session = Session(startup)
        return _session
