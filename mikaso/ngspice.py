# -----------------------------------------------------------------------------
# ngspice.py  one ngspice session through libngspice
# -----------------------------------------------------------------------------
# Searches alter parameters and reset inside one session, so the kit's models load once a sample
# and a mismatch sample keeps its draw across the search (design-review F9).
import ctypes
import ctypes.util
import os
import subprocess
from pathlib import Path


class NgspiceError(RuntimeError):
    """ngspice reported an error, could not be loaded, or a vector is missing."""


class _VecInfo(ctypes.Structure):
    _fields_ = [("vname", ctypes.c_char_p), ("vtype", ctypes.c_int), ("vflags", ctypes.c_short),
                ("vrealdata", ctypes.POINTER(ctypes.c_double)), ("vcompdata", ctypes.c_void_p),
                ("vlength", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# lines of ngspice's output that void a run (a failed .meas is not among them: callers check values)
_FATAL = ("error", "fatal", "timestep too small", "simulation(s) aborted", "unable to open",
          "no such command", "undefined parameter", "too few parameters", "too many parameters")


def _library():
    for name in (os.environ.get("NGSPICE_LIBRARY"), ctypes.util.find_library("ngspice"),
                 "/usr/local/lib/libngspice.so", "libngspice.so.0"):
        if not name:
            continue
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    raise NgspiceError("libngspice not found (set NGSPICE_LIBRARY)")


class Session:
    """Load a deck once; then alter parameters, reset and run it again.

    Only one Session may exist in a process: libngspice holds one global simulator.
    """
    _lib = None

    def __init__(self, deck_text, log=None):
        if Session._lib is not None:
            raise NgspiceError("one ngspice session per process")
        self.lib = _library()
        Session._lib = self.lib
        self.lines = []
        self.log = open(log, "a") if log else None
        self.exited = False
        self._cb = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *a: 0), _EXIT(self._on_exit))
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, None, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.command("set num_threads=1")
        self._load_osdi()
        lines = [line.encode() for line in deck_text.splitlines()] + [b".end", None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        self.lines.clear()
        if self.lib.ngSpice_Circ(array) != 0:
            raise NgspiceError("the deck did not load:\n" + "\n".join(self.lines[-20:]))
        self._check("loading the deck")

    def _load_osdi(self):
        init = Path(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
        if os.environ.get("SPICE_USERINIT_DIR") and init.is_file():
            for line in init.read_text().splitlines():
                if line.strip().startswith("osdi"):
                    self.command(line.strip())
            return
        folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
        files = sorted(folder.glob("*.osdi"))
        if not files:
            raise NgspiceError(f"no OSDI models in {folder}")
        for path in files:
            self.command(f"osdi {path}")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def _check(self, what):
        bad = [line for line in self.lines
               if any(word in line.lower() for word in _FATAL) and "measure" not in line.lower()]
        if bad or self.exited:
            raise NgspiceError(f"ngspice failed while {what}: " + " | ".join(bad[:5]))

    def command(self, text):
        self.lines.clear()
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise NgspiceError(f"command refused: {text}")
        self._check(text)
        return list(self.lines)

    def alter(self, **params):
        for name, value in params.items():
            self.command(f"alterparam {name}={value!r}")
        self.command("reset")

    def run(self, analysis):
        """Run an analysis line such as 'tran 1n 3u' in a fresh plot."""
        self.command(analysis)

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.vrealdata or info.contents.vlength <= 0:
            raise NgspiceError(f"no vector {name}")
        n = info.contents.vlength
        return [info.contents.vrealdata[i] for i in range(n)]

    def measure(self, line):
        """Run a 'meas' command and return its value; a failed measure raises."""
        out = self.command(line)
        name = line.split()[2].lower()
        for text in out:
            parts = text.replace("=", " = ").split()
            if len(parts) >= 3 and parts[0].lower() == name and parts[1] == "=":
                try:
                    return float(parts[2])
                except ValueError:
                    break
        raise NgspiceError(f"measure failed: {line}")


# lines of a batch run's log that void it
_BATCH_FATAL = ("error", "timestep too small", "aborted", "fatal")


def run_batch(folder, deck_name):
    """`ngspice -b deck_name` in folder, its output in folder/<deck's stem>.log. Returns (exit
    status, the log's text, the run's resource usage); check_batch judges the first two."""
    folder = Path(folder)
    log_path = folder / (Path(deck_name).stem + ".log")
    with open(log_path, "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, wstatus, usage = os.wait4(proc.pid, 0)
    return os.waitstatus_to_exitcode(wstatus), log_path.read_text(errors="replace"), usage


def check_batch(folder, deck_name, status, text):
    """A batch run with a non-zero exit or an error line in its log raises NgspiceError."""
    bad = [line for line in text.splitlines() if any(w in line.lower() for w in _BATCH_FATAL)]
    if status != 0 or bad:
        log_path = Path(folder) / (Path(deck_name).stem + ".log")
        raise NgspiceError(f"{Path(folder).name}/{deck_name}: ngspice failed ({status}): {' | '.join(bad[:3])}; "
                           f"see {log_path}")
