import atexit
import ctypes
import os
import time

import numpy as np


class SpiceError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)

# ngspice prints these on stderr for faults that must void a run
_FATAL = ("error", "cannot recover", "simulation interrupted", "timestep too small",
          "singular matrix", "no such vector", "could not find")


class Session:
    """A single ngspice instance; the library is global, so one per process."""

    _library = None

    def __init__(self, log=None):
        if Session._library is not None:
            raise SpiceError("one ngspice session per process")
        self.lines = []
        self.log = log
        self.dead = False
        self.loaded = False
        library = ctypes.CDLL(os.environ.get("EGRIX_LIBNGSPICE", "libngspice.so.0"))
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *a: 0),
                           _EXIT(self._on_exit))
        library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                             None, None, None, None)
        Session._library = library
        self.library = library
        self.command("set num_threads=1")
        # the process's whole CPU time at exit, for the table of CPU time a bench and a mode
        atexit.register(self._log_cpu)

    def _log_cpu(self):
        if self.log is not None and not self.log.closed:
            self.log.write(f"process took {time.process_time():.2f} s of CPU\n")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log is not None:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.dead = True
        return 0

    def command(self, text):
        """Run one command; raise if ngspice reports a fault on stderr."""
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        new = self.lines[start:]
        faults = [line for line in new
                  if line.startswith("stderr") and any(word in line.lower() for word in _FATAL)]
        if status != 0 or faults or self.dead:
            raise SpiceError(f"ngspice failed on '{text}': " + " | ".join(faults or new[-5:]))
        return [line.split(" ", 1)[1] if " " in line else "" for line in new]

    def load(self, path):
        """Source a deck, which becomes the session's one circuit.

        ngspice keeps every circuit that it has sourced, and an extracted channel holds hundreds
        of megabytes, so the circuit before is removed first. Every bench that was run both ways
        printed the same figures with its circuits kept or removed (Design failures, "The +15
        pixel with its circuits removed").
        """
        if self.loaded:
            self.command("destroy all")
            self.command("remcirc")
        self.command(f"source {path}")
        self.loaded = True

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        data = info.contents
        if data.length <= 0:
            raise SpiceError(f"vector {name} is empty")
        if data.real:
            return np.ctypeslib.as_array(data.real, shape=(data.length,)).copy()
        raw = np.ctypeslib.as_array(
            ctypes.cast(data.complex, ctypes.POINTER(ctypes.c_double)), shape=(2 * data.length,))
        return raw[0::2] + 1j * raw[1::2]

    def plot(self):
        return self.library.ngSpice_CurPlot().decode()

    def destroy_plots(self):
        self.command("destroy all")
