import json

import klayout.db as db
import numpy as np
import pytest
from PIL import Image

from bogvco import plots
from bogvco.plots import PlotError

COMMIT = "abc1234"
STAGE = "ihp-sg13g2/bogvco_logic/base"

CURVES = """band,c_target,c,vctrl,f_hz,dfdc_hz,dcdv_per_v
0,0.1,0.099,1.70,2.2e+09,-1.46e+09,-1.07
0,0.5,0.499,1.41,1.6e+09,-1.0e+09,-1.70
1,0.1,0.099,1.71,2.6e+09,-1.72e+09,-1.10
1,0.5,0.499,1.41,1.9e+09,-1.18e+09,-1.65
"""


CELLS = """* The cells of bench osc
* ecl_inv, extracted by the project
* ecl_inv
.subckt ecl_inv vcc gnd in_p in_n vtail band0_hb band1_hb band2_hb out_p out_n
.ends
* combiner, extracted by the project
* combiner
.subckt combiner vcc gnd x_p x_n y_p y_n cx cy vtail band0_hb band1_hb band2_hb out_p out_n
.ends
* vtoc
.subckt vtoc vcc gnd vctrl vmid ib cx cy rst_n
.ends
"""


def noise(totals):
    """noise.json and command.log of one model bench corner, with a total in ps for each C."""
    frequency = np.logspace(4, 7.3, 40)
    results, spectra = {}, {}
    log = [f"jitter_ps = {total:.4f}" for total in totals.values()]
    for index, (target, total) in enumerate(totals.items()):
        point = {"band": 3 + index, "n": 22, "c": float(target) + 0.004, "offset": 0.002}
        results[target] = {"point": point, "jitter_s": {"ring": total * 0.8e-12, "pump": total * 0.6e-12},
                           "total_s": total * 1e-12}
        spectra[target] = {"frequency_hz": frequency.tolist(), "carrier_hz": 2.75e9,
                           "ring": (1e-9 / frequency).tolist(), "pump": (1e-12 * np.ones(40)).tolist()}
        label = f"jitter_c0{round(float(target) * 10)}"
        log += [f"{label}_band = {point['band']}", f"{label}_n = {point['n']}", f"{label}_c = {point['c']:.3f}",
                f"{label}_offset_pct = 0.200"]
    return json.dumps({"results": results, "spectra": spectra}), "\n".join(log + ["ref_spur_dbc = -70.1"]) + "\n"


def model_corner(spec, corner, totals):
    budget, log = noise(totals)
    write(spec / "model" / corner / "noise" / "noise.json", budget)
    write(spec / "model" / corner / "command.log", log)
    write(spec / "model" / corner / "cells.spice", CELLS)


