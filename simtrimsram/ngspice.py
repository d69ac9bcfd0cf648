"""Shared ngspice session"""

import ctypes
import ctypes.util
import os
import re

import numpy as np


class NgspiceError(RuntimeError):
    """ngspice reported an error or could not be driven."""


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
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Classify the lines on stderr
_HARMLESS = re.compile(r"^(warning|note|using spice|\s*$)", re.IGNORECASE)
_FAILURE = re.compile(r"error|abort|fatal|too small|singular|not found|cannot|can't|unknown", re.IGNORECASE)


class Ngspice:
    """One libngspice instance in this process, driven command by command."""

    _loaded = False

    def __init__(self, library=None, log=None):
        if Ngspice._loaded:
            raise NgspiceError("libngspice holds one circuit state a process; open it once")
        path = library or os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
        if not path:
            raise NgspiceError("libngspice not found (set NGSPICE_LIBRARY to its path)")
        try:
            self._lib = ctypes.CDLL(path)
        except OSError as error:
            raise NgspiceError(f"cannot load libngspice from {path}: {error}") from error

        self._log = log
        self._errors = []
        self._exited = None

        # Keep the callbacks referenced, since ngspice calls them until the process ends
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _CONTROLLED_EXIT(self._on_exit),
            _SEND_DATA(lambda data, count, ident, user: 0),
            _SEND_INIT_DATA(lambda data, ident, user: 0),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        self._lib.ngSpice_Init.argtypes = [type(c) for c in self._callbacks] + [ctypes.c_void_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Init(*self._callbacks, None)
        Ngspice._loaded = True
        self._check("initialisation")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        if self._log is not None:
            self._log.write(line + "\n")
        if line.startswith("stderr "):
            message = line[len("stderr "):]
            if _FAILURE.search(message) and not _HARMLESS.match(message):
                self._errors.append(message.strip())
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self._exited = status
        return 0

    def _check(self, what):
        errors = "; ".join(self._errors)
        self._errors = []
        if self._exited is not None:
            raise NgspiceError(f"ngspice exited with status {self._exited} during {what}: {errors or 'no message'}")
        if errors:
            raise NgspiceError(f"ngspice failed during {what}: {errors}")

    def command(self, text):
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0:
            self._errors.append(f"command returned {status}")
        self._check(repr(text))

    def source_init(self, path):
        """Send the command lines of a .spiceinit file, one at a time."""
        try:
            text = open(path, encoding="utf-8").read()
        except OSError as error:
            raise NgspiceError(f"cannot read {path}: {error}") from error
        for line in text.splitlines():
            line = line.strip()
            if line and not line.startswith("*"):
                self.command(os.path.expandvars(line))

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"ngspice has no vector {name}")
        info = info.contents
        if not info.real or info.length <= 0:
            raise NgspiceError(f"vector {name} holds no real data")
        return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
