import pytest

from measure.spread import main, read_samples, summary
from measure.wrdata import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_known_spread(tmp_path):
    path = write(tmp_path, "gain,fast sample 2,12,MHz/V,schematic\n"
                           "gain,fast sample 1,10,MHz/V,schematic\n"
                           "gain,fast,11,MHz/V,schematic\n")
    samples = read_samples(path)
    assert samples == {("gain", "fast"): [10.0, 12.0]}
    found = summary(samples[("gain", "fast")])
    assert found["lowest"] == 10 and found["highest"] == 12
    assert found["mean"] == pytest.approx(11)
    assert found["sigma"] == pytest.approx(2 ** 0.5)
    assert found["sigma_pct"] == pytest.approx(100 * 2 ** 0.5 / 11)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0]])
def test_extremes_in_either_order(values):
    found = summary(values)
    assert (found["lowest"], found["highest"]) == (1.0, 3.0)


def test_duplicate_sample_fails(tmp_path):
    path = write(tmp_path, "gain,slow sample 1,10,MHz/V,schematic\ngain,slow sample 1,11,MHz/V,schematic\n")
    with pytest.raises(MeasureError, match="twice"):
        read_samples(path)


@pytest.mark.parametrize("text", ["gain,slow sample 1,nan,MHz/V,schematic\n", "gain,slow sample 1,fail,MHz/V,schematic\n",
                                  "gain,slow,10,MHz/V,schematic\n"])
def test_garbled_or_empty_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_samples(write(tmp_path, text))


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.csv")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_one_sample_has_no_spread():
    with pytest.raises(MeasureError):
        summary([1.0])


def test_figures_csv(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text("run,figure,value\n"
                    "fast_vdd_3.0_sample_2,gain_mhz_per_v,19\n"
                    "fast_vdd_3.0_sample_1,gain_mhz_per_v,18\n"
                    "fast_vdd_3.0_sample_1,f_low_mhz,3\n"
                    "fast_vdd_3.0,gain_mhz_per_v,18.5\n")
    assert read_samples(path, "gain_mhz_per_v") == {("gain_mhz_per_v", "fast_vdd_3.0"): [18.0, 19.0]}


def test_figures_csv_needs_its_columns(tmp_path):
    path = write(tmp_path, "gain,fast sample 1,10,MHz/V,schematic\n")
    with pytest.raises(MeasureError, match="columns"):
        read_samples(path, "gain_mhz_per_v")
