"""Datasheet figures from the build folder of one signoff run.

python3 -m bogvco.datasheet BUILD_FOLDER COMMIT writes doc/datasheet_figures.rst, which
doc/datasheet.rst includes part by part.
"""

import argparse
import fnmatch
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "datasheet_figures.rst"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
COMMAND = re.compile(r"-c '(.*)'\s*$")

# short names and runs of the rows; a row missing here is shown by its own description
TITLES = {
    "band_cover_low": ("Lowest frequency of the band cover, C from 0.1 to 0.9", "osc bench"),
    "band_cover_high": ("Highest frequency of the band cover, C from 0.1 to 0.9", "osc bench"),
    "band_overlap": ("Smallest overlap of adjacent bands", "osc bench"),
    "td_fit": ("Largest error of the Td fit in a band", "osc bench"),
    "static_phase_error": ("Static phase error, untrimmed, fixed-seed mismatch", "pump bench, one run a sample"),
    "no_runt": ("Narrowest output pulse through enable, disable and loss of reference",
                "output bench, buffer clocked by the ring"),
    "power": ("Power from both supplies at 3.0 GHz, 50 ohm per side", "power bench, whole PLL locked"),
    "loop_bandwidth": ("Loop bandwidth, every band and N that can lock",
                       "model bench, loop gain with the oscillator gain measured at each lock point"),
    "phase_margin": ("Phase margin, every band and N that can lock", "model bench, loop gain"),
    "jitter": ("Random jitter 10 kHz to 20 MHz, worst of C of 0.1, 0.5 and 0.9",
               "model bench, noise budget, estimate from .noise and the impulse sensitivity function"),
    "jitter_stretch": ("Random jitter 10 kHz to 20 MHz, stretch",
                       "model bench, noise budget, estimate from .noise and the impulse sensitivity function"),
    "ref_spur": ("Reference spur", "model bench, pump ripple in lock with the measured oscillator gain"),
    "cold_start": ("Cold start to lock, worst of reset at N = 24 and restart at 20, 22, 26 and 28",
                   "model bench, behavioural loop with the logic"),
    "lor_flag": ("Last reference edge to the loss-of-reference flag", "model bench, behavioural loop with the logic"),
    "holdover": ("Output frequency error from the flag to 2 us after it", "model bench, behavioural loop with the logic"),
    "relock": ("Returning reference edge to the lock flag", "model bench, behavioural loop with the logic"),
    "lock_tt": ("Phase error over the last 20 reference cycles at N = 24, tt",
                "lock bench, settling run (oscillator and divider fitted) with the static offset of the ten "
                "transistor cycles"),
    "lock_corners": ("Phase error over the last 20 reference cycles at N = 24",
                     "lock bench, settling run (oscillator and divider fitted) with the static offset of the ten "
                     "transistor cycles"),
    "lock_count": ("Oscillator cycles per reference cycle less N, 10 cycles in lock",
                   "lock bench, ten cycles on transistors"),
    "lock_correction": ("Correction of a 1 ns phase error over 10 reference cycles",
                        "lock bench, ten cycles on transistors"),
    "model_agreement": ("Model against transistors, largest difference of the phase-step responses",
                        "lock bench, behavioural loop against the ten transistor cycles"),
    "logic_bench": ("Failed checks of the logic bench", "logic bench, Verilator around its per-slot loop model"),
    "logic_cases": ("Checks run by the logic bench", "logic bench"),
    "logic_reset": ("Outputs unknown after reset", "logic bench, Icarus reset test"),
    "bringup": ("Failed checks of the C bring-up code", "bringup bench, C by DPI-C against the model"),
    "logic_routed": ("Violations after detailed routing of the logic", "flow bench, OpenROAD stock flow"),
    "logic_setup_slack": ("Worst setup slack, slow and fast corners, 5 % derate", "flow bench, OpenROAD stock flow"),
    "logic_hold_slack": ("Worst hold slack, slow and fast corners, 5 % derate", "flow bench, OpenROAD stock flow"),
    "ring_top": ("Drawn ring at band 7 and C = 0.1", "ring bench, ring and combiner alone"),
    "detector_hold_trip": ("Hold trip, reference lag at N = 24", "detector bench"),
    "detector_pump_stop": ("Pump stop after the divided edge of a missing reference edge", "detector bench"),
    "detector_wide_dn": ("Long-pulse report, reference lag", "detector bench"),
    "detector_wide_up": ("Long-pulse report, divided-clock lag", "detector bench"),
    "detector_wide_below_hold": ("Hold trip less the larger long-pulse lag", "detector bench"),
    "filter_resistance": ("Loop filter zero resistor", "filter bench"),
    "filter_zero": ("Loop filter zero", "filter bench"),
    "filter_cap_ratio": ("Loop filter C1/C2", "filter bench"),
}

