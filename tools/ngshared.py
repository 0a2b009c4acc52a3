"""One ngspice process for a sequence of simulations, through ngspice's shared library.

A trim search runs several transients of one circuit, each deciding the next trim code from the
count of the last; the shared library keeps the kit's models loaded once (vitaclock architecture, section 6;
design review, R10). Every line that ngspice prints goes to a log; a line that reports an error, or
a vector that is missing after an analysis, raises SimError, so a failed simulation never reads as
a figure.
"""
import ctypes
import ctypes.util
import os

import numpy as np

_ERROR_MARKS = ("error", "aborted", "timestep too small", "singular matrix", "no such vector")


class SimError(RuntimeError):
    """ngspice reported an error or did not make the expected vectors."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _find_library():
    for name in (os.environ.get("NGSPICE_LIBRARY"), "/usr/local/lib/libngspice.so.0",
                 ctypes.util.find_library("ngspice")):
        if name and (os.path.exists(name) or not name.startswith("/")):
            try:
                return ctypes.CDLL(name)
            except OSError:
                continue
    raise SimError("the ngspice shared library (libngspice) is not installed")


class Session:
    """ngspice in this process; `log_path` receives everything it prints."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self._lines = []
        self._exited = False
        self.lib = _find_library()
        self._cb_char = _SEND_CHAR(self._on_char)
        self._cb_stat = _SEND_STAT(lambda s, i, p: 0)
        self._cb_exit = _EXIT(self._on_exit)
        self._cb_bg = _BG(lambda r, i, p: 0)
        self.lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p,
                                          ctypes.c_void_p, _BG, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Init(self._cb_char, self._cb_stat, self._cb_exit, None, None, self._cb_bg, None)
        for line in ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10"):
            self.command(line)

    def _on_char(self, text, ident, user):
        s = text.decode(errors="replace")
        # libngspice prefixes each line with stdout or stderr
        for prefix in ("stdout ", "stderr "):
            if s.startswith(prefix):
                s = s[len(prefix):]
        self._lines.append(s)
        self.log.write(s + "\n")
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        return 0

    def command(self, cmd):
        """Run one ngspice command; raise SimError if ngspice reports an error meanwhile."""
        self._lines = []
        self.log.write("> %s\n" % cmd)
        rc = self.lib.ngSpice_Command(cmd.encode())
        self.log.flush()
        bad = [ln for ln in self._lines if any(m in ln.lower() for m in _ERROR_MARKS)
               and "no error" not in ln.lower()]
        if rc != 0 or bad or self._exited:
            raise SimError("ngspice failed on '%s': %s" % (cmd, "; ".join(bad) or "exit status %d" % rc))
        return list(self._lines)

    def vector(self, name):
        """A real vector of the current plot as a numpy array (a copy)."""
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p:
            raise SimError("ngspice made no vector '%s'" % name)
        info = p.contents
        if info.v_length <= 0 or not info.v_realdata:
            raise SimError("vector '%s' is empty or complex" % name)
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def vector_names(self):
        """The names of the vectors of the current plot."""
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        plot = self.lib.ngSpice_CurPlot()
        arr = self.lib.ngSpice_AllVecs(plot)
        names = []
        i = 0
        while arr and arr[i]:
            names.append(arr[i].decode())
            i += 1
        if not names:
            raise SimError("the current plot holds no vectors")
        return names

    def close(self):
        self.log.close()
