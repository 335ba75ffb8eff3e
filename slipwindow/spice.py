import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# lines that void a run; ngspice reports most failures only as text
_FAILURE = re.compile(
    r"error|timestep too small|aborted|singular matrix|could not find|not found|no such|unknown|failed",
    re.IGNORECASE)
_HARMLESS = re.compile(r"^(note|warning): |using spice|no compatibility mode|circuit: ", re.IGNORECASE)


def find_library():
    named = os.environ.get("SLIPWINDOW_LIBNGSPICE")
    if named:
        return named
    for candidate in ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
        if Path(candidate).exists():
            return candidate
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SpiceError("libngspice was not found; set SLIPWINDOW_LIBNGSPICE")
    return found


class Session:
    """One ngspice instance per process: libngspice keeps global state."""

    _loaded = None

    def __init__(self, folder):
        if Session._loaded is not None:
            raise SpiceError("one ngspice session per process")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        os.chdir(self.folder)
        os.environ["OMP_NUM_THREADS"] = "1"
        self.lib = ctypes.CDLL(find_library())
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.output = []
        self.exited = False
        self.transients = 0
        self._callbacks = (_SEND_CHAR(self._on_text), _SEND_STAT(self._on_status), _EXIT(self._on_exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        Session._loaded = self
        for line in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
            self.command(line)

    def _on_text(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.output)
        status = self.lib.ngSpice_Command(text.encode())
        lines = self.output[start:]
        if status != 0 or self.exited:
            raise SpiceError(f"ngspice failed on '{text}': {' | '.join(lines[-5:])}")
        problems = [line for line in lines if line.startswith("stderr") and _FAILURE.search(line)
                    and not _HARMLESS.search(line[7:])]
        if problems:
            raise SpiceError(f"ngspice reported on '{text}': {' | '.join(problems[:5])}")
        return lines

    def load(self, deck_text):
        lines = [line for line in deck_text.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))()
        for number, line in enumerate(lines):
            array[number] = line.encode()
        array[len(lines)] = None
        start = len(self.output)
        self.lib.ngSpice_Circ(array)
        problems = [line for line in self.output[start:] if line.startswith("stderr") and _FAILURE.search(line)
                    and not _HARMLESS.search(line[7:])]
        if problems or self.exited:
            raise SpiceError(f"ngspice could not load the deck: {' | '.join(problems[:5])}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"ngspice has no vector {name}")
        length = info.contents.length
        if length <= 0 or not info.contents.real:
            raise SpiceError(f"vector {name} is empty")
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def transient(self, parameters, step, stop, largest_step, vectors):
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:.9e}")
        self.command("reset")
        self.command(f"tran {step:.6e} {stop:.6e} 0 {largest_step:.6e}")
        self.transients += 1
        result = {name: self.vector(name) for name in ("time", *vectors)}
        self.command("destroy all")
        if result["time"][-1] < stop * (1 - 1e-6):
            raise SpiceError(f"transient stopped at {result['time'][-1]:.4e} s of {stop:.4e} s")
        return result