# benches whose figures come from a model rather than from a netlist
MODEL_BENCHES = {"model": "model", "logic": "RTL", "bringup": "model", "flow": "routed logic"}

# figures without a row that the datasheet quotes: bench, printed name, title, unit
OPERATING = [
    ("osc", "vmid_v", "Converter reference vmid", "V"),
    ("lock", "band", "Band at lock, N = 24", "band"),
    ("lock", "vctrl_lock_v", "Control voltage at lock, N = 24", "V"),
    ("lock", "kvco_ghz_per_v", "Oscillator gain at the lock point, N = 24", "GHz/V"),
    ("lock", "static_offset_ps", "Static offset of the pump in the loop", "ps"),
    ("detector", "pulse_ns", "In-lock UP and DN pulse", "ns"),
    ("detector", "pump_on_ua", "Pump current at code 4", "uA"),
    ("filter", "r_kohm", "Loop filter R", "kohm"),
    ("filter", "c1_pf", "Loop filter C1", "pF"),
    ("filter", "c2_pf", "Loop filter C2", "pF"),
    ("output", "ring_ghz", "Ring frequency of the output bench", "GHz"),
]

POWER = [
    ("power_outbuf_mw", "Output buffer with its 50 ohm loads"),
    ("power_ring_mw", "Ring and combiner"),
    ("power_divider_mw", "Divider chain"),
    ("power_tap_mw", "Tap buffer"),
    ("power_dac_mw", "Band DAC"),
    ("power_bias_mw", "Bias"),
    ("power_detector_pump_mw", "Detector and pump"),
    ("power_converter_mw", "Converter"),
    ("power_logic_mw", "Logic stand-in"),
    ("total_mw", "Total"),
]

JITTER_SOURCES = ("ring", "combiner", "converter", "dac", "vmid", "pump", "filter", "reference", "detector",
                  "divider")
WEIGHTS = (("c01", "0.1"), ("c05", "0.5"), ("c09", "0.9"))

PLOTS = [
    ("tuning_tt.png", "Tuning curves at tt, frequency against vctrl in every band (osc bench at tt, schematic, "
     "CI run of commit {commit}, drawn by ``python3 -m bogvco.plots --plots tuning``). Each band shows its three "
     "measured points at C near 0.1, 0.5 and 0.9, joined by straight lines, with the measured slope df/dV drawn "
     "through each point. The shaded span is 2.4 to 3.6 GHz.", None),
    ("lock_tt.png", "Lock transient at tt, N = 24, schematic, from an earlier run of the lock bench at tt than "
     "the CI run of the tables.", None),
    ("cold_start_tt.png", "Cold start at tt, N = 24, model, from an earlier starts run of the model bench's "
     "behavioural loop at tt than the CI run of the tables.", None),
    ("phase_noise_ss.png", "Phase noise L(f) by source at ss at the worst C, model, an estimate from .noise and "
     "the impulse sensitivity function, from an earlier run of the model bench at ss than the CI run of the "
     "tables.", None),
    ("layout_ecl_inv.png", "Layout of the ring inverter ecl_inv, drawn by its Magic script and rendered with "
     "KLayout (``make layout-plots``).", "cell-layout"),
    ("layout_combiner.png", "Layout of the combiner, drawn by its Magic script and rendered with KLayout "
     "(``make layout-plots``).", "cell-layout"),
]


