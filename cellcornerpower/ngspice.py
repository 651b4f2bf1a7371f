import ctypes
import ctypes.util
import os
import re
import time

import numpy as np

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice prints these on stderr for runs that still complete; none of them voids a result
BENIGN = re.compile(r"warning|note:|reference value|no\. of data rows|doing analysis|"
                    r"using sparse|circuit: |total elapsed|ngspice-\d+ done|"
                    r"osdi|trying gmin|gmin stepping|source stepping", re.I)
FATAL = re.compile(r"error|fatal|singular|timestep too small|abort", re.I)


def _find_library():
    for name in LIBRARY_NAMES:
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    path = ctypes.util.find_library("ngspice")
    if path is None:
        raise SpiceError("libngspice not found; install ngspice with its shared library")
    return ctypes.CDLL(path)


class Session:
    """One libngspice instance, started in a run folder that holds the kit's .spiceinit."""

    def __init__(self, run_dir):
        self.run_dir = os.path.abspath(run_dir)
        if not os.path.isfile(os.path.join(self.run_dir, ".spiceinit")):
            raise SpiceError(f"no .spiceinit in {self.run_dir}")
        if os.environ.get("PDK") != "ihp-sg13g2":
            raise SpiceError(f"PDK is {os.environ.get('PDK')!r}, not ihp-sg13g2; the corner setup must set it")
        self.lines = []
        self.exited = False
        self.jobs = 0
        self.timings = None    # a list here collects (analysis, seconds) of each run
        os.chdir(self.run_dir)
        self.lib = _find_library()
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(lambda data, count, ident, user: 0),
            _SEND_INIT(lambda data, ident, user: 0),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        self.lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, _SEND_DATA, _SEND_INIT, _BG_RUNNING, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_Init(*self._callbacks, None)
        self.command("set num_threads=1")
        self.version = self._version()

    def _on_char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def _version(self):
        self.lines.clear()
        self.command("version -s")
        found = [line for line in self.lines if "ngspice" in line.lower()]
        return found[0].replace("stdout", "").strip() if found else "unknown"

    def command(self, text):
        if self.exited:
            raise SpiceError("ngspice has exited; the session cannot be used")
        status = self.lib.ngSpice_Command(text.encode())
        if status != 0:
            raise SpiceError(f"ngspice refused '{text}'")

    def errors(self, start=0):
        found = []
        for line in self.lines[start:]:
            body = line[len("stderr "):] if line.startswith("stderr ") else None
            if body is None:
                continue
            if FATAL.search(body) and not BENIGN.search(body):
                found.append(body.strip())
        return found

    def load(self, deck_text):
        self.command("destroy all")
        self.command("remcirc")
        start = len(self.lines)
        lines = [line for line in deck_text.splitlines()]
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        self.lib.ngSpice_Circ(array)
        problems = self.errors(start)
        if problems or self.exited:
            raise SpiceError("deck did not load: " + "; ".join(problems[:5]))

    def run(self, analysis, params=None):
        """Set .param values (alterparam, reset), run one analysis and return its vectors."""
        start = len(self.lines)
        self.command("destroy all")
        for name, value in (params or {}).items():
            self.command(f"alterparam {name}={value:.9g}" if isinstance(value, float) else f"alterparam {name}={value}")
        if params:
            self.command("reset")
        started = time.perf_counter()
        self.command(analysis)
        if self.timings is not None:
            self.timings.append((analysis, time.perf_counter() - started))
        problems = self.errors(start)
        if problems or self.exited:
            raise SpiceError(f"'{analysis}' failed: " + "; ".join(problems[:5]))
        vectors = self.vectors()
        self.command("destroy all")
        self.jobs += 1
        return vectors

    def vector_value(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length < 1:
            raise SpiceError(f"no vector {name}")
        return float(info.contents.realdata[0])

    def vectors(self):
        plot = self.lib.ngSpice_CurPlot()
        names = self.lib.ngSpice_AllVecs(plot)
        result = {}
        index = 0
        while names[index]:
            name = names[index].decode()
            info = self.lib.ngGet_Vec_Info(f"{plot.decode()}.{name}".encode())
            if info and info.contents.realdata:
                length = info.contents.length
                result[name.lower()] = np.ctypeslib.as_array(info.contents.realdata, shape=(length,)).copy()
            index += 1
        if "time" not in result or len(result["time"]) < 2:
            raise SpiceError("the analysis left no time vector")
        return result
