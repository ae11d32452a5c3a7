"""One ngspice session through libngspice, driven step by step."""

import ctypes
import os
import sys

LIBRARY = os.environ.get("SPIREC_LIBNGSPICE", "/usr/local/lib/libngspice.so")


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


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


class Session:
    """A transient that is stopped, altered and resumed, all in one ngspice session.

    ngspice's own messages go to our stdout behind a prefix, so that the sign-off log keeps
    them and no message is mistaken for a figure.
    """

    def __init__(self, deck_path, echo=sys.stdout):
        self.echo = echo
        self.errors = []
        self.exited = False
        self._lib = ctypes.CDLL(LIBRARY)
        self._callbacks = (_PRINT(self._on_print), _STATUS(lambda *a: 0), _EXIT(self._on_exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                               None, None, None, None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        # The library reads no .spiceinit from the run folder, and its default of two model
        # threads would double up on the cores that parallel runs already share.
        self.command("set num_threads=1")
        self.command(f"source {deck_path}")
        self.started = False

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        if self.echo:
            print(f"ngspice: {line}", file=self.echo)
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered \
                or "timestep too small" in lowered:
            self.errors.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        if self._lib.ngSpice_Command(text.encode()) != 0:
            raise SpiceError(f"ngspice refused: {text}")
        self.check()

    def check(self):
        if self.errors:
            raise SpiceError("; ".join(self.errors[:5]))

    def run_until(self, time):
        """Advance the transient to just past time (seconds)."""
        self.command("delete all")
        self.command(f"stop when time > {time:.12g}")
        self.command("resume" if self.started else "run")
        self.started = True
        now = self.last("time")
        if now < time:
            raise SpiceError(f"transient stopped at {now:g} s, before {time:g} s")

    def alter(self, source, value):
        self.command(f"alter {source} dc = {value:.9g}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SpiceError(f"no vector {name}")
        return info.contents.real[:info.contents.length]

    def last(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SpiceError(f"no vector {name}")
        return info.contents.real[info.contents.length - 1]