class DatasheetError(Exception):
    pass


def read_log(path):
    """Figures of one command.log as {name: [values in printed order]}.

    A line that starts with a name and an equals sign must carry one finite number. Other lines
    are the bench's prose and are passed over.
    """
    if not path.is_file():
        raise DatasheetError(f"missing log {path}")
    figures = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: garbled figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: figure {match[1]} is {match[2]}")
        figures.setdefault(match[1], []).append(value)
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def read_command(folder):
    path = folder / "command.log.cmd"
    if not path.is_file():
        raise DatasheetError(f"missing command line {path}")
    text = path.read_text().strip()
    match = COMMAND.search(text)
    return match[1] if match else text


def read_values(path):
    """Netlist of each row and corner in signoff's values table: {(row, corner): netlist}."""
    if not path.is_file():
        raise DatasheetError(f"missing values table {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header")
    kinds = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 5 or not fields[1].strip():
            raise DatasheetError(f"{path}: garbled line {line!r}")
        kinds.setdefault((fields[0], fields[1].split()[0]), fields[4])
    return kinds


def read_pending(path):
    """Rows of the pending list as (key, reason)."""
    if not path.is_file():
        raise DatasheetError(f"missing pending list {path}")
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{line_number}: pending row without a reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def pending_reason(pending, key):
    for pattern, reason in pending:
        if fnmatch.fnmatchcase(key, pattern) or pattern.startswith(key + "/"):
            return reason
    return None


def load_configuration(path, root):
    """Corners and rows of one configuration with its includes, which are paths from the
    project's root; rows of the file itself are the project's own."""
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows, settings = [], [], {}
    for include in includes:
        included = load_configuration(root / include, root)
        corners += included["corners"]
        rows += [dict(row, own=False) for row in included["rows"]]
        settings.update(included["settings"])
    corners += [corner["name"] for corner in data.get("corner", [])]
    settings.update({corner["name"]: corner for corner in data.get("corner", [])})
    rows += [dict(row, own=True) for row in data.get("spec", [])]
    return {"corners": corners, "rows": rows, "settings": settings}


def configurations(root):
    """Every configuration that a locked limits file names, from its own file where it exists."""
    signoff = root / "signoff"
    found = []
    for limits in sorted(signoff.glob("*.limits.toml")):
        name = limits.name[: -len(".limits.toml")]
        own = signoff / f"{name}.toml"
        configuration = load_configuration(own if own.is_file() else limits, root)
        if not own.is_file():
            configuration["rows"] = [dict(row, own=False) for row in configuration["rows"]]
        configuration["name"] = name
        found.append(configuration)
    if not found:
        raise DatasheetError(f"no limits files in {signoff}")
    return found


def sample_folders(bench_folder, corner, samples):
    if not samples:
        return [(bench_folder / corner, corner)]
    return [(bench_folder / f"{corner}_sample_{index}", f"{corner}, sample {index}")
            for index in range(1, samples + 1)]


def worst(values, low=None, high=None):
    """The value of (value, where) pairs nearest its limit: the greatest under a max, the least
    over a min, the least margin to either bound between both, the first of equals."""
    if not values:
        raise DatasheetError("no values to pick from")
    if low is not None and high is not None:
        return min(values, key=lambda item: min(item[0] - low, high - item[0]))
    if high is not None:
        return max(values, key=lambda item: item[0])
    if low is not None:
        return min(values, key=lambda item: item[0])
    raise DatasheetError("a worst needs a limit")


def escape(text):
    """Text from outside the generator made safe for reStructuredText inline markup."""
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def number(value):
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        text = "none"
    return text + (" (stretch)" if row.get("stretch") else "")


