"""One ngspice session through the shared library, for benches that run many analyses on one netlist."""

import ctypes
import os
from pathlib import Path

LIBRARY = Path("/usr/local/lib/libngspice.so")
STALL = "Timestep too small"


class SessionError(RuntimeError):
    pass


def stalled(printed):
    return any(STALL in line for line in printed)


class Session:
    """ngspice loaded into this process, with its output kept line by line and copied to a log.

    Commands run in the foreground, one at a time. A netlist sourced here keeps its mismatch
    draws for every later analysis, because the deck is expanded only once.
    """

    loaded = None

    def __init__(self, log, library=LIBRARY):
        if Session.loaded is not None:
            raise SessionError("ngspice is already loaded in this process")
        os.environ["OMP_NUM_THREADS"] = "1"
        try:
            self.library = ctypes.CDLL(str(library))
        except OSError as error:
            raise SessionError(f"cannot load {library}: {error}") from None
        Session.loaded = self
        self.log = open(log, "w")
        self.lines = []
        self.exited = None

        printer = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leaving = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
        self._callbacks = (printer(self._print), status(lambda *_: 0), leaving(self._exit))
        self.library.ngSpice_Init.argtypes = [ctypes.c_void_p] * 7
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int
        self.library.ngSpice_Init(*[ctypes.cast(callback, ctypes.c_void_p) for callback in self._callbacks],
                                  None, None, None, None)

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        # the library marks each line with the stream it came from
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    def command(self, text):
        """Runs one command and returns the lines it printed. An analysis that stalls is returned for
        the caller to handle, with the errors that follow from it."""
        if self.exited is not None:
            raise SessionError(f"ngspice has exited with status {self.exited}")
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        failed = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        printed = self.lines[start:]
        errors = [line for line in printed if line.startswith("Error") or "no such command" in line]
        if self.exited is not None or (failed or errors) and not stalled(printed):
            raise SessionError(f"ngspice failed on '{text}': " + " | ".join((errors or printed)[-5:]))
        return printed

    def close(self):
        if not self.log.closed:
            self.log.close()
