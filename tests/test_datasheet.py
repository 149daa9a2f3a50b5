import io
import pathlib
import shutil

import docutils.core
import pytest

from bogvco import datasheet
from bogvco.datasheet import DatasheetError

CASE = pathlib.Path(__file__).parent / "cases" / "datasheet"
PLOTS = ("tuning_tt.png", "lock_tt.png", "cold_start_tt.png", "phase_noise_ss.png")


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    (root / "doc" / "plots").mkdir(parents=True)
    for name in PLOTS:
        (root / "doc" / "plots" / name).write_bytes(b"")
    return root


def generate(root):
    output = root / "figures.rst"
    return datasheet.write(root / "run", "abc1234", output, root)


def tables(text):
    """Rows of every list-table in the text, as {first cell: [cells]} per begin marker."""
    found, part, row = {}, None, None
    for line in text.splitlines() + [""]:
        if line.startswith(".. begin "):
            part = line[len(".. begin "):]
            found[part] = {}
        elif line.startswith("   * - "):
            row = [line[7:]]
            found[part][row[0]] = row
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
        else:
            row = None
    return found


def rows(root):
    return tables(generate(root))


def swap(root, bench, first, second):
    folder = root / "run" / "bogvco" / "spec" / bench
    (folder / first).rename(folder / "swap")
    (folder / second).rename(folder / first)
    (folder / "swap").rename(folder / second)


def test_known_logs_give_known_cells(project):
    found = rows(project)
    cover = found["rows"]["Highest frequency of the band cover, C from 0.1 to 0.9 (GHz)"]
    assert cover[1:] == ["at least 3.6", "5.2", "4.05", "6.7", "4.05 (ss)", "schematic", "osc bench"]
    fit = found["rows"]["Largest error of the Td fit in a band (%)"]
    assert fit[2:6] == ["4.1", "4.6", "4.7", "4.7 (ff)"]
    power = found["rows"]["Power from both supplies at 3.0 GHz, 50 ohm per side (mW)"]
    assert power[2:6] == ["56.3", "tt only", "tt only", "56.3 (tt)"]
    hold = found["own rows"]["Hold trip, reference lag at N = 24 (ns)"]
    assert hold[1:6] == ["at least 1.1", "1.56", "1.97", "1.24", "1.24 (ff)"]
    assert found["operating"]["Converter reference vmid"][2:5] == ["1.498", "1.387", "1.553"]
    assert found["operating"]["Band at lock, N = 24"][2:5] == ["not run"] * 3
    assert found["power"]["Total"] == ["Total", "56.3"]
    assert found["runs"]["pump"][2] == "tt 1 (2 samples), ss 1 (2 samples), ff 1 (2 samples)"
    assert found["runs"]["osc"][1] == "``python3 -m bogvco.osc``"


def test_two_bounds_show_the_span_and_the_least_margin(project):
    phase = rows(project)["rows"]["Static phase error, untrimmed, fixed-seed mismatch (ps)"]
    assert phase[1:6] == ["-150 to 150", "-20 to 35", "-60 to 40", "-5 to 10", "-60 (ss, sample 2)"]


def test_worst_corner_follows_the_logs_in_either_order(project):
    swap(project, "osc", "tt", "ff")
    found = rows(project)
    fit = found["rows"]["Largest error of the Td fit in a band (%)"]
    assert fit[2:6] == ["4.7", "4.6", "4.1", "4.7 (tt)"]
    swap(project, "osc", "ss", "ff")
    cover = rows(project)["rows"]["Highest frequency of the band cover, C from 0.1 to 0.9 (GHz)"]
    assert cover[2:6] == ["6.7", "5.2", "4.05", "4.05 (ff)"]


def test_worst_sample_follows_the_logs_in_either_order(project):
    swap(project, "pump", "ss_sample_1", "ss_sample_2")
    phase = rows(project)["rows"]["Static phase error, untrimmed, fixed-seed mismatch (ps)"]
    assert phase[3] == "-60 to 40"
    assert phase[5] == "-60 (ss, sample 1)"


@pytest.mark.parametrize("values", [[(140.0, "a"), (-100.0, "b")], [(-100.0, "b"), (140.0, "a")]])
def test_worst_of_two_bounds_in_both_orders(values):
    assert datasheet.worst(values, -150, 150) == (140.0, "a")


@pytest.mark.parametrize("values", [[(3.0, "a"), (1.0, "b")], [(1.0, "b"), (3.0, "a")]])
def test_worst_of_one_bound_in_both_orders(values):
    assert datasheet.worst(values, low=0.5) == (1.0, "b")
    assert datasheet.worst(values, high=5.0) == (3.0, "a")