def write_raw(path, vectors):
    names = list(vectors)
    header = ["Title: stop", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    header += [f"\t{index}\t{name}\tunknown" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def pulses(time, rises, width, high=1.26):
    return high * np.any([(time >= rise) & (time < rise + width) for rise in rises], axis=0)


def stop_run(folder, stop_ns=1.504, with_current=True):
    """The detector bench at ff: reference edge at 18 ns missing, DN on from 18.4 ns until 19.5 ns,
    which the bench's measure puts at 1.504 ns on its 10 ps steps."""
    time = np.arange(0, 40e-9, 10e-12)
    vectors = {"time": time, "v(div)": pulses(time, [2e-9, 10e-9, 18e-9, 26e-9, 34e-9], 2.6e-9),
               "v(ref)": pulses(time, [2.05e-9, 10.05e-9, 26.05e-9, 34.05e-9], 3.9e-9),
               "v(tri)": pulses(time, [19.4e-9], 20e-9)}
    if with_current:
        vectors["i(vq)"] = -50e-6 * ((time >= 18.4e-9) & (time < 19.5e-9))
    write_raw(folder / "detector_n24" / "detector_stop.raw", vectors)
    write(folder / "command.log", f"pump_on_ua = 50.0000\npump_stop_ns = {stop_ns:.4f}\ncpu_min = 1.80\n")
    write(folder / "cells.spice", "* The cells of bench detector\n* pfd\n.subckt pfd ref div up dn\n.ends\n")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def gds(path, boxes=((0, 0, 4000, 3000), (500, 500, 1500, 2500))):
    layout = db.Layout()
    cell = layout.create_cell("top")
    for layer, box in enumerate(boxes):
        cell.shapes(layout.layer(8 + layer, 0)).insert(db.Box(*box))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


@pytest.fixture
def run(tmp_path):
    """A signoff run's build folder as a CI run leaves it, with build/layout and build/flow beside."""
    build = tmp_path / "build"
    run = build / "signoff"
    spec = run / "bogvco" / "spec"
    write(spec / "osc" / "tt" / "osc" / "curves.csv", CURVES)
    write(spec / "osc" / "tt" / "cells.spice", CELLS)
    write(spec / "lock" / "tt" / "cells.spice", CELLS)
    errors = "# phase error per reference cycle (s)\n" + "\n".join(
        f"{1e-9 * 0.6 ** cycle:.4e}" for cycle in range(75)) + "\n"
    write(spec / "lock" / "tt" / "lock" / "phase_errors.csv", errors)
    write(spec / "lock" / "tt" / "lock" / "phase_errors_short.csv", "\n".join(errors.splitlines()[:12]) + "\n")
    time = np.arange(-1e-6, 4e-6, 2e-9)
    rows = ["time_s,vctrl_v,band,lock"] + [f"{t:.6e},{1.5 + 0.1 * np.tanh(t * 1e6):.4f},{4 if t < 1e-6 else 3},"
                                           f"{int(t > 3e-6)}" for t in time]
    write(spec / "model" / "tt" / "behaviour" / "cold_start.csv", "\n".join(rows) + "\n")
    model_corner(spec, "tt", {"0.1": 3.0, "0.5": 2.0, "0.9": 2.5})
    model_corner(spec, "ss", {"0.1": 3.5, "0.5": 4.0, "0.9": 2.0})
    model_corner(spec, "ff", {"0.1": 3.2, "0.5": 2.2, "0.9": 2.1})
    write(spec / "flow" / "tt" / "command.log", "route_violations = 0\ncells = 1234\ncore_area_um2 = 5678.9\n")
    write(build / "flow" / "logs" / STAGE / "6_report.json",
          json.dumps({"finish__design__instance__count__stdcell": 1234, "finish__design__core__area": 5678.9}))
    gds(build / "flow" / "results" / STAGE / "6_final.gds")
    stop_run(spec / "detector" / "ff")
    for cell in plots.LAYOUT_CELLS:
        gds(build / "layout" / f"{cell}.gds")
    return run


def title(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 200_000
    return Image.open(path).text["Title"]


def test_tuning_plot_names_its_run(run, tmp_path):
    plots.tuning(run, "tt", tmp_path / "tuning.png", COMMIT)
    text = title(tmp_path / "tuning.png")
    assert "osc bench" in text and COMMIT in text and "schematic with ecl_inv and combiner extracted" in text


def test_tuning_plot_without_vctrl_fails(run, tmp_path):
    path = run / "bogvco" / "spec" / "osc" / "tt" / "osc" / "curves.csv"
    path.write_text(CURVES.replace("vctrl", "vtune"))
    with pytest.raises(PlotError, match="vctrl"):
        plots.tuning(run, "tt", tmp_path / "tuning.png", COMMIT)


def test_tuning_plot_with_a_garbled_point_fails(run, tmp_path):
    path = run / "bogvco" / "spec" / "osc" / "tt" / "osc" / "curves.csv"
    path.write_text(CURVES.replace("1.9e+09", "fast"))
    with pytest.raises(PlotError, match="f_hz"):
        plots.tuning(run, "tt", tmp_path / "tuning.png", COMMIT)


def test_tuning_plot_without_the_osc_bench_fails(tmp_path):
    with pytest.raises(PlotError, match="osc bench did not run"):
        plots.tuning(tmp_path, "tt", tmp_path / "tuning.png", COMMIT)


def test_lock_plot_names_its_run(run, tmp_path):
    plots.lock(run, "tt", tmp_path / "lock.png", COMMIT)
    text = title(tmp_path / "lock.png")
    assert "lock bench" in text and COMMIT in text and "schematic with ecl_inv and combiner extracted" in text
    assert "oscillator and divider fitted" in text


def test_lock_plot_with_a_garbled_line_fails(run, tmp_path):
    path = run / "bogvco" / "spec" / "lock" / "tt" / "lock" / "phase_errors_short.csv"
    path.write_text(path.read_text().replace("1.0000e-09", "locked"))
    with pytest.raises(PlotError, match="phase_errors_short.csv"):
        plots.lock(run, "tt", tmp_path / "lock.png", COMMIT)


def test_lock_plot_without_the_settling_run_fails(run, tmp_path):
    (run / "bogvco" / "spec" / "lock" / "tt" / "lock" / "phase_errors.csv").unlink()
    with pytest.raises(PlotError, match="phase_errors.csv"):
        plots.lock(run, "tt", tmp_path / "lock.png", COMMIT)


def test_cold_start_plot_names_its_run(run, tmp_path):
    plots.cold_start(run, "tt", tmp_path / "cold.png", COMMIT)
    text = title(tmp_path / "cold.png")
    assert "model bench" in text and COMMIT in text and "model" in text.split(", ")[-1]


def test_cold_start_plot_without_lock_column_fails(run, tmp_path):
    path = run / "bogvco" / "spec" / "model" / "tt" / "behaviour" / "cold_start.csv"
    path.write_text(path.read_text().replace(",lock", ",locked"))
    with pytest.raises(PlotError, match="lock"):
        plots.cold_start(run, "tt", tmp_path / "cold.png", COMMIT)


CORNERS = ["tt", "ss", "ff"]
MODEL = ("bogvco", "spec", "model")


def test_phase_noise_plot_is_of_the_worst_corner_and_c(run, tmp_path):
    plots.phase_noise(run, tmp_path / "noise.png", COMMIT, CORNERS)
    text = title(tmp_path / "noise.png")
    assert "at ss, band 4, N = 22, C = 0.504" in text and "of C = 0.1, 0.5 and 0.9 at tt, ss and ff" in text
    assert "model bench at ss" in text and COMMIT in text and "impulse sensitivity function" in text
    assert "sources on the schematic with ecl_inv and combiner extracted" in text


def test_phase_noise_plot_takes_only_the_given_corners(run, tmp_path):
    plots.phase_noise(run, tmp_path / "noise.png", COMMIT, ["tt", "ff"])
    assert "at ff, band 3, N = 22, C = 0.104" in title(tmp_path / "noise.png")


def test_jitter_points_as_printed(run):
    points = plots.jitter_points(run.joinpath(*MODEL, "tt"), "tt")
    assert [point["target"] for point in points] == [0.1, 0.5, 0.9]
    assert [point["total_ps"] for point in points] == [3.0, 2.0, 2.5]
    assert [(point["band"], point["n"], point["c"]) for point in points] == [(3, 22, 0.104), (4, 22, 0.504),
                                                                             (5, 22, 0.904)]


def point(corner, target, total):
    return {"corner": corner, "target": target, "total_ps": total}


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_worst_point_across_corners(first, second):
    points = [point("tt", 0.5, first), point("ss", 0.5, second)]
    corner = "tt" if first > second else "ss"
    assert plots.worst_point(points)["corner"] == corner
    assert plots.worst_point(points[::-1])["corner"] == corner


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_worst_point_across_c(first, second):
    points = [point("ff", 0.1, first), point("ff", 0.9, second)]
    target = 0.1 if first > second else 0.9
    assert plots.worst_point(points)["target"] == target
    assert plots.worst_point(points[::-1])["target"] == target


def test_no_jitter_point_fails():
    with pytest.raises(PlotError, match="no jitter points"):
        plots.worst_point([])


def test_phase_noise_of_a_corner_that_did_not_run_fails(run, tmp_path):
    with pytest.raises(PlotError, match="model bench did not run at sf"):
        plots.phase_noise(run, tmp_path / "noise.png", COMMIT, CORNERS + ["sf"])


def test_phase_noise_without_the_point_figures_fails(run, tmp_path):
    path = run.joinpath(*MODEL, "tt", "command.log")
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "_band" not in line))
    with pytest.raises(PlotError, match="has no jitter_c01_band"):
        plots.phase_noise(run, tmp_path / "noise.png", COMMIT, CORNERS)


def test_phase_noise_with_two_totals_fails(run, tmp_path):
    path = run.joinpath(*MODEL, "ff", "command.log")
    path.write_text(path.read_text().replace("jitter_ps = 2.1000\n", ""))
    with pytest.raises(PlotError, match="2 jitter_ps, wanted 3"):
        plots.phase_noise(run, tmp_path / "noise.png", COMMIT, CORNERS)


def test_phase_noise_with_a_garbled_total_fails(run, tmp_path):
    path = run.joinpath(*MODEL, "tt", "command.log")
    path.write_text(path.read_text().replace("jitter_ps = 2.0000", "jitter_ps = 2.0 ps"))
    with pytest.raises(PlotError, match="garbled line 'jitter_ps = 2.0 ps'"):
        plots.phase_noise(run, tmp_path / "noise.png", COMMIT, CORNERS)


def test_phase_noise_of_a_budget_from_another_run_fails(run, tmp_path):
    path = run.joinpath(*MODEL, "ss", "noise", "noise.json")
    data = json.loads(path.read_text())
    data["results"]["0.5"]["total_s"] = 4.1e-12
    path.write_text(json.dumps(data))
    with pytest.raises(PlotError, match="total 4.1000 ps where the bench printed 4"):
        plots.phase_noise(run, tmp_path / "noise.png", COMMIT, CORNERS)


def test_phase_noise_of_a_budget_at_another_c_fails(run, tmp_path):
    path = run.joinpath(*MODEL, "ss", "noise", "noise.json")
    data = json.loads(path.read_text())
    data["results"]["0.5"]["point"]["c"] = 0.48
    path.write_text(json.dumps(data))
    with pytest.raises(PlotError, match="C 0.48 where the bench printed 0.504"):
        plots.phase_noise(run, tmp_path / "noise.png", COMMIT, CORNERS)


def test_phase_noise_point_without_n_fails(run, tmp_path):
    path = run.joinpath(*MODEL, "ss", "noise", "noise.json")
    data = json.loads(path.read_text())
    del data["results"]["0.5"]["point"]["n"]
    path.write_text(json.dumps(data))
    with pytest.raises(PlotError, match="point 0.5: no n"):
        plots.phase_noise(run, tmp_path / "noise.png", COMMIT, CORNERS)


def test_phase_noise_without_its_budget_fails(run, tmp_path):
    run.joinpath(*MODEL, "ss", "noise", "noise.json").unlink()
    with pytest.raises(PlotError, match="ss/noise/noise.json"):
        plots.phase_noise(run, tmp_path / "noise.png", COMMIT, CORNERS)


def test_phase_noise_with_a_cut_budget_fails(run, tmp_path):
    path = run.joinpath(*MODEL, "ss", "noise", "noise.json")
    path.write_text(path.read_text()[:200])
    with pytest.raises(PlotError, match="noise.json"):
        plots.phase_noise(run, tmp_path / "noise.png", COMMIT, CORNERS)


def test_phase_noise_with_a_garbled_spectrum_fails(run, tmp_path):
    path = run.joinpath(*MODEL, "ss", "noise", "noise.json")
    data = json.loads(path.read_text())
    data["spectra"]["0.5"]["pump"][3] = -1e-12
    path.write_text(json.dumps(data))
    with pytest.raises(PlotError, match="spectrum of pump garbled"):
        plots.phase_noise(run, tmp_path / "noise.png", COMMIT, CORNERS)


def test_jitter_row_corners_from_the_configuration():
    assert plots.jitter_corners() == ["tt", "ss", "ff"]


def test_netlist_kind_names_the_extracted_cells(run):
    assert plots.netlist_kind(run / "bogvco" / "spec" / "osc" / "tt") == "schematic with ecl_inv and combiner extracted"


def test_netlist_kind_without_extraction_is_the_schematic(run):
    path = run / "bogvco" / "spec" / "osc" / "tt" / "cells.spice"
    path.write_text(CELLS.replace(", extracted by the project", ""))
    assert plots.netlist_kind(path.parent) == "schematic"


def test_netlist_kind_with_one_cell_extracted(run):
    path = run / "bogvco" / "spec" / "osc" / "tt" / "cells.spice"
    path.write_text(CELLS.replace("* combiner, extracted by the project\n", ""))
    assert plots.netlist_kind(path.parent) == "schematic with ecl_inv extracted"


def test_netlist_kind_without_cells_fails(run):
    path = run / "bogvco" / "spec" / "lock" / "tt" / "cells.spice"
    path.write_text("* The cells of bench lock\n")
    with pytest.raises(PlotError, match="no cell"):
        plots.netlist_kind(path.parent)
    path.unlink()
    with pytest.raises(PlotError, match="cells.spice"):
        plots.netlist_kind(path.parent)


def test_pump_stop_plot_names_its_run(run, tmp_path):
    plots.pump_stop(run, "ff", tmp_path / "stop.png", COMMIT)
    text = title(tmp_path / "stop.png")
    assert "detector bench at ff" in text and COMMIT in text and text.endswith(", schematic")


@pytest.mark.parametrize("printed", [1.40, 1.60])
def test_pump_stop_unlike_the_printed_one_fails(run, tmp_path, printed):
    stop_run(run / "bogvco" / "spec" / "detector" / "ff", printed)
    with pytest.raises(PlotError, match="where the bench printed"):
        plots.pump_stop(run, "ff", tmp_path / "stop.png", COMMIT)


def test_pump_stop_without_a_current_fails(run, tmp_path):
    stop_run(run / "bogvco" / "spec" / "detector" / "ff", with_current=False)
    with pytest.raises(PlotError, match="i\\(vq\\)"):
        plots.pump_stop(run, "ff", tmp_path / "stop.png", COMMIT)


def test_pump_stop_without_its_record_fails(run, tmp_path):
    (run / "bogvco" / "spec" / "detector" / "ff" / "detector_n24" / "detector_stop.raw").unlink()
    with pytest.raises(PlotError, match="detector_stop.raw"):
        plots.pump_stop(run, "ff", tmp_path / "stop.png", COMMIT)


def test_pump_stop_without_the_detector_bench_fails(run, tmp_path):
    with pytest.raises(PlotError, match="detector bench did not run at ss"):
        plots.pump_stop(run, "ss", tmp_path / "stop.png", COMMIT)


def test_corner_vddl_from_the_limits():
    assert plots.corner_vddl("ff") == pytest.approx(1.26)
    assert plots.corner_vddl("ss") == pytest.approx(1.14)
    with pytest.raises(PlotError):
        plots.corner_vddl("nocorner")


def test_cell_layout_names_its_run(run, tmp_path):
    plots.cell_layout(run, "ecl_inv", tmp_path / "cell.png", COMMIT)
    text = title(tmp_path / "cell.png")
    assert "ecl_inv" in text and COMMIT in text and "layout" in text


def test_cell_layout_without_its_gds_fails(run, tmp_path):
    (run.parent / "layout" / "combiner.gds").unlink()
    with pytest.raises(PlotError, match="combiner.gds"):
        plots.cell_layout(run, "combiner", tmp_path / "cell.png", COMMIT)


def test_routed_logic_names_its_run(run, tmp_path):
    plots.routed_logic(run, tmp_path / "routed.png", COMMIT)
    text = title(tmp_path / "routed.png")
    assert "flow bench" in text and COMMIT in text and "layout" in text


def test_routed_logic_of_another_flow_run_fails(run, tmp_path):
    path = run.parent / "flow" / "logs" / STAGE / "6_report.json"
    path.write_text(json.dumps({"finish__design__instance__count__stdcell": 1250, "finish__design__core__area": 5678.9}))
    with pytest.raises(PlotError, match="another flow run"):
        plots.routed_logic(run, tmp_path / "routed.png", COMMIT)


def test_routed_logic_without_the_flow_bench_fails(run, tmp_path):
    (run / "bogvco" / "spec" / "flow" / "tt" / "command.log").unlink()
    with pytest.raises(PlotError, match="command.log"):
        plots.routed_logic(run, tmp_path / "routed.png", COMMIT)


def test_a_busy_picture_over_the_limit_is_not_written(tmp_path):
    noise_image = Image.fromarray(np.random.default_rng(1).integers(0, 255, (800, 800, 3), dtype=np.uint8))
    with pytest.raises(PlotError, match="over 200000"):
        plots.save(noise_image, tmp_path / "busy.png", "busy")
    assert not (tmp_path / "busy.png").exists()


def test_main_draws_every_plot(run, tmp_path):
    out = tmp_path / "plots"
    assert plots.main(["--run", str(run), "--commit", COMMIT, "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(
        ["tuning_tt.png", "lock_tt.png", "cold_start_tt.png", "phase_noise.png", "pump_stop_ff.png", "flow_routed.png",
         "layout_ecl_inv.png", "layout_combiner.png"])


def test_main_removes_a_plot_that_it_cannot_draw(run, tmp_path, capsys):
    out = tmp_path / "plots"
    out.mkdir()
    (out / "lock_tt.png").write_bytes(b"older run")
    (run / "bogvco" / "spec" / "lock" / "tt" / "lock" / "phase_errors.csv").unlink()
    assert plots.main(["--run", str(run), "--commit", COMMIT, "--out", str(out), "--plots", "lock"]) == 1
    assert not (out / "lock_tt.png").exists()
    assert "lock_tt.png not drawn" in capsys.readouterr().err


def test_main_fails_on_a_png_that_no_plot_draws(run, tmp_path, capsys):
    out = tmp_path / "plots"
    out.mkdir()
    (out / "phase_noise_ss.png").write_bytes(b"older name")
    assert plots.main(["--run", str(run), "--commit", COMMIT, "--out", str(out)]) == 1
    assert "phase_noise_ss.png is drawn by no plot" in capsys.readouterr().err
