"""The project's one ngspice runner.

Every bench script and make target runs ngspice through this module. It

* gives the deck its corner: under signoff, the files named by $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
  standalone (make targets, development), a header built from the corner table in
  signoff/meetrix.limits.toml and the eight blocks' files in analog/;
* copies the kit cells a bench names (reference buffer, code drivers) out of the kit's SPICE netlist
  into the run folder, with device names that OSDI accepts;
* applies a study's overrides of the corner (make margins: the wire factor; the crossings: the
  temperature, supply or passives of another corner), standalone only;
* runs ngspice in batch mode, one thread, in the run folder, and fails loudly: a non-zero exit, an
  error or abort in the log, a missing or short raw file all raise SpiceError (ASAP7 runs can abort
  with exit code 0, so the log is always read);
* reads the binary raw file into numpy arrays.

It measures nothing: waveforms go to measure/.
"""
from __future__ import annotations

import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "pfd", "pump", "loop_filter", "regulator", "ring", "counter", "out_buffer"]
LIMITS = ROOT / "signoff" / "meetrix.limits.toml"
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_L.sp"
PROCESS_MODEL = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
R_FLOOR = 1.0  # ohm: least resistor kept in a kit cell copy

# Log lines that void a run. ngspice prints "Error" / "error:" for parse and measure failures,
# "Timestep too small" and "aborted" when the transient stops early.
_FATAL = re.compile(
    r"(^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|aborted|"
    r"could not find|unknown subckt|unknown model|no such vector|"
    r"doAnalyses:|fatal)",
    re.IGNORECASE | re.MULTILINE,
)
# "singular matrix" during the operating point is resolved by ngspice's gmin or source stepping,
# which then reports completion; a singular matrix that no completed stepping follows fails the run.
_SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
_STEPPED = re.compile(r"(gmin stepping completed|source stepping completed)", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A simulation that did not run to its end, or whose output can't be read."""


# Overrides of the corner for the margins study and the crossings. A bench's --wire and --crossing
# options put them in the environment (so that every process the bench starts sees them); the
# header and corner_values apply them after the corner's own values. Under signoff the corner is
# signoff's alone, and an override there is an error.
OVERRIDE_ENV = "MEETRIX_OVERRIDE"
OVERRIDE_KEYS = ("temp", "vdd", "cscale", "rscale", "wire")
# The crossings of the specification's ranges that no corner holds: slow devices cold, fast devices
# hot at the low supply, and the passives against the devices. Each is built on one corner.
CROSSINGS = {
    "ss_cold": ("ss", {"temp": -40.0}),
    "ff_hot_lowv": ("ff", {"temp": 105.0, "vdd": 0.665}),
    "ss_passives_low": ("ss", {"cscale": 0.8, "rscale": 0.8}),
    "ff_passives_high": ("ff", {"cscale": 1.2, "rscale": 1.2}),
}


def overrides() -> dict[str, float]:
    """The overrides in force: {} when none. A garbled value is an error, never ignored."""
    text = os.environ.get(OVERRIDE_ENV, "").strip()
    if not text:
        return {}
    if os.environ.get("SIGNOFF_HEADER"):
        raise SpiceError(f"${OVERRIDE_ENV} is set ({text!r}) under signoff, whose corner can't be overridden")
    out: dict[str, float] = {}
    for item in text.split(","):
        key, sep, val = item.partition("=")
        key = key.strip()
        if not sep or key not in OVERRIDE_KEYS:
            raise SpiceError(f"${OVERRIDE_ENV}: {item!r} is not KEY=VALUE with KEY one of {OVERRIDE_KEYS}")
        try:
            out[key] = float(val)
        except ValueError:
            raise SpiceError(f"${OVERRIDE_ENV}: {item!r} has no number") from None
    return out


def override_tag() -> str:
    """A short name for the overrides in force, for run folders: '' when none."""
    o = overrides()
    return "_".join(f"{k}{o[k]:g}" for k in OVERRIDE_KEYS if k in o)


def add_override_args(parser, temp: bool = False) -> None:
    """The margins study's and the crossings' options, for a bench's argument parser; with temp,
    also --temp for a bench that has no temperature option of its own."""
    parser.add_argument("--wire", type=float, default=None,
                        help="wire-load multiplier instead of the corner's (make margins)")
    if temp:
        parser.add_argument("--temp", type=float, default=None,
                            help="temperature (C) instead of the corner's (the corner at the other end)")
        parser.set_defaults(temp_override=True)
    parser.add_argument("--crossing", default=None, choices=sorted(CROSSINGS),
                        help="a crossing of the ranges, built on --corner (make crossings)")


def apply_override_args(args) -> None:
    """Put a bench's --wire and --crossing into the environment; the crossing must be built on
    the bench's --corner."""
    o: dict[str, float] = {}
    if getattr(args, "crossing", None):
        base, values = CROSSINGS[args.crossing]
        if args.corner != base:
            raise SpiceError(f"crossing {args.crossing} is built on corner {base}, not {args.corner}")
        o.update(values)
    if getattr(args, "temp_override", False) and args.temp is not None:
        o["temp"] = float(args.temp)
    if getattr(args, "wire", None) is not None:
        if not args.wire > 0:
            raise SpiceError(f"--wire {args.wire}: the factor must be positive")
        o["wire"] = args.wire
    if o:
        os.environ[OVERRIDE_ENV] = ",".join(f"{k}={v:g}" for k, v in o.items())
        overrides()  # fails here under signoff


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set: the kit can't be found")
    return Path(root)


def corner_table() -> dict[str, dict]:
    """The corners of the locked limits file, by name."""
    if not LIMITS.exists():
        raise SpiceError(f"{LIMITS} is missing")
    with open(LIMITS, "rb") as f:
        data = tomllib.load(f)
    return {c["name"]: c for c in data["corner"]}


def header_text(corner: str = "tt", temp: float | None = None, **params: float) -> str:
    """The deck header: models, temperature and parameters.

    Under signoff the file $SIGNOFF_HEADER is used as it is (the corner is signoff's), and any
    override given here is appended after it. Standalone, the header is built from the corner table.
    """
    env = os.environ.get("SIGNOFF_HEADER")
    lines: list[str] = []
    if env:
        path = Path(env)
        if not path.exists():
            raise SpiceError(f"$SIGNOFF_HEADER names {path}, which does not exist")
        lines.append(f".include {path}")
        if temp is not None:
            lines.append(f".temp {temp}")
    else:
        table = corner_table()
        if corner not in table:
            raise SpiceError(f"unknown corner {corner!r}; the limits file has {sorted(table)}")
        c = table[corner]
        model = pdk_root() / "asap7" / "models" / "ngspice" / PROCESS_MODEL[c["process"]]
        lines += [
            f"* corner {corner} (standalone header from {LIMITS.name})",
            f".include {model}",
            ".option seed=1",
            f".temp {c['temp'] if temp is None else temp}",
            f".param vdd={c['vdd']}",
        ]
        for k, v in c.get("params", {}).items():
            lines.append(f".param {k}={v}")
    over = overrides()
    if over:
        lines.append(f"* overrides of the corner: {os.environ[OVERRIDE_ENV]}")
        if "temp" in over and temp is None:
            lines.append(f".temp {over['temp']:g}")
        lines += [f".param {k}={over[k]:g}" for k in OVERRIDE_KEYS if k in over and k != "temp"]
    for k, v in params.items():
        lines.append(f".param {k}={v}")
    return "\n".join(lines) + "\n"


def corner_values(corner: str = "tt") -> dict[str, float]:
    """vdd, temp and the corner's parameters, from signoff's environment or the corner table."""
    if os.environ.get("SIGNOFF_HEADER"):
        out = {"vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
        for k in ("cscale", "rscale", "wire", "avt"):
            out[k] = float(os.environ[f"SIGNOFF_{k.upper()}"])
        out["corner"] = os.environ.get("SIGNOFF_CORNER", corner)
        overrides()  # fails under signoff if one is set
        return out
    c = corner_table()[corner]
    out = {"vdd": float(c["vdd"]), "temp": float(c["temp"]), "corner": corner}
    out.update({k: float(v) for k, v in c.get("params", {}).items()})
    out.update(overrides())
    return out


def netlist_text(blocks: list[str] | None = None) -> str:
    """The blocks' subcircuits: $SIGNOFF_NETLIST under signoff, else analog/<block>.sp."""
    env = os.environ.get("SIGNOFF_NETLIST")
    if env:
        path = Path(env)
        if not path.exists():
            raise SpiceError(f"$SIGNOFF_NETLIST names {path}, which does not exist")
        return f".include {path}\n"
    out = []
    for b in blocks or BLOCKS:
        p = ROOT / "analog" / f"{b}.sp"
        if not p.exists():
            raise SpiceError(f"block file {p} is missing")
        out.append(f".include {p}")
    return "\n".join(out) + "\n"


def block_text(block: str) -> str:
    """One block's subcircuit text, from $SIGNOFF_NETLIST or analog/<block>.sp."""
    env = os.environ.get("SIGNOFF_NETLIST")
    path = Path(env) if env else ROOT / "analog" / f"{block}.sp"
    if not path.exists():
        raise SpiceError(f"{path} is missing")
    m = re.search(rf"^\.subckt\s+{block}\b.*?^\.ends\b[^\n]*$", path.read_text(),
                  re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise SpiceError(f"subcircuit {block} not found in {path}")
    return m.group(0) + "\n"


def netlist_text_except(exclude: list[str], rundir: Path) -> str:
    """The blocks' subcircuits without those named in exclude, for a deck that brings its own.

    Standalone, the other blocks' files are included; under signoff, a copy of $SIGNOFF_NETLIST
    with each excluded subcircuit cut out is written to rundir/blocks.sp and included.
    """
    unknown = set(exclude) - set(BLOCKS)
    if unknown:
        raise SpiceError(f"not blocks of the design: {sorted(unknown)}")
    env = os.environ.get("SIGNOFF_NETLIST")
    if not env:
        return netlist_text([b for b in BLOCKS if b not in exclude])
    path = Path(env)
    if not path.exists():
        raise SpiceError(f"$SIGNOFF_NETLIST names {path}, which does not exist")
    text = path.read_text()
    for name in exclude:
        pattern = rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?"
        text, cut = re.subn(pattern, "", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if cut != 1:
            raise SpiceError(f"subcircuit {name} found {cut} times in {path}")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    out = rundir.resolve() / "blocks.sp"
    out.write_text(text)
    return f".include {out}\n"


def kit_cells(names: list[str], rundir: Path) -> str:
    """Copy the named kit cells into rundir/kit_cells.sp and return an .include line for it.

    The kit's netlist names its devices M*; BSIM-CMG through OSDI needs instance names that start
    with N, and takes no W, so each device line is renamed and its W dropped. Extracted resistors
    below R_FLOOR are raised to it (see the comment below). Nothing else changes.
    """
    src = pdk_root() / KIT_NETLIST
    if not src.exists():
        raise SpiceError(f"kit netlist {src} is missing")
    wanted = set(names)
    found: dict[str, list[str]] = {}
    current: list[str] | None = None
    name = None
    with open(src) as f:
        for line in f:
            if current is None:
                if line.lower().startswith(".subckt "):
                    parts = line.split()
                    if parts[1] in wanted or parts[1].startswith("PM_") and parts[1].split("%")[0][3:] in wanted:
                        name = parts[1]
                        current = [line]
                continue
            current.append(line)
            if line.lower().startswith(".ends"):
                found[name] = current
                current = None
    missing = wanted - set(found)
    if missing:
        raise SpiceError(f"kit cells not found in {src}: {sorted(missing)}")
    out = []
    for cell_lines in found.values():
        for line in cell_lines:
            if re.match(r"^M\w*\s", line):
                line = "N" + line
                line = re.sub(r"\sW=\S+", "", line)
                line = re.sub(r"\$X=\S+|\$Y=\S+", "", line)
            elif re.match(r"^r\w*\s", line, re.IGNORECASE):
                # The extraction joins nodes with 10 uOhm and 30 mOhm resistors; beside the cells'
                # ohm-level wiring they only make the matrix stiff (Newton fails at sharp edges).
                # They are floored at R_FLOOR, which moves a cell's delay by femtoseconds.
                parts = line.split()
                if float(parts[3]) < R_FLOOR:
                    parts[3] = repr(R_FLOOR)
                    line = " ".join(parts) + "\n"
            out.append(line)
    path = Path(rundir).resolve() / "kit_cells.sp"
    path.write_text("".join(out))
    return f".include {path}\n"


def _write_spiceinit(rundir: Path) -> dict[str, str]:
    """Under signoff, its start-up folder is used; standalone, one is written into the run folder."""
    env = dict(os.environ)
    if env.get("SPICE_USERINIT_DIR") and (Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit").exists():
        return env
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise SpiceError(f"{osdi} is missing")
    init = rundir / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" f"osdi {osdi}\n"
    )
    env["SPICE_USERINIT_DIR"] = str(init)
    return env


def run(deck: str, rundir: Path | str, name: str = "run", expect_raw: bool = True,
        tstop: float | None = None) -> dict[str, np.ndarray] | None:
    """Run one deck in rundir and return its raw vectors (or None when expect_raw is False).

    The deck must write its vectors with `write <name>.raw ...` under `set filetype=binary`.
    tstop, when given, is the end time the raw file must reach.
    """
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    deck_path = rundir / f"{name}.sp"
    log_path = rundir / f"{name}.log"
    raw_path = rundir / f"{name}.raw"
    if raw_path.exists():
        raw_path.unlink()
    deck_path.write_text(deck)
    env = _write_spiceinit(rundir)
    try:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=rundir, env=env,
                              capture_output=True, text=True)
    except FileNotFoundError as exc:
        raise SpiceError("ngspice is not on PATH") from exc
    log = proc.stdout + proc.stderr
    log_path.write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode}; see {log_path}")
    bad = [m.group(0) for m in _FATAL.finditer(log)]
    if bad:
        line = next(l for l in log.splitlines() if _FATAL.search(l))
        raise SpiceError(f"ngspice reported '{line.strip()}'; see {log_path}")
    for m in _SINGULAR.finditer(log):
        if not _STEPPED.search(log, m.end()):
            line = log[log.rfind("\n", 0, m.start()) + 1:log.find("\n", m.end())]
            raise SpiceError(f"ngspice reported '{line.strip()}' and no stepping resolved it; see {log_path}")
    if not expect_raw:
        return None
    if not raw_path.exists():
        raise SpiceError(f"{raw_path} was not written; see {log_path}")
    data = read_raw(raw_path)
    if tstop is not None:
        t = data.get("time")
        if t is None or t[-1] < tstop * (1 - 1e-6):
            end = None if t is None else t[-1]
            raise SpiceError(f"{raw_path} ends at {end}, before {tstop}; see {log_path}")
    return data


def log_values(rundir: Path | str, name: str = "run") -> dict[str, float]:
    """'name = number' lines that the deck printed (print, echo, meas)."""
    text = (Path(rundir) / f"{name}.log").read_text()
    out: dict[str, float] = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            continue
    return out


def read_raw(path: Path | str) -> dict[str, np.ndarray]:
    """Read an ngspice raw file (binary or ascii, real or complex) into {vector name: array}."""
    path = Path(path)
    blob = path.read_bytes()
    header_end = None
    for marker in (b"Binary:\n", b"Values:\n"):
        i = blob.find(marker)
        if i >= 0:
            header_end = (i + len(marker), marker)
            break
    if header_end is None:
        raise SpiceError(f"{path}: no Binary: or Values: section")
    start, marker = header_end
    header = blob[:start].decode("latin-1").splitlines()
    nvars = npoints = None
    complex_data = False
    names: list[str] = []
    in_vars = False
    for line in header:
        low = line.lower()
        if low.startswith("flags:"):
            complex_data = "complex" in low
        elif low.startswith("no. variables:"):
            nvars = int(line.split(":")[1])
        elif low.startswith("no. points:"):
            npoints = int(line.split(":")[1])
        elif low.startswith("variables:"):
            in_vars = True
        elif low.startswith(("binary:", "values:")):
            in_vars = False
        elif in_vars and line.strip():
            parts = line.split()
            names.append(parts[1].lower())
    if nvars is None or npoints is None or len(names) != nvars:
        raise SpiceError(f"{path}: garbled header")
    if marker == b"Binary:\n":
        dtype = np.complex128 if complex_data else np.float64
        arr = np.frombuffer(blob[start:], dtype=dtype)
        if arr.size < nvars * npoints:
            # ngspice writes the point count when it starts; a stopped run leaves fewer points.
            npoints = arr.size // nvars
        arr = arr[: nvars * npoints].reshape(npoints, nvars)
    else:
        tokens = blob[start:].decode("latin-1").split()
        vals = []
        i = 0
        while i < len(tokens):
            i += 1  # point index
            row = []
            for _ in range(nvars):
                tok = tokens[i]
                if complex_data:
                    re_, im = tok.split(",")
                    row.append(complex(float(re_), float(im)))
                else:
                    row.append(float(tok))
                i += 1
            vals.append(row)
        arr = np.array(vals)
    out = {n: (arr[:, k].real.copy() if (n == "time" or n == "frequency") and not complex_data else arr[:, k].copy())
           for k, n in enumerate(names)}
    if "frequency" in out and complex_data:
        out["frequency"] = out["frequency"].real
    return out


def rundir_for(bench: str) -> Path:
    """The run folder: signoff's $SIGNOFF_DIR, else build/<bench>/ in the project (with the
    overrides' tag, build/<bench>_<tag>/)."""
    env = os.environ.get("SIGNOFF_DIR")
    if env:
        return Path(env)
    tag = override_tag()
    d = ROOT / "build" / (f"{bench}_{tag}" if tag else bench)
    d.mkdir(parents=True, exist_ok=True)
    return d


def core_min() -> float:
    """Processor minutes of this bench so far: its own and those of every child it has waited for
    (the ngspice runs, and their children), user and system time; printed as core_min beside the
    bench's wall time."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60.0
