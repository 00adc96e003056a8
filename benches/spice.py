"""ngspice as a library, for benches that search by alter and restart."""

import ctypes
import ctypes.util
import os
from pathlib import Path


class SpiceError(Exception):
    """ngspice reported an error or could not run."""


def signoff_environment():
    """Run folder, kit header, netlist and supply that signoff hands a command bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SpiceError(f"the sign-off environment is incomplete: {error}") from None
    return folder, header, netlist, vdd


class _Vector(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_TEXT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Spice:
    """One ngspice instance that loads a deck once and then takes commands."""

    def __init__(self, library=None):
        path = library or os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self._lib = ctypes.CDLL(path)
        except OSError as error:
            raise SpiceError(f"cannot load {path}: {error}") from None
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.log = []
        self.exited = False
        self.restarts = 0
        self.stops = 0
        self.started = False

        # keep the callbacks alive for the library's lifetime
        self._on_text = _TEXT(self._text)
        self._on_status = _TEXT(lambda text, ident, user: 0)
        self._on_exit = _EXIT(self._exit)
        if self._lib.ngSpice_Init(self._on_text, self._on_status, self._on_exit, None, None, None, None) != 0:
            raise SpiceError("ngSpice_Init failed")

    def _text(self, text, ident, user):
        self.log.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one command; an error line in its output fails it."""
        start = len(self.log)
        if self._lib.ngSpice_Command(text.encode()) != 0 or self.exited:
            raise SpiceError(f"{text}: ngspice failed\n" + "\n".join(self.log[start:]))
        errors = [line for line in self.log[start:] if "error" in line.lower() and "warning" not in line.lower()]
        if errors:
            raise SpiceError(f"{text}: " + "; ".join(errors))

    def load(self, deck):
        self.command("set num_threads=1")
        self.command(f"source {deck}")

    def tran(self, step, stop):
        """One transient from a fresh operating point, counted as a restart."""
        self.command("destroy all")
        self.command(f"tran {step} {stop}")
        self.restarts += 1

    def run_until(self, moment, step, horizon):
        """Advance one transient to the given time, starting it on the first call."""
        self.command("delete all")
        self.command(f"stop when time > {moment:.6e}")
        if self.started:
            self.command("resume")
        else:
            self.command(f"tran {step} {horizon}")
            self.started = True
        self.stops += 1
        if self.last("time") < moment:
            raise SpiceError(f"the transient ended at {self.last('time'):.4e} s, before {moment:.4e} s")

    def _info(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SpiceError(f"no vector {name}")
        return info.contents

    def vector(self, name):
        info = self._info(name)
        return [info.real[index] for index in range(info.length)]

    def last(self, name):
        info = self._info(name)
        return info.real[info.length - 1]