class Run:
    """One build folder: command logs, signoff's values table and report."""

    def __init__(self, build, pending):
        self.build = pathlib.Path(build)
        if not self.build.is_dir():
            raise DatasheetError(f"no build folder {self.build}")
        self.pending = pending
        self.logs = {}
        self.netlists = {}
        self.reports = {}

    def report(self, configuration):
        if configuration not in self.reports:
            path = self.build / configuration / "report.json"
            if not path.is_file():
                self.reports[configuration] = None
            else:
                try:
                    self.reports[configuration] = json.loads(path.read_text())
                except json.JSONDecodeError as error:
                    raise DatasheetError(f"{path}: {error}") from None
        return self.reports[configuration]

    def log(self, folder):
        if folder not in self.logs:
            self.logs[folder] = read_log(folder / "command.log")
        return self.logs[folder]

    def netlist(self, configuration, row, corner):
        """The netlist that signoff names for a row at a corner in its values table."""
        if configuration not in self.netlists:
            self.netlists[configuration] = read_values(self.build / configuration / "spec" / "values.csv")
        kinds = self.netlists[configuration]
        if (row, corner) not in kinds:
            raise DatasheetError(f"values table of {configuration} has no {row} at {corner}")
        return kinds[(row, corner)]

    def not_run_reason(self, configuration, row):
        """Why a row has no figure: its pending row, else what signoff reported."""
        reason = pending_reason(self.pending, f"{configuration}:spec:{row}")
        if reason:
            return reason
        report = self.report(configuration)
        if report:
            for item in report.get("checks", {}).get("spec", {}).get("items", []):
                if item.get("name") == row and item.get("text"):
                    return item["text"]
        raise DatasheetError(f"{configuration}:spec:{row} has no figure in the run and no reason on the pending list")

    def row(self, configuration, row):
        """Values at each corner of one row, with the run's words for a gap."""
        bench, name = row["figure"].split(".", 1)
        corners = row.get("corners") or configuration["corners"]
        result = {"values": {}, "missing": None, "source": None}
        bench_folder = self.build / configuration["name"] / "spec" / bench
        if not bench_folder.is_dir():
            result["missing"] = self.not_run_reason(configuration["name"], row["name"])
            return result
        kinds = set()
        for corner in corners:
            values = []
            for folder, where in sample_folders(bench_folder, corner, row.get("samples")):
                if not folder.is_dir():
                    raise DatasheetError(f"missing run folder {folder}")
                printed = self.log(folder).get(name)
                if printed is None:
                    reason = pending_reason(self.pending, f"{configuration['name']}:spec:{row['name']}")
                    if not reason:
                        raise DatasheetError(f"{folder / 'command.log'} has no {name}")
                    result["missing"] = reason
                    values = []
                    break
                values += [(value, where) for value in printed]
            if values:
                result["values"][corner] = values
                kinds.add(MODEL_BENCHES.get(bench) or self.netlist(configuration["name"], row["name"], corner))
        result["source"] = ", ".join(sorted(kinds)) if kinds else None
        return result

    def figure(self, configuration, bench, name, corner):
        """Every value of one printed figure at a corner, or None where the bench did not run."""
        folder = self.build / configuration / "spec" / bench
        if not folder.is_dir():
            return None
        if not (folder / corner).is_dir():
            return None
        values = self.log(folder / corner).get(name)
        if values is None:
            raise DatasheetError(f"{folder / corner / 'command.log'} has no {name}")
        return values

    def benches(self, configuration):
        """Run folders of every bench of a configuration: {bench: [(corner, folder)]}."""
        spec = self.build / configuration / "spec"
        found = {}
        if not spec.is_dir():
            return found
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            found[bench.name] = sorted((folder.name, folder) for folder in bench.iterdir() if folder.is_dir())
        return found


def corner_cell(values, row):
    """The figure of one corner: the worst, or the span where the row has two bounds."""
    low, high = row.get("min"), row.get("max")
    numbers = [value for value, _ in values]
    if (low is None) != (high is None):
        return number(worst(values, low, high)[0])
    if min(numbers) == max(numbers):
        return number(numbers[0])
    return f"{number(min(numbers))} to {number(max(numbers))}"


def worst_cell(by_corner, row):
    values = [(value, where) for corner in by_corner for value, where in by_corner[corner]]
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "no limit"
    value, where = worst(values, low, high)
    return f"{number(value)} ({where})"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return lines


