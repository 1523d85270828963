import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("run_timing", ROOT / "bench" / "run_timing.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_deck_takes_the_models_cells_and_absolute_includes():
    lines = bench.deck_text("/run/header.spice", "/run/cells.spice", "").splitlines()
    assert lines[0] == (ROOT / "bench" / "timing.sp").read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'spice/pixtherm.sp'}" in lines
    assert not any(line.startswith(".include spice/") for line in lines)
    assert lines[-1] == ".end"


def test_options_of_a_try_come_after_the_deck_own():
    lines = bench.deck_text("h", "c", "method=trap").splitlines()
    assert lines[-2:] == [".options method=trap", ".end"]
    own = next(index for index, line in enumerate(lines) if line.startswith(".options method=gear"))
    assert own < len(lines) - 2
