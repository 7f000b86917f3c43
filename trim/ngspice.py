"""One ngspice session in this process, through the shared library."""

import ctypes
import ctypes.util
import os
import re

import numpy as np


class SimulationError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# lines that make a result worthless
_FATAL = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|could not find|singular matrix|is not a valid")
_SINGULAR = re.compile(r"(?i)singular matrix")
_RECOVERED = re.compile(r"(?i)(gmin|source) stepping completed")


def fatal_lines(printed):
    """The lines of a command's output that make its result worthless. A singular matrix met inside
    a gmin or source stepping of the operating point, which a later stepping completes, is not one."""
    bad = []
    for index, line in enumerate(printed):
        if not (_FATAL.search(line) or line.startswith("ngspice exited")):
            continue
        if _SINGULAR.search(line) and any(_RECOVERED.search(later) for later in printed[index + 1:]):
            continue
        bad.append(line)
    return bad


def start_up():
    """The start-up lines that the ngspice program reads and the shared library does not: the kit's
    OSDI models, one thread. signoff names its own file in SPICE_USERINIT_DIR."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and os.path.exists(os.path.join(folder, ".spiceinit")):
        with open(os.path.join(folder, ".spiceinit")) as handle:
            return [line.strip() for line in handle if line.strip() and not line.lstrip().startswith("*")]
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    return ["set num_threads=1"] + [f"osdi {os.path.join(models, name)}" for name in sorted(os.listdir(models))]


class Session:
    """The deck is loaded once; later commands (alter, ac, noise, tran) reuse the parsed circuit."""

    _library = None

    def __init__(self, deck_path, log_path=None):
        if Session._library is None:
            name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
            Session._library = ctypes.CDLL(name)
            Session._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            Session._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib = Session._library
        self.lines = []
        self.log = open(log_path, "a") if log_path else None
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *args: 0), _EXIT(self._exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        for line in start_up():
            self.command(line)
        self.command(f"source {deck_path}")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        line = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.lines.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        """Run one command; any error line it prints raises SimulationError."""
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        bad = fatal_lines(printed)
        if status or bad:
            if self.log:
                self.log.flush()
            raise SimulationError(f"ngspice: '{text}': {bad[0] if bad else f'status {status}'}")
        return printed

    def vector(self, name):
        """The named vector of the current plot, as a numpy array (complex where ngspice holds it so)."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"ngspice has no vector {name}")
        info = info.contents
        if info.length <= 0:
            raise SimulationError(f"vector {name} is empty")
        if info.real:
            return np.ctypeslib.as_array(info.real, (info.length,)).copy()
        data = np.ctypeslib.as_array(ctypes.cast(info.complex, ctypes.POINTER(ctypes.c_double)), (2 * info.length,))
        return data[0::2] + 1j * data[1::2]

    def current_plot(self):
        """The name of the current plot: const until an analysis has run."""
        return self.lib.ngSpice_CurPlot().decode()

    def value(self, expression):
        """A scalar expression, evaluated by ngspice's own print."""
        printed = self.command(f"print {expression}")
        for line in reversed(printed):
            match = re.match(r"\s*\S.*?=\s*([-+0-9.eE]+)(?:\s*,\s*([-+0-9.eE]+))?\s*$", line)
            if match:
                return complex(float(match[1]), float(match[2])) if match[2] else float(match[1])
        raise SimulationError(f"ngspice printed no value for {expression}")

    def close(self):
        if self.log:
            self.log.close()