def corner_table(configuration):
    rows = []
    for name in configuration["corners"]:
        corner = configuration["settings"][name]
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        supply = corner.get("params", {}).get("vddl")
        rows.append([name, corner.get("process", ""), number(corner["vdd"]),
                     "none" if supply is None else number(supply), number(corner["temp"]), passives])
    lines = [".. begin corners", ""]
    lines += list_table(["Corner", "Process", "vcc (V)", "vddl (V)", "Temperature (C)", "Passives and HBT"], rows)
    lines += ["", ".. end corners", ""]
    return lines


def row_tables(run, configurations_found):
    """Rows of the specification and the project's own rows, one table each."""
    corners = configurations_found[0]["corners"]
    header = ["Parameter (unit)", "Limit"] + corners + ["Worst", "From", "Run"]
    specification, own, narrowed = [], [], {}
    for configuration in configurations_found:
        if configuration["corners"] != corners:
            raise DatasheetError(f"configuration {configuration['name']} has corners {configuration['corners']}")
        for row in configuration["rows"]:
            title, words = TITLES.get(row["name"], (row.get("about", row["name"]), row["figure"].split(".")[0]))
            result = run.row(configuration, row)
            cells = []
            for corner in corners:
                if corner not in (row.get("corners") or corners):
                    cells.append(f"{', '.join(row['corners'])} only")
                elif corner in result["values"]:
                    cells.append(corner_cell(result["values"][corner], row))
                else:
                    cells.append("not run")
            worst_text = worst_cell(result["values"], row) if result["values"] else "not run"
            if result["missing"]:
                words += f", not run ({result['missing']})"
            unit = f" ({row['unit']})" if row.get("unit") else ""
            line = [escape(title + unit), limit_text(row)] + cells + [worst_text, escape(result["source"] or "none"),
                                                                      escape(words)]
            (own if row["own"] else specification).append(line)
            if row.get("corners") and row.get("reason"):
                narrowed.setdefault((", ".join(row["corners"]), row["reason"]), []).append(title)
    widths = [22, 9] + [7] * len(corners) + [9, 7, 25]
    lines = [".. begin rows", ""]
    lines += list_table(header, specification, widths) + [""]
    if narrowed:
        lines += ["These rows are held at fewer corners.", ""]
        lines += [f"* {escape('; '.join(titles))}: at {where} only, because {escape(reason)}."
                  for (where, reason), titles in narrowed.items()]
        lines += [""]
    lines += [".. end rows", "", ".. begin own rows", ""]
    lines += list_table(header, own, widths) + ["", ".. end own rows", ""]
    return lines


def figure_cells(run, bench, name, corners, pick=None):
    cells = []
    for corner in corners:
        values = run.figure("bogvco", bench, name, corner)
        if values is None:
            cells.append("not run")
        elif pick:
            cells.append(number(pick(values)))
        elif min(values) == max(values):
            cells.append(number(values[0]))
        else:
            cells.append(f"{number(min(values))} to {number(max(values))}")
    return cells


def operating_table(run, corners):
    rows = [[title, unit] + figure_cells(run, bench, name, corners) + [f"{bench} bench, {name}"]
            for bench, name, title, unit in OPERATING]
    lines = [".. begin operating", ""]
    lines += list_table(["Figure", "Unit"] + corners + ["Printed as"], rows) + ["", ".. end operating", ""]
    return lines


def power_table(run):
    rows = [[title] + figure_cells(run, "power", name, ["tt"]) for name, title in POWER]
    lines = [".. begin power", ""]
    lines += list_table(["Block", "Power at tt (mW)"], rows) + ["", ".. end power", ""]
    return lines


