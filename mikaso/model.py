# ---------------------------------------------------------------------------
# model.py  runner of the real-number model in Icarus
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_pkg.sv", ROOT / "rtl" / "sar_ctrl.sv",
           ROOT / "model" / "mikaso_model.sv", ROOT / "benches" / "model_tb.sv"]
N = 10
KEYS = (["vdda", "g_p", "g_n"] + [f"s_p{i}" for i in range(N)] + [f"s_n{i}" for i in range(N)]
        + ["off_trim_mv", "aux_pos_mv", "aux_neg_mv", "gain_ns_per_mv", "noise_mv", "ktc_mv",
           "droop_mv_per_us", "valid_ns"])
IDEAL_VALID_NS = 150.0    # well inside the 417 ns window


class ModelError(RuntimeError):
    """The model could not be built or run, or its output is missing or garbled."""


def band(tap, pkg=ROOT / "rtl" / "sar_pkg.sv"):
    """(A, B) in LSB for a tap, read from sar_pkg's band_a and band_b."""
    text = Path(pkg).read_text()
    edges = []
    for name in ("band_a", "band_b"):
        body = re.search(rf"function\s+automatic\s+logic\s*\[[^\]]*\]\s*{name}\s*\((.*?)endfunction", text, re.S)
        if not body:
            raise ModelError(f"{pkg}: no function {name}")
        table = {}
        for sel, value in re.findall(r"^\s*(2'b[01]{2}|default)\s*:\s*return\s+\d+'d(\d+)\s*;", body.group(1), re.M):
            table[sel] = int(value)
        key = f"2'b{tap:02b}"
        if key in table:
            edges.append(table[key])
        elif "default" in table:
            edges.append(table["default"])
        else:
            raise ModelError(f"{pkg}: {name} has no entry for TAP = {tap}")
    return tuple(edges)


def ideal_params(vdda, k, tap):
    """Parameters of an ideal converter, under which a mid-bin input converts exactly.

    The DAC is exactly binary, there is no offset, noise, kT/C or droop, and the auxiliary flips
    sit in the middle of the tap's band.
    """
    if tap not in (0, 1, 2, 3):
        raise ValueError(f"tap {tap} is not 0..3")
    a, b = band(tap)
    lsb_mv = 2e3 * vdda / 1024
    params = {"vdda": vdda, "g_p": k, "g_n": k}
    for i in range(N):
        params[f"s_p{i}"] = k * vdda * 2 ** i / 1024
        params[f"s_n{i}"] = k * vdda * 2 ** i / 1024
    aux = (a + b / 2) * k * lsb_mv
    params.update(off_trim_mv=0.0, aux_pos_mv=aux, aux_neg_mv=-aux, gain_ns_per_mv=1.0,
                  noise_mv=0.0, ktc_mv=0.0, droop_mv_per_us=0.0, valid_ns=IDEAL_VALID_NS)
    return params


def write_params(params, path, header=""):
    """One "name value" line for every key of KEYS, and no other key."""
    missing = [key for key in KEYS if key not in params]
    unknown = [key for key in params if key not in KEYS]
    if missing or unknown:
        raise ModelError(f"parameters: missing {missing}, unknown {unknown}")
    lines = [f"# {row}" for row in header.splitlines()]
    lines += [f"{key} {float(params[key])!r}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


# the model's own number syntax: [+-]digits[.digits][(e|E)[+-]digits], a leading digit or fraction
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def read_params(path):
    """A parameter file read as the model reads it, raising on any line the model refuses."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in KEYS or words[0] in params or not NUMBER.fullmatch(words[1]):
            raise ModelError(f"{path} line {number}: {line!r}")
        params[words[0]] = float(words[1])
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ModelError(f"{path}: no {missing}")
    return params


def build(folder):
    """Compile the model's bench with Icarus, again only when a source is newer."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "model_tb.vvp"
    if vvp.exists() and all(src.stat().st_mtime <= vvp.stat().st_mtime for src in SOURCES):
        return vvp
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        vvp.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return vvp


def run(params, inputs, seed, tap, folder, params_file=None):
    """Convert [(vinp, vinn), ...] in volts to [(code, ncomp, ninv, flag), ...].

    params is written to folder/model.params unless params_file names a file to use as it is.
    """
    folder = Path(folder)
    vvp = build(folder)
    if not inputs:
        raise ModelError("no inputs")
    if params_file is None:
        params_file = folder / "model.params"
        write_params(params, params_file)
    stim = folder / "model.stim"
    out = folder / "model.out"
    stim.write_text("".join(f"{float(vp)!r} {float(vn)!r}\n" for vp, vn in inputs))
    out.unlink(missing_ok=True)
    command = ["vvp", "-n", str(vvp), f"+params={params_file}", f"+seed={int(seed)}",
               f"+tap={int(tap)}", f"+stim={stim}", f"+out={out}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / "model.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log.upper():
        raise ModelError(f"the model's run failed (exit {result.returncode}):\n{log}")
    if not out.exists():
        raise ModelError(f"the model wrote no {out}:\n{log}")
    codes = []
    for number, line in enumerate(out.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 4 or not all(w.isdigit() for w in words) or words[3] not in ("0", "1"):
            raise ModelError(f"{out} line {number} garbled: {line!r}")
        codes.append(tuple(int(w) for w in words))
    if len(codes) != len(inputs):
        raise ModelError(f"{len(codes)} conversions for {len(inputs)} inputs")
    return codes