def test_rows_with_no_figure_say_not_run_and_why(project):
    found = rows(project)
    bringup = found["rows"]["Failed checks of the C bring-up code (checks)"]
    assert bringup[2:6] == ["not run", "tt only", "tt only", "not run"]
    assert bringup[-1].endswith("not run (C bring-up code not built yet)")
    ring = found["rows"]["Drawn ring at band 7 and C = 0.1 (GHz)"]
    assert ring[2:6] == ["not run"] * 4
    assert "ring and combiner not drawn yet" in ring[-1]


def test_a_row_not_run_needs_a_reason(project):
    pending = project / "signoff" / "pending"
    pending.write_text(pending.read_text().replace("ring:spec:ring_top", "ring:spec:other"))
    with pytest.raises(DatasheetError, match="ring_top"):
        generate(project)


def test_missing_log_fails(project):
    (project / "run" / "bogvco" / "spec" / "osc" / "ss" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="missing log"):
        generate(project)


def test_missing_corner_folder_fails(project):
    shutil.rmtree(project / "run" / "bogvco" / "spec" / "detector" / "ff")
    with pytest.raises(DatasheetError, match="missing run folder"):
        generate(project)


def test_missing_sample_fails(project):
    shutil.rmtree(project / "run" / "bogvco" / "spec" / "pump" / "tt_sample_2")
    with pytest.raises(DatasheetError, match="tt_sample_2"):
        generate(project)


@pytest.mark.parametrize("line", ["fit_error_pct = 4.1.2", "fit_error_pct = nan", "fit_error_pct =", "cpu_min = 3 min"])
def test_garbled_log_fails(project, line):
    log = project / "run" / "bogvco" / "spec" / "osc" / "tt" / "command.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(DatasheetError, match="command.log"):
        generate(project)


def test_log_without_the_figure_fails(project):
    log = project / "run" / "bogvco" / "spec" / "detector" / "ss" / "command.log"
    log.write_text(log.read_text().replace("hold_trip_ns", "hold_time_ns"))
    with pytest.raises(DatasheetError, match="hold_trip_ns"):
        generate(project)


def test_empty_log_fails(project):
    (project / "run" / "bogvco" / "spec" / "osc" / "tt" / "command.log").write_text("")
    with pytest.raises(DatasheetError, match="no figures"):
        generate(project)


def test_missing_netlist_in_the_values_table_fails(project):
    values = project / "run" / "bogvco" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("td_fit,ff")))
    with pytest.raises(DatasheetError, match="td_fit at ff"):
        generate(project)


def test_missing_report_fails(project):
    (project / "run" / "bogvco" / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report"):
        generate(project)


def test_missing_build_folder_fails(project):
    with pytest.raises(DatasheetError, match="no build folder"):
        datasheet.write(project / "none", "abc1234", project / "figures.rst", project)


def test_missing_plot_fails(project):
    (project / "doc" / "plots" / "lock_tt.png").unlink()
    with pytest.raises(DatasheetError, match="lock_tt.png"):
        generate(project)


def test_the_generated_file_names_its_run(project):
    text = generate(project)
    assert text.splitlines()[0] == (".. Generated by python3 -m bogvco.datasheet from the build folder of the CI "
                                    "run of commit abc1234.")
    assert ".. |verdict| replace:: SIGNOFF OPEN" in text
    assert ("The plot layout_ecl_inv.png is not drawn, because the pending row ``cell-layout`` stands (ring and "
            "combiner not drawn in Magic yet)." in text)


def test_main_fails_on_a_bad_folder(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "none"), "abc1234", "--output", str(tmp_path / "out.rst")]) == 1
    assert "no build folder" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


def test_escape_keeps_markup_out():
    assert datasheet.escape("a*b `c` |d| x_ y_z") == "a\\*b \\`c\\` \\|d\\| x\\_ y_z"


def model_log(flags, relocks, long_index=2):
    lines = [f"start_n{ratio}_us = {3.0 + ratio / 100}" for ratio in (24, 20, 22, 26, 28)]
    for index, (flag, relock) in enumerate(zip(flags, relocks)):
        lines.append(f"stop{index}_flag_periods = {flag}")
        lines.append(f"stop{index}_holdover_error_pct = 0.19")
        if relock is not None:
            lines.append(f"stop{index}_relock_us = {relock}")
        if index == long_index:
            lines.append(f"stop{index}_gate_lead_ns = 15.6")
    lines += ["search_flag_periods = 9.9", "search_relock_us = 3.0", "holdover_error_pct = 0.19"]
    lines += [f"jitter_{source}_{key}_ps = 1.5" for key, _ in datasheet.WEIGHTS for source in datasheet.JITTER_SOURCES]
    for key, band, ratio, weight, offset in (("c01", 2, 26, 0.104, -1.5), ("c05", 4, 24, 0.497, 1.0),
                                             ("c09", 5, 22, 0.91, -0.25)):
        lines += [f"jitter_{key}_band = {band}", f"jitter_{key}_n = {ratio}", f"jitter_{key}_c = {weight}",
                  f"jitter_{key}_offset_pct = {offset}"]
    lines += ["jitter_ps = 4.9", "jitter_ps = 4.3", "jitter_ps = 4.0", "cpu_min = 15"]
    return "\n".join(lines) + "\n"