def jitter_table(run, corners):
    rows = []
    for source in JITTER_SOURCES:
        row = [source]
        for corner in corners:
            parts = []
            for key, _ in WEIGHTS:
                values = run.figure("bogvco", "model", f"jitter_{source}_{key}_ps", corner)
                parts.append("not run" if values is None else number(values[0]))
            row.append(", ".join(parts))
        rows.append(row)
    points = [("band, N", ("band", "n"), lambda values: ", ".join(f"{value:.0f}" for value in values)),
              ("C", ("c",), lambda values: number(values[0])),
              ("offset from N x 125 MHz (%)", ("offset_pct",), lambda values: number(values[0]))]
    for title, names, text in points:
        row = [title]
        for corner in corners:
            parts = []
            for key, _ in WEIGHTS:
                values = [run.figure("bogvco", "model", f"jitter_{key}_{name}", corner) for name in names]
                if any(value is None for value in values):
                    parts.append("not run")
                    continue
                if any(len(value) != 1 for value in values):
                    raise DatasheetError(f"model bench at {corner} printed jitter_{key} point figures more than once")
                parts.append(text([value[0] for value in values]))
            row.append("; ".join(parts) if title == "band, N" else ", ".join(parts))
        rows.append(row)
    total = ["total (root sum of squares)"]
    for corner in corners:
        values = run.figure("bogvco", "model", "jitter_ps", corner)
        if values is None:
            total.append("not run")
        elif len(values) != len(WEIGHTS):
            raise DatasheetError(f"model bench at {corner} printed {len(values)} jitter_ps figures, not {len(WEIGHTS)}")
        else:
            total.append(", ".join(number(value) for value in values))
    rows.append(total)
    lines = [".. begin jitter", ""]
    lines += list_table(["Source (ps rms at C of 0.1, 0.5, 0.9)"] + corners, rows) + ["", ".. end jitter", ""]
    return lines


def long_outage(figures):
    """Index of the outage whose gate lead was measured, the one that outlasts the gate's 3 us."""
    leads = [int(match[1]) for name in figures if (match := re.fullmatch(r"stop(\d+)_gate_lead_ns", name))]
    if len(leads) != 1:
        raise DatasheetError(f"model bench printed {len(leads)} gate leads, not one")
    return leads[0]


def timing_table(run, corners):
    names = [("start_n24_us", "Reset release to lock, N = 24", "us")] + [
        (f"start_n{ratio}_us", f"Restart to lock, N = {ratio}", "us") for ratio in (20, 22, 26, 28)]
    rows = [[title, unit] + figure_cells(run, "model", name, corners) for name, title, unit in names]
    flags, search_flag, short, long_relock, search_relock, leads = [], [], [], [], [], []
    for corner in corners:
        folder = run.build / "bogvco" / "spec" / "model" / corner
        if not folder.is_dir():
            for column in (flags, search_flag, short, long_relock, search_relock, leads):
                column.append("not run")
            continue
        figures = run.log(folder)
        index = long_outage(figures)
        stops = sorted({int(match[1]) for name in figures if (match := re.fullmatch(r"stop(\d+)_\w+", name))})
        flag_values = [figures[f"stop{stop}_flag_periods"][0] for stop in stops]
        short_values = [figures[f"stop{stop}_relock_us"][0] for stop in stops
                        if stop != index and f"stop{stop}_relock_us" in figures]
        if not flag_values or not short_values:
            raise DatasheetError(f"{folder / 'command.log'} has no outages")
        flags.append(number(max(flag_values)))
        short.append(number(max(short_values)))
        for column, name in ((search_flag, "search_flag_periods"), (long_relock, f"stop{index}_relock_us"),
                             (search_relock, "search_relock_us"), (leads, f"stop{index}_gate_lead_ns")):
            if name not in figures:
                raise DatasheetError(f"{folder / 'command.log'} has no {name}")
            column.append(number(figures[name][0]))
    rows += [
        ["Loss-of-reference flag, worst of the outages", "periods"] + flags,
        ["Loss-of-reference flag, stop during the band search", "periods"] + search_flag,
        ["Holdover error, worst of the outages", "%"] + figure_cells(run, "model", "holdover_error_pct", corners),
        ["Relock after a short outage, worst", "us"] + short,
        ["Relock after the long outage, from vmid", "us"] + long_relock,
        ["Relock after the outage during the search", "us"] + search_relock,
        ["Gate closed ahead of the vmid preset, long outage", "ns"] + leads,
    ]
    lines = [".. begin timing", ""]
    lines += list_table(["Case", "Unit"] + corners, rows) + ["", ".. end timing", ""]
    return lines


