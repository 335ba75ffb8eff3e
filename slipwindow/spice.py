import ctypes
import ctypes.util
import hashlib
import json
import os
import re
from pathlib import Path

import numpy as np

from .cache import FORMAT, SourceError, TransientCache, deck_digest, file_digest


class SpiceError(RuntimeError):
    pass


class SolverStop(SpiceError):
    """ngspice stopped a transient with "timestep too small"."""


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
_STOP = re.compile(r"timestep too small", re.IGNORECASE)

# ngspice-45 stops a transient now and then with "timestep too small". Such a transient is run once
# more, with the parameters that its caller moves for that, or else with its step and step limit
# this much smaller, which is at least as fine as the limit the convergence test chose; only a
# second stop fails it
RETRY_STEP = 0.985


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


def _loaded_path(name):
    """The file the dynamic loader took for name, which may be a bare soname."""
    if os.path.isabs(name) and os.path.exists(name):
        return os.path.realpath(name)
    stem = os.path.basename(name).split(".so")[0]
    with open("/proc/self/maps") as maps:
        for line in maps:
            path = line.split(None, 5)[-1].strip()
            if os.path.basename(path).startswith(stem + ".so") and os.path.exists(path):
                return os.path.realpath(path)
    raise SpiceError(f"cannot find the loaded file of {name} to identify it")


def _startup_files(library, folder):
    """Content hashes of the scripts that ngspice may run when it starts, None for an absent one.
    The run folder is named by role only, so that a copy of the project keeps its keys."""
    candidates = {
        "spinit": Path(library).parent.parent / "share" / "ngspice" / "scripts" / "spinit",
        "folder": Path(folder) / ".spiceinit", "home": Path.home() / ".spiceinit",
    }
    if os.environ.get("SPICE_LIB_DIR"):
        candidates["lib_dir"] = Path(os.environ["SPICE_LIB_DIR"]) / "scripts" / "spinit"
    return {role: file_digest(path) if path.is_file() else None for role, path in candidates.items()}


class Session:
    """One ngspice instance per process: libngspice keeps global state.

    With a cache folder, a transient whose key is stored there is read instead of simulated. The key
    covers the libngspice file, its startup scripts, every setting sent, the deck as loaded with
    every file and library section it reads, every alterparam since the load and the tran line."""

    _loaded = None

    def __init__(self, folder, cache=None):
        if Session._loaded is not None:
            raise SpiceError("one ngspice session per process")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cache = TransientCache(Path(cache).resolve()) if cache is not None else None
        os.chdir(self.folder)
        os.environ["OMP_NUM_THREADS"] = "1"
        self.library = find_library()
        self.lib = ctypes.CDLL(self.library)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.output = []
        self.exited = False
        self.transients = 0
        self.hits = 0
        # transients run once more after a solver stop
        self.retries = 0
        self.settings = []
        self.alterations = {}
        self.deck = None
        self._identity = None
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
        words = text.split(None, 1)
        if words and words[0].lower() == "alterparam":
            # a parameter keeps its altered value until the next load, so later transients
            # are keyed by every alteration, not only their own
            name = " ".join(text.split("=", 1)[0].split()[1:]).lower()
            self.alterations.pop(name, None)
            self.alterations[name] = text
        else:
            self.settings.append(text)
        return self._send(text)

    def _send(self, text):
        start = len(self.output)
        status = self.lib.ngSpice_Command(text.encode())
        lines = self.output[start:]
        stopped = SolverStop if not self.exited and any(_STOP.search(line) for line in lines) else SpiceError
        if status != 0 or self.exited:
            raise stopped(f"ngspice failed on '{text}': {' | '.join(lines[-5:])}")
        problems = [line for line in lines if line.startswith("stderr") and _FAILURE.search(line)
                    and not _HARMLESS.search(line[7:])]
        if problems:
            raise stopped(f"ngspice reported on '{text}': {' | '.join(problems[:5])}")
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
        self.alterations = {}
        self.deck = None
        if self.cache is not None:
            try:
                self.deck = {"text": deck_digest(deck_text, Path.cwd()), "settings": list(self.settings)}
            except (SourceError, OSError) as error:
                raise SpiceError(f"the cache cannot key this deck: {error}") from error

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"ngspice has no vector {name}")
        length = info.contents.length
        if length <= 0 or not info.contents.real:
            raise SpiceError(f"vector {name} is empty")
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def identity(self):
        if self._identity is None:
            path = _loaded_path(self.library)
            self._identity = {"path": path, "content": file_digest(path),
                              "startup": _startup_files(path, Path.cwd())}
        return self._identity

    def key(self, line, names):
        if self.deck is None:
            raise SpiceError("no deck is loaded")
        parts = {
            "format": FORMAT, "ngspice": self.identity(), "deck": self.deck, "settings": self.settings,
            "alterparam": list(self.alterations.values()), "tran": line, "vectors": list(names),
        }
        return hashlib.sha256(json.dumps(parts).encode()).hexdigest()

    def transient(self, parameters, step, stop, largest_step, vectors, moved=None):
        """The vectors of one transient. moved holds the parameters to change, and their values,
        for the second run of a transient that ngspice stopped."""
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:.9e}")
        names = ("time", *vectors)
        try:
            return self._tran(step, stop, largest_step, names)
        except SolverStop:
            self.retries += 1
            if not moved:
                return self._tran(step * RETRY_STEP, stop, largest_step * RETRY_STEP, names)
        for name, value in moved.items():
            self.command(f"alterparam {name}={value:.9e}")
        return self._tran(step, stop, largest_step, names)

    def _tran(self, step, stop, largest_step, names):
        line = f"tran {step:.6e} {stop:.6e} 0 {largest_step:.6e}"
        key = self.key(line, names) if self.cache is not None else None
        stored = self.cache.read(key, names) if key else None
        if stored is not None:
            result = stored
            self.hits += 1
        else:
            self._send("reset")
            self.transients += 1
            self._send(line)
            result = {name: self.vector(name) for name in names}
            self._send("destroy all")
        if result["time"][-1] < stop * (1 - 1e-6):
            raise SpiceError(f"transient stopped at {result['time'][-1]:.4e} s of {stop:.4e} s")
        if key and stored is None:
            self.cache.write(key, result)
        return result
