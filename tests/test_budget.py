import math

import pytest

import budget


def test_independent_error_lever_at_both_ends():
    assert budget.random_leverage(-20) == pytest.approx(1.675, abs=0.001)
    assert budget.random_leverage(85) == pytest.approx(1.675, abs=0.001)
    assert budget.random_leverage(0) == pytest.approx(math.sqrt(2))


def test_curvature_of_plus_minus_point_three_becomes_point_three_seven():
    curve = budget.curvature_curve(0.6)
    assert abs(budget.trim_residual(curve, -20)) == pytest.approx(0.370, abs=0.001)
    assert abs(budget.trim_residual(curve, 85)) == pytest.approx(0.370, abs=0.001)
    assert budget.trim_residual(curve, 0) == pytest.approx(0)


def test_quantization_share():
    # 0.41 code rms at 6.37 codes a kelvin, 3 sigma, times the lever
    rows = {row[0]: row for row in budget.shares({})}
    assert rows["quantization"][2] == pytest.approx(3 * 0.41 / 6.37 * 1.675, rel=0.01)


def test_allowances_add_up_to_the_architecture_total():
    cold, hot = budget.total(budget.shares({}))
    assert cold == pytest.approx(1.35, abs=0.01)
    assert hot == pytest.approx(1.35, abs=0.01)


def test_curvature_span_taken_in_either_order():
    one = budget.shares(budget.parse_figures("curvature_c = 0.5\ncurvature_c = -0.2\n"))
    two = budget.shares(budget.parse_figures("curvature_c = -0.2\ncurvature_c = 0.5\n"))
    assert one[0][2] == pytest.approx(two[0][2])
    assert one[0][2] == pytest.approx(0.7 * 0.617, abs=0.002)


def test_ratio_error_of_one_sign_or_the_other():
    plus = budget.shares({"error_pct": [0.2]})
    minus = budget.shares({"error_pct": [-0.2]})
    assert plus[2][2] == pytest.approx(minus[2][2])
    assert plus[2][2] > 0


def test_noise_not_read_leaves_the_datasheet_total_open():
    assert budget.total(budget.shares({}), with_noise=True) == [None, None]


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "garbled.log"
    log.write_text("no figures here\n")
    assert budget.main([str(log)]) == 2


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        budget.main([str(tmp_path / "missing.log")])


def test_resolution_allowances_meet_the_target_with_room_for_sampling():
    allowances = [row[1] for row in budget.resolution_shares({})]
    assert budget.root_sum_square(allowances) <= budget.RESOLUTION_TARGET_C * 0.95
    assert all(row[2] is None for row in budget.resolution_shares({}))


def test_resolution_share_takes_the_worst_corner_in_either_order():
    one = budget.resolution_shares(budget.parse_figures("share_ota_est_c = 0.03\nshare_ota_est_c = 0.08\n"))
    two = budget.resolution_shares(budget.parse_figures("share_ota_est_c = 0.08\nshare_ota_est_c = 0.03\n"))
    rows = {row[0]: row for row in one}
    assert rows["OTA, thermal and flicker"][2] == pytest.approx(0.08)
    assert one == two


def test_root_sum_square():
    assert budget.root_sum_square([0.03, 0.04]) == pytest.approx(0.05)