def runs_table(run, configurations_found):
    rows = []
    for configuration in configurations_found:
        order = configuration["corners"]
        for bench, folders in run.benches(configuration["name"]).items():
            cpu = {}
            for corner, folder in folders:
                base = corner.split("_sample_")[0]
                if base not in order:
                    raise DatasheetError(f"run folder {folder} is at no corner of {configuration['name']}")
                values = run.log(folder).get("cpu_min")
                if values is None:
                    raise DatasheetError(f"{folder / 'command.log'} has no cpu_min")
                cpu.setdefault(base, []).append(values[-1])
            cells = []
            for corner in sorted(cpu, key=order.index):
                text = f"{corner} {number(sum(cpu[corner]))}"
                if len(cpu[corner]) > 1:
                    text += f" ({len(cpu[corner])} samples)"
                cells.append(text)
            rows.append([bench, f"``{read_command(folders[0][1])}``", ", ".join(cells)])
    lines = [".. begin runs", ""]
    lines += list_table(["Bench", "Command", "CPU (min) at each corner"], rows, [12, 48, 40])
    lines += ["", ".. end runs", ""]
    return lines


def pending_table(pending, configurations_found):
    rows = [[f"``{key}``", escape(reason)] for key, reason in pending]
    lines = [".. begin pending", ""]
    lines += list_table(["Row", "Reason"], rows, [22, 78]) + [""]
    reach = [f"``{configuration['name']}:spec:{row['name']}``" for configuration in configurations_found
             for row in configuration["rows"] if row.get("out_of_reach")]
    if reach:
        lines += [f"Declared out of reach, with three recorded attempts each: {', '.join(reach)}.", ""]
    else:
        lines += ["No row is declared out of reach.", ""]
    lines += [".. end pending", ""]
    return lines


def plots_part(pending, commit, plots):
    lines = [".. begin plots", ""]
    for name, caption, key in PLOTS:
        if (plots / name).is_file():
            lines += [f".. figure:: plots/{name}", "", "   " + caption.format(commit=commit), ""]
        elif key:
            reason = pending_reason(pending, key)
            if not reason:
                raise DatasheetError(f"no plot {name} and no pending row {key}")
            lines += [f"The plot {name} is not drawn, because the pending row ``{key}`` stands ({escape(reason)}).", ""]
        else:
            raise DatasheetError(f"missing plot {plots / name}")
    lines += [".. end plots", ""]
    return lines


def verdict(run):
    report = run.report("bogvco")
    if report is None:
        raise DatasheetError(f"missing report {run.build / 'bogvco' / 'report.json'}")
    if "verdict" not in report:
        raise DatasheetError("report of bogvco has no verdict")
    return report["verdict"]


def write(build, commit, output=OUTPUT, root=ROOT):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"{commit!r} is not a commit")
    pending = read_pending(root / "signoff" / "pending")
    run = Run(build, pending)
    found = configurations(root)
    corners = found[0]["corners"]
    lines = [
        f".. Generated by python3 -m bogvco.datasheet from the build folder of the CI run of commit {commit}.",
        ".. Do not edit. Run the generator again on the build folder of a new run.",
        "",
        ".. begin header",
        "",
        f".. |commit| replace:: {commit}",
        f".. |verdict| replace:: SIGNOFF {escape(verdict(run))}",
        "",
        ".. end header",
        "",
    ]
    lines += corner_table(found[0])
    lines += row_tables(run, found)
    lines += operating_table(run, corners)
    lines += timing_table(run, corners)
    lines += jitter_table(run, corners)
    lines += power_table(run)
    lines += runs_table(run, found)
    lines += pending_table(pending, found)
    lines += plots_part(pending, commit, root / "doc" / "plots")
    text = "\n".join(lines).rstrip() + "\n"
    pathlib.Path(output).write_text(text)
    return text


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("build", type=pathlib.Path, help="signoff build folder of a CI run (build/signoff)")
    parser.add_argument("commit", help="commit that the run built")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    options = parser.parse_args(arguments)
    try:
        write(options.build, options.commit, options.output)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
