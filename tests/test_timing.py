import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import timing  # noqa: E402
from wrdata import DataError  # noqa: E402

SCRIPT = ROOT / "scripts" / "timing.py"
NS = 1e-9


def square(time, rises, falls, high=3.3):
    """A signal that is high from each rise to the next fall, with 0.1 ns edges."""
    signal = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        signal += high * (np.clip((time - rise) / (0.1 * NS), 0, 1) - np.clip((time - fall) / (0.1 * NS), 0, 1))
    return signal


def test_crossings_are_interpolated_by_direction():
    time = np.linspace(0, 10 * NS, 1001)
    signal = square(time, [2 * NS], [6 * NS])
    assert timing.crossings(time, signal, 1.65, rising=True) == pytest.approx([2.05 * NS])
    assert timing.crossings(time, signal, 1.65, rising=False) == pytest.approx([6.05 * NS])


def test_strobe_margin_is_the_least_delay_after_phi2():
    falls = np.array([10, 110]) * NS
    # 2 ns after the first fall, 1.5 ns after the second, in either order of size
    assert np.min(timing.strobe_margins(falls, np.array([12, 111.5]) * NS)) == pytest.approx(1.5 * NS)
    assert np.min(timing.strobe_margins(falls, np.array([11.5, 112]) * NS)) == pytest.approx(1.5 * NS)


def test_strobe_missing_after_phi2_fails():
    with pytest.raises(DataError):
        timing.strobe_margins(np.array([10, 110]) * NS, np.array([12]) * NS)


def make_comparator(decide_after, input_mv, moves_latch):
    """One strobe at 10 ns, phi1e at 18 ns, a decision some ns after the strobe."""
    time = np.linspace(0, 40 * NS, 4001)
    decision = np.where(time > (10 + decide_after) * NS, 3.3, 0.0)
    bit = square(time, [(10 + decide_after + 0.5) * NS], [39 * NS]) if moves_latch else np.zeros_like(time)
    inputs = np.full_like(time, input_mv * 1e-3)
    return time, decision, (bit, 3.3 - bit), inputs


def test_bit_margin_counts_the_latch():
    time, decision, latch, inputs = make_comparator(1.0, 30, moves_latch=True)
    margins, small = timing.bit_margins(time, np.array([10 * NS]), np.array([18 * NS]), decision, latch,
                                        1.65, inputs)
    # decided at 11, latch across mid-rail at about 11.55, phi1e at 18
    assert margins[0] == pytest.approx(6.45 * NS, abs=0.02 * NS)
    assert small == 0


def test_bit_margin_without_a_latch_change_is_the_decision():
    time, decision, latch, inputs = make_comparator(3.0, -30, moves_latch=False)
    margins, _ = timing.bit_margins(time, np.array([10 * NS]), np.array([18 * NS]), decision, latch,
                                    1.65, inputs)
    assert margins[0] == pytest.approx(5.0 * NS, abs=0.02 * NS)


def test_small_inputs_are_left_out_and_counted():
    time, decision, latch, inputs = make_comparator(3.0, 4, moves_latch=False)
    with pytest.raises(DataError):
        timing.bit_margins(time, np.array([10 * NS]), np.array([18 * NS]), decision, latch, 1.65, inputs)


def test_residual_by_sign():
    # vg settles towards vcm from a step of each sign; 1 % of the step is left before phi2e falls
    time = np.linspace(0, 2000 * NS, 200001)
    vcm = np.full_like(time, 1.65)
    vg = vcm.copy()
    across = np.zeros_like(time)
    step_share = timing.CINT / (timing.CIN + timing.CFB + timing.CINT)
    phi2e_rises = np.array([300, 800]) * NS
    phi2e_falls = np.array([540, 1040]) * NS
    phi1e_falls = np.array([290, 790, 1290]) * NS
    for rise, fall, change in zip(phi2e_rises, phi2e_falls, (0.075, -0.075)):
        step = -change * step_share
        inside = (time >= rise) & (time <= fall)
        tau = (fall - timing.SETTLED_BEFORE - rise) / np.log(100)
        vg[inside] = vcm[inside] + step * np.exp(-(time[inside] - rise) / tau)
        across[time >= rise] += change
    results = timing.residuals(time, vg, vcm, across + vg, phi2e_rises, phi2e_falls, phi1e_falls)
    assert [np.sign(step) for step, _ in results] == [-1, 1]
    assert [fraction for _, fraction in results] == pytest.approx([0.01, 0.01], rel=0.02)
    assert timing.worst_by_sign(results, -1) == pytest.approx(0.01, rel=0.02)


def test_worst_by_sign_keeps_the_largest_magnitude():
    results = [(0.04, 0.002), (0.04, -0.004), (-0.04, 0.001), (0.04, 0.003)]
    assert timing.worst_by_sign(results, 1) == -0.004
    assert timing.worst_by_sign(results[::-1], 1) == -0.004
    assert timing.worst_by_sign(results, -1) == 0.001


def test_missing_table_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "timing.txt" in result.stderr


def test_garbled_table_fails(tmp_path):
    (tmp_path / "timing.txt").write_text("time v(vdda)\n0 3.3\nnot numbers\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
