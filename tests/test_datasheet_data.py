import pathlib

import pytest

from datasheet_data import model_codes, trim_samples
from wrdata import DataError


def trim_run(spec, name, text):
    folder = spec / "trim" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_trim_samples_by_corner_and_temperature(tmp_path):
    trim_run(tmp_path, "typ_temp_-20_sample_1", "code = 1700\nerror_c = 0.2500\n")
    trim_run(tmp_path, "typ_temp_-20_sample_2", "error_c = -0.1250\n")
    trim_run(tmp_path, "fast_cold_temp_85_sample_1", "error_c = 0.5\n")
    samples = trim_samples(tmp_path)
    assert samples == {("typ", -20.0): [0.25, -0.125], ("fast_cold", 85.0): [0.5]}


def test_trim_run_without_its_figure_fails(tmp_path):
    trim_run(tmp_path, "typ_temp_30_sample_1", "code = 1700\n")
    with pytest.raises(DataError, match="0 lines"):
        trim_samples(tmp_path)


def test_no_trim_runs_fail(tmp_path):
    with pytest.raises(DataError):
        trim_samples(tmp_path)


def test_model_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1 1819\n2 1821\n\n3 1818\n")
    assert model_codes(path).tolist() == [1819.0, 1821.0, 1818.0]
    path.write_text("1 1819\n2 18x1\n")
    with pytest.raises(DataError, match="not a code"):
        model_codes(path)
    with pytest.raises(DataError, match="missing"):
        model_codes(tmp_path / "none.txt")
