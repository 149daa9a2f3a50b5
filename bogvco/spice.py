"""Running ngspice decks and reading their raw files."""

import os
import pathlib
import re
import resource
import shutil
import subprocess

import numpy as np


class BenchError(RuntimeError):
    """A simulation or measurement that could not give its figure."""


def kit_root():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise BenchError(f"kit not found at {root}")
    return root


def corner_from_env():
    """The corner that signoff set for a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDL"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddl": float(os.environ["SIGNOFF_VDDL"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def prepare_folder(folder):
    """A run folder with the kit's start-up file, one thread a run, and no transient operating point."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    # optran off: its fallback returns the state of a running ring at 10 us as the operating point
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\nset ngbehavior=hsa\noptran 1 1 1 0 10u 0\n")
    return folder


def run(deck_text, folder, name, tolerate=False, cpu=None, finished=None):
    """Run one deck in batch mode; any ngspice error is a failed bench.

    With tolerate, errors inside the run are left to the caller, who must read the log; a
    non-zero exit still fails, unless the log holds the line finished, which the deck echoes
    at the end of its control block (ngspice exits 1 after an analysis that failed, even when
    the control block ran to its end). With a dict as cpu, the run's own CPU minutes go in under
    its name, which holds when other runs go on beside it.
    """
    folder = prepare_folder(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent))
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if cpu is not None:
        cpu[name] = (usage.ru_utime + usage.ru_stime) / 60
    result = process
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if line.lower().startswith(("error", "fatal"))
                or "simulation(s) aborted" in line or "timestep too small" in line.lower()]
    completed = tolerate and finished is not None and finished in text.splitlines()
    if (result.returncode != 0 and not completed) or (problems and not tolerate):
        detail = problems[0] if problems else f"exit code {result.returncode}"
        raise BenchError(f"ngspice run {name} failed ({detail}); see {log}")
    return log


def fill(text, values, optional=None, source="deck"):
    """A deck with each %KEY% replaced. Every key of values must occur in the deck, keys of
    optional may, and no placeholder may be left over."""
    missing = [key for key in values if f"%{key}%" not in text]
    if missing:
        raise BenchError(f"{source} has no place for {', '.join(f'%{key}%' for key in sorted(missing))}")
    for key, value in {**(optional or {}), **values}.items():
        text = text.replace(f"%{key}%", str(value))
    left = sorted(set(re.findall(r"%[A-Z][A-Z0-9_]*%", text)))
    if left:
        raise BenchError(f"{source} left unfilled: {', '.join(left)}")
    return text


def cpu_minutes():
    """CPU time of this bench and every simulation that it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ASCII, as a list of dicts of arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no raw file {path}")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise BenchError(f"{path}: header cut off")
            line = data[position:end].decode("latin-1").rstrip("\r")
            position = end + 1
            if line.startswith("Variables:"):
                count = int(header["no. variables"])
                for _ in range(count):
                    end = data.find(b"\n", position)
                    fields = data[position:end].decode("latin-1").split()
                    position = end + 1
                    if len(fields) < 3:
                        raise BenchError(f"{path}: bad variable line {fields}")
                    names.append(fields[1].lower())
                continue
            if line.startswith(("Binary:", "Values:")):
                break
            if ":" in line:
                key, value = line.split(":", 1)
                header[key.strip().lower()] = value.strip()
        try:
            count = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"{path}: garbled header ({error})") from None
        complex_values = "complex" in header.get("flags", "")
        width = 2 if complex_values else 1
        if line.startswith("Binary:"):
            size = points * count * width * 8
            if position + size > len(data):
                raise BenchError(f"{path}: {points} points announced, file cut off")
            values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
            position += size
            values = values.reshape(points, count * width)
            if complex_values:
                values = values[:, 0::2] + 1j * values[:, 1::2]
        else:
            values, position = _ascii_values(data, position, points, count, complex_values, path)
        plots.append({name: values[:, index].copy() for index, name in enumerate(names)})
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise BenchError(f"{path}: no plot")
    return plots


def _ascii_values(data, position, points, count, complex_values, path):
    rows = np.zeros((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        for variable in range(count):
            end = data.find(b"\n", position)
            if end < 0:
                raise BenchError(f"{path}: values cut off")
            fields = data[position:end].decode("latin-1").split()
            position = end + 1
            if not fields:
                raise BenchError(f"{path}: empty value line")
            text = fields[-1]
            if complex_values:
                real, imaginary = text.split(",")
                rows[point, variable] = complex(float(real), float(imaginary))
            else:
                rows[point, variable] = float(text)
    return rows, position


def vector(plot, name):
    key = name.lower()
    if key not in plot:
        raise BenchError(f"vector {name} missing; have {sorted(plot)[:12]}")
    values = plot[key]
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError(f"vector {name} is empty or not finite")
    return values


def nodesets(plot, exclude=(), card=".nodeset"):
    """.nodeset (or .ic) lines for every node voltage of an operating point, to start later runs
    near it (or at it). Inner nodes of compact models, named with '#', are left out."""
    skip = {name.lower() for name in exclude}
    lines = []
    for key, values in plot.items():
        if not (key.startswith("v(") and key.endswith(")")):
            continue
        node = key[2:-1]
        if node in skip or "#" in node or values.size != 1 or not np.isfinite(values[0]):
            continue
        lines.append(f"{card} v({node})={values[0]:.6g}")
    if not lines:
        raise BenchError("operating point has no node voltages")
    return "\n".join(lines) + "\n"
