import pytest

from measure.points import collect, figures, point_line
from measure.wrdata import MeasureError


def test_point_line():
    fields = point_line("# vctl 1.350 V  f 2.41 MHz  duty 50.3 %  idd 61.2 uA  vref_sink -1.5e-2 uA")
    assert fields == {"vctl": 1.35, "f_mhz": 2.41, "duty_pct": 50.3, "idd_ua": 61.2, "vref_sink_ua": -0.015}


def test_unknown_unit():
    with pytest.raises(MeasureError):
        point_line("# vctl 1.350 V  f 2.41 GHz")


def test_collect(tmp_path):
    for run, frequency in (("tt", 2.0), ("slow", 1.5)):
        (tmp_path / run).mkdir()
        (tmp_path / run / "post.log").write_text(f"# vctl 1.200 V  f {frequency} MHz\nf_low_mhz = {frequency}\n")
    rows = collect(tmp_path)
    assert sorted((row["run"], row["f_mhz"]) for row in rows) == [("slow", 1.5), ("tt", 2.0)]


def test_collect_refuses_a_run_without_points(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "post.log").write_text("f_low_mhz = 2\n")
    with pytest.raises(MeasureError):
        collect(tmp_path)
    with pytest.raises(MeasureError):
        collect(tmp_path / "none")


def test_figures(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("# fit\nerror_pct = 1.5\ngain_ua_per_v = 28.6\n")
    assert figures(tmp_path) == [
        {"run": "tt", "figure": "error_pct", "value": 1.5},
        {"run": "tt", "figure": "gain_ua_per_v", "value": 28.6},
    ]


def test_figures_refuse_a_garbled_value(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("error_pct = 1.5x\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)