def add_model(root, flags, relocks, long_index=2):
    for corner in ("tt", "ss", "ff"):
        folder = root / "run" / "bogvco" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("bw_low: band 4, N = 20, 1.791 MHz, 56.29 deg\n" +
                                            model_log(flags, relocks, long_index))
        (folder / "command.log.cmd").write_text("cd /project && bash -e -o pipefail -c 'python3 -m bogvco.lock --bench model'\n")


@pytest.mark.parametrize("stops", [[(8.1, None), (7.0, 1.3)], [(7.0, 1.3), (8.1, None)]])
def test_timing_takes_the_worst_stop_and_the_long_outage_apart(project, stops):
    add_model(project, [flag for flag, _ in stops] + [8.0], [relock for _, relock in stops] + [2.4])
    timing = rows(project)["timing"]
    assert timing["Reset release to lock, N = 24"][2:] == ["3.24"] * 3
    assert timing["Restart to lock, N = 28"][2:] == ["3.28"] * 3
    assert timing["Loss-of-reference flag, worst of the outages"][2:] == ["8.1"] * 3
    assert timing["Relock after a short outage, worst"][2:] == ["1.3"] * 3
    assert timing["Relock after the long outage, from vmid"][2:] == ["2.4"] * 3
    assert timing["Gate closed ahead of the vmid preset, long outage"][2:] == ["15.6"] * 3


def test_timing_without_a_gate_lead_fails(project):
    add_model(project, [8.1, 7.0], [None, 1.3], long_index=None)
    with pytest.raises(DatasheetError, match="gate leads"):
        generate(project)


def test_jitter_table_by_source_and_weight(project):
    add_model(project, [8.1, 7.0, 8.0], [None, 1.3, 2.4])
    jitter = rows(project)["jitter"]
    assert jitter["ring"][1:] == ["1.5, 1.5, 1.5"] * 3
    assert jitter["total (root sum of squares)"][1:] == ["4.9, 4.3, 4"] * 3
    assert jitter["band, N"][1:] == ["2, 26; 4, 24; 5, 22"] * 3
    assert jitter["C"][1:] == ["0.104, 0.497, 0.91"] * 3
    assert jitter["offset from N x 125 MHz (%)"][1:] == ["-1.5, 1, -0.25"] * 3


def test_jitter_table_needs_each_point(project):
    add_model(project, [8.1, 7.0, 8.0], [None, 1.3, 2.4])
    log = project / "run" / "bogvco" / "spec" / "model" / "ff" / "command.log"
    log.write_text(log.read_text().replace("jitter_c09_n = 22\n", ""))
    with pytest.raises(DatasheetError, match="jitter_c09_n"):
        generate(project)


def test_jitter_needs_one_total_a_weight(project):
    add_model(project, [8.1, 7.0, 8.0], [None, 1.3, 2.4])
    log = project / "run" / "bogvco" / "spec" / "model" / "ss" / "command.log"
    log.write_text(log.read_text().replace("jitter_ps = 4.0\n", ""))
    with pytest.raises(DatasheetError, match="jitter_ps"):
        generate(project)


def test_the_committed_datasheet_renders_without_a_warning():
    document = datasheet.ROOT / "doc" / "datasheet.rst"
    warnings = io.StringIO()
    docutils.core.publish_doctree(document.read_text(), source_path=str(document),
                                  settings_overrides={"warning_stream": warnings, "report_level": 2})
    assert warnings.getvalue() == ""
    figures = (datasheet.ROOT / "doc" / "datasheet_figures.rst").read_text()
    assert figures.startswith(".. Generated by python3 -m bogvco.datasheet from the build folder of the CI run")


def test_rows_out_of_reach_are_named(project):
    assert "No row is declared out of reach." in generate(project)
    limits = project / "signoff" / "bogvco.limits.toml"
    limits.write_text(limits.read_text().replace('unit = "mW"\n', 'unit = "mW"\nout_of_reach = ["a", "b", "c"]\n'))
    assert "Declared out of reach, with three recorded attempts each: ``bogvco:spec:power``." in generate(project)
