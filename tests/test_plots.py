import numpy as np
import pytest

from bogvco import plots
from bogvco.spice import BenchError

CURVES = """band,c_target,c,vctrl,f_hz,dfdc_hz,dcdv_per_v
0,0.1,0.099,1.70,2.2e+09,-1.46e+09,-1.07
0,0.5,0.499,1.41,1.6e+09,-1.0e+09,-1.70
1,0.1,0.099,1.71,2.6e+09,-1.72e+09,-1.10
1,0.5,0.499,1.41,1.9e+09,-1.18e+09,-1.65
"""


def curves(tmp_path, text):
    folder = tmp_path / "spec" / "osc" / "tt" / "osc"
    folder.mkdir(parents=True)
    (folder / "curves.csv").write_text(text)


def test_tuning_plot_is_drawn_from_the_curves(tmp_path):
    curves(tmp_path, CURVES)
    plots.tuning(tmp_path, "tt", tmp_path / "tuning.png")
    assert (tmp_path / "tuning.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_tuning_plot_without_vctrl_fails(tmp_path):
    curves(tmp_path, CURVES.replace("vctrl", "vtune"))
    with pytest.raises(ValueError, match="vctrl"):
        plots.tuning(tmp_path, "tt", tmp_path / "tuning.png")


def test_tuning_plot_with_a_garbled_point_fails(tmp_path):
    curves(tmp_path, CURVES.replace("1.9e+09", "fast"))
    with pytest.raises(ValueError, match="f_hz"):
        plots.tuning(tmp_path, "tt", tmp_path / "tuning.png")


def test_tuning_plot_without_curves_fails(tmp_path):
    with pytest.raises(OSError):
        plots.tuning(tmp_path, "tt", tmp_path / "tuning.png")


def write_raw(path, vectors):
    names = list(vectors)
    header = ["Title: stop", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    header += [f"\t{index}\t{name}\tunknown" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def pulses(time, rises, width, high=1.26):
    return high * np.any([(time >= rise) & (time < rise + width) for rise in rises], axis=0)


def stop_run(folder, with_current=True):
    # reference edge at 18 ns missing, DN on from 18.4 ns until 19.5 ns
    time = np.arange(0, 40e-9, 10e-12)
    vectors = {"time": time, "v(div)": pulses(time, [2e-9, 10e-9, 18e-9, 26e-9, 34e-9], 2.6e-9),
               "v(ref)": pulses(time, [2.05e-9, 10.05e-9, 26.05e-9, 34.05e-9], 3.9e-9),
               "v(tri)": pulses(time, [19.4e-9], 20e-9)}
    if with_current:
        vectors["i(vq)"] = -50e-6 * ((time >= 18.4e-9) & (time < 19.5e-9))
    folder.mkdir()
    write_raw(folder / "detector_stop.raw", vectors)
    return folder


def test_pump_stop_plot_is_drawn_from_the_stop_runs(tmp_path):
    sources = [("bench", stop_run(tmp_path / "bench")), ("probe", stop_run(tmp_path / "probe"))]
    plots.pump_stop(sources, "ff", plots.corner_vddl("ff"), tmp_path / "stop.png")
    assert (tmp_path / "stop.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_pump_stop_plot_without_a_current_or_a_run_fails(tmp_path):
    with pytest.raises(BenchError):
        plots.pump_stop([("bench", stop_run(tmp_path / "bench", False))], "ff", 1.26, tmp_path / "stop.png")
    with pytest.raises(BenchError):
        plots.pump_stop([("none", tmp_path / "none")], "ff", 1.26, tmp_path / "stop.png")


def test_corner_vddl_from_the_limits():
    assert plots.corner_vddl("ff") == pytest.approx(1.26)
    assert plots.corner_vddl("ss") == pytest.approx(1.14)
    with pytest.raises(ValueError):
        plots.corner_vddl("nocorner")
