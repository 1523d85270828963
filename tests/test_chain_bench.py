import importlib.util
import pathlib

import pytest

import spicedata

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_chain", ROOT / "bench" / "run_chain.py")
chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain)


def test_dem_states_rotate_one_hot_then_one_cold():
    first, second = chain.dem_states()
    assert first == [0b00001, 0b00010, 0b00100, 0b01000, 0b10000]
    assert second == [0b11110, 0b11101, 0b11011, 0b10111, 0b01111]


def test_predicted_count_of_known_inputs():
    # 160 cycles at mid-scale are 80 ones, and -36 mV is 19.2 counts fewer
    assert chain.predicted_count([0.0] * 5) == pytest.approx(80)
    assert chain.predicted_count([-0.036] * 5) == pytest.approx(80 - 19.2)
    assert chain.predicted_count([0.036] * 5) == pytest.approx(80 + 19.2)


def test_slots_of_both_phases_follow_one_another():
    # run falls at 50, 98, ... periods; phase 2's first slot follows a gap after phase 1's last
    assert chain.run_falls([0, 1, 2]) == [50, 98, 146]
    assert chain.run_windows([0, 1]) == [(18, 50), (66, 98)]
    assert chain.run_windows([5]) == [(258, 290)]


def test_a_slot_runs_from_a_quarter_period_before_its_rise():
    # slot 1 of phase 1 rises at 18 and falls at 50; its run starts and ends with the clock high
    assert chain.slot_bounds(0) == (17.75, 50.75)
    assert chain.slot_bounds(5) == (257.75, 290.75)
    assert all(bound % 1 == 0.75 for slot in range(10) for bound in chain.slot_bounds(slot))


def test_held_outputs_in_the_gap_before_each_slot():
    # the first gap of each phase holds the integrator in reset; the unit is the slot's own
    assert chain.held_outputs(0) == (0, 1, 0b00001)
    assert chain.held_outputs(1) == (0, 0, 0b00010)
    assert chain.held_outputs(5) == (0, 1, 0b11110)
    assert chain.held_outputs(9) == (0, 0, 0b01111)


def test_a_gap_not_run_is_filled_with_run_low():
    edges = {1: (0, 0, 1, 1), 2: (1, 1, 0, 1), 3: (1, 1, 0, 1)}
    filled = chain.fill_gap(edges, 6, (0, 0, 2))
    assert filled[2] == (1, 1, 0, 1)
    assert filled[4] == filled[5] == (0, 0, 0, 2)
    assert filled[6] == (0, 0, 0, 2)
    assert chain.count_ones(filled) == 2
    assert chain.replay_text(filled, 6) == "6 2 0 0 2\n0\n1\n1\n0\n0\n0\n"
    # from nothing, the whole first gap of a phase with the integrator in reset
    first = chain.fill_gap({}, 17, chain.held_outputs(0))
    assert sorted(first) == list(range(1, 18)) and chain.count_ones(first) == 0


def test_a_later_slot_starts_from_its_front_end_and_the_held_integrator():
    state = {"col": 0.95, "xdut.rep": 0.94, "xdut.xarray.n3": 1.0, "xdut.intout": 1.65,
             "xdut.xintegrator.vg": 1.65, "xdut.xcomparator.outp": 3.3, "unit_on1": 1.2}
    last = {"col": 0.96, "xdut.rep": 0.93, "xdut.xarray.n3": 0.9, "xdut.intout": 1.71,
            "xdut.xintegrator.vg": 1.649, "xdut.xcomparator.outp": 0.0, "unit_on1": 0.0}
    merged = chain.merged_start(state, last)
    assert merged == {"col": 0.95, "xdut.rep": 0.94, "xdut.xarray.n3": 1.0, "xdut.intout": 1.71,
                      "xdut.xintegrator.vg": 1.649, "xdut.xcomparator.outp": 0.0, "unit_on1": 1.2}
    with pytest.raises(chain.BenchError):
        chain.merged_start(state, {"col": 0.96})


def test_slot_means_add_the_segments_of_each_slot():
    # slot 1 (18 to 50) is split over three segments, slot 2 (66 to 98) over four
    bounds = [(0.0, 20.75), (20.75, 40.75), (40.75, 60.75), (60.75, 70.75), (70.75, 80.75),
              (80.75, 90.75), (90.75, 102.75)]
    probes = [(2.0, 1.0), (6.0, 2.0), (0.0, 1.0), (0.0, 0.0), (-1.0, 1.0), (-3.0, 1.0), (-2.0, 2.0)]
    windows = chain.run_windows([0, 1])
    assert chain.slot_means(bounds, probes, windows) == pytest.approx([2.0, -1.5])
    # the same probes in the other order of slots give the other order of means
    assert chain.slot_means(bounds, probes[3:] + probes[:3], windows) != pytest.approx([2.0, -1.5])


def test_slot_means_with_run_high_outside_every_slot_fails():
    with pytest.raises(chain.BenchError):
        chain.slot_means([(0.0, 10.75), (10.75, 60.75)], [(1.0, 1.0), (1.0, 1.0)], chain.run_windows([0]))


def test_slot_means_with_a_slot_never_running_fails():
    with pytest.raises(chain.BenchError):
        chain.slot_means([(0.0, 60.75), (60.75, 102.75)], [(1.0, 1.0), (0.0, 0.0)], chain.run_windows([0, 1]))


def test_slot_means_with_a_segment_over_two_slots_fails():
    with pytest.raises(chain.BenchError):
        chain.slot_means([(0.0, 102.75)], [(1.0, 1.0)], chain.run_windows([0, 1]))


def test_edges_are_read_with_their_outputs():
    text = ("controller: edge 1 bit 0 run 0 reset 1 unit 1\n"
            "noise\n"
            "controller: edge 2 bit 1 run 1 reset 0 unit 30\n")
    assert chain.parse_edges(text) == {1: (0, 0, 1, 1), 2: (1, 1, 0, 30)}


def test_replay_lists_every_bit_and_the_last_outputs():
    edges = {1: (1, 0, 1, 1), 2: (0, 0, 1, 1), 3: (1, 1, 0, 2)}
    assert chain.replay_text(edges, 3) == "3 2 1 0 2\n1\n0\n1\n"
    assert chain.replay_text(edges, 2) == "2 2 0 1 1\n1\n0\n"


def test_ones_are_the_bits_seen_with_run_high():
    edges = {1: (1, 0, 1, 1), 2: (1, 1, 0, 1), 3: (0, 1, 0, 1), 4: (1, 1, 0, 1), 5: (1, 0, 0, 2)}
    assert chain.count_ones(edges) == 2


def test_offset_from_ones_and_charge():
    # 16 of 32 ones and no charge left is no offset
    assert chain.offset_input(16, 32, 0.0) == pytest.approx(0.0)
    # one count more is vref / 32 = 9.375 mV
    assert chain.offset_input(17, 32, 0.0) == pytest.approx(0.009375)
    # 3.2 mV across cint after 32 cycles is 2 * 3.2 / 32 = 0.2 mV at the input, by sign
    assert chain.offset_input(16, 32, 0.0032) == pytest.approx(0.0002)
    assert chain.offset_input(16, 32, -0.0032) == pytest.approx(-0.0002)


def test_values_are_read_on_the_segment_grid():
    quarter = chain.PERIOD / 4
    pieces = [(0.0, 1.75, [0.0, quarter, 2 * quarter, 7 * quarter], {"v(x)": [1.0, 2.0, 3.0, 4.0]}),
              (1.75, 2.75, [0.0, 2 * quarter, 4 * quarter], {"v(x)": [4.0, 5.0, 6.0]})]
    assert chain.value_at(pieces, 0.25, "v(x)") == 2.0
    assert chain.value_at(pieces, 2.25, "v(x)") == 5.0
    with pytest.raises(chain.BenchError):
        chain.value_at(pieces, 1.0, "v(x)")
    with pytest.raises(chain.BenchError):
        chain.value_at(pieces, 3.75, "v(x)")


def test_replay_with_a_missing_edge_fails():
    with pytest.raises(chain.BenchError):
        chain.replay_text({1: (1, 0, 1, 1), 3: (1, 1, 0, 2)}, 3)


def test_levels_are_read_by_phase_and_slot():
    levels = chain.parse_levels((CASES / "chain_levels.log").read_text())
    assert levels[(1, 1)] == pytest.approx((0.951, 0.949))
    assert levels[(2, 2)] == pytest.approx((0.912, 0.947))


def test_missing_level_fails():
    text = (CASES / "chain_levels.log").read_text().replace("level 2 4", "levels 2 4")
    with pytest.raises(chain.BenchError):
        chain.parse_levels(text)


def test_controller_result_is_read():
    line = "controller: ones1 83 ones2 61 code 22 time_ns 238000"
    assert chain.parse_controller("noise\n" + line + "\n") == (83, 61, 22)
    assert chain.parse_controller("controller: ones1 61 ones2 83 code -22") == (61, 83, -22)


def test_controller_that_never_finishes_fails():
    with pytest.raises(chain.BenchError):
        chain.parse_controller("controller started\n")


def test_initial_conditions_skip_sources_and_currents():
    values, kinds = spicedata.read_ascii_raw(CASES / "idle_ascii.raw")
    lines = chain.ic_lines(values, kinds)
    assert lines == [".ic v(col)=0.949", ".ic v(xdut.xbias.n1)=1.234"]


def test_initial_conditions_take_the_chosen_sample():
    values = {"v(col)": [0.9, 0.95], "v(acc)": [0.0, 3.0], "v(rst_n)": [1.2, 1.2]}
    kinds = {"v(col)": "voltage", "v(acc)": "voltage", "v(rst_n)": "voltage"}
    assert chain.ic_lines(values, kinds, sample=-1) == [".ic v(col)=0.95"]


def test_cut_raw_file_fails():
    with pytest.raises(ValueError):
        spicedata.read_ascii_raw(CASES / "idle_cut.raw")


def test_offset_top_moves_only_the_integrator_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    bench = chain.Chain(tmp_path)
    text = bench.offset_top().read_text()
    original = (ROOT / "spice" / "pixtherm.sp").read_text()
    assert "xintegrator rep rep fbp" in text
    assert text.replace("xintegrator rep rep", "xintegrator col rep") == original


def test_cut_point_is_the_last_boundary_before_the_failure():
    period_ns = chain.PERIOD * 1e9
    # from 12.75, a failure 2 ns after the falling edge at 20 keeps 12.75 to 19.75
    assert chain.cut_point(12.75, (20 - 12.75) * period_ns + 2) == 19.75
    # a failure 2 ns after the rising edge at 20.5 keeps the same
    assert chain.cut_point(12.75, (20.5 - 12.75) * period_ns + 2) == 19.75
    # just past a boundary is not enough to keep it
    assert chain.cut_point(12.75, (19.75 - 12.75) * period_ns + 1) == 18.75
    # a failure before the first boundary keeps nothing
    assert chain.cut_point(12.75, 0.5 * period_ns) is None


def test_failure_time_is_read_from_the_log():
    log = "doAnalyses: TRAN:  Timestep too small; time = 2.93232e-06, timestep = 6.25e-21: cause unrecorded.\n"
    assert chain.failure_time_ns(log) == pytest.approx(2932.32)
    assert chain.failure_time_ns("Error: no such vector\n") is None


def test_trim_log_drops_what_came_after_the_cut():
    text = ("controller: edge 19 bit 1 run 1 reset 0 unit 1\n"
            "controller: edge 20 bit 0 run 1 reset 0 unit 1\n"
            "controller: phase one ones1 80 time_ns 5000\n"
            "controller: phase one ones1 81 time_ns 900\n"
            "Transient timepoints = 10\n")
    kept = chain.trim_log(text, 19, 1000.0)
    assert "edge 19" in kept and "edge 20" not in kept
    assert "ones1 81" in kept and "ones1 80" not in kept
    assert "Transient timepoints = 10" in kept


def test_a_retry_runs_two_periods_to_a_quarter_before_a_falling_edge():
    assert chain.retry_end(28.75) == 30.75
    assert chain.retry_end(242.75) == 244.75


def test_a_run_through_the_gaps_ends_at_each_next_slots_start():
    ends = chain.through_gaps_ends(500.0)
    assert sorted(ends) == list(range(10))
    for slot in range(9):
        assert ends[slot] == chain.slot_bounds(slot + 1)[0]
        assert chain.slot_bounds(slot)[1] < ends[slot]
    assert ends[9] == 500.0


def fake_run(log, edges):
    return chain.Run(log, edges, [], [], 0, 0.0, 0)


def test_phase_counts_of_one_run_through_both_phases():
    log = "controller: phase one ones1 3\ncontroller: ones1 3 ones2 1 code 2 time_ns 1\n"
    edges = {1: (1, 1, 0, 1), 2: (1, 1, 0, 1), 3: (1, 1, 0, 1), 4: (1, 0, 1, 30), 5: (1, 1, 0, 30),
             6: (0, 1, 0, 30)}
    assert chain.phase_counts([fake_run(log, edges)]) == (3, 1)
    edges[6] = (1, 1, 0, 30)
    with pytest.raises(chain.BenchError):
        chain.phase_counts([fake_run(log, edges)])


def test_phase_counts_of_one_run_a_phase():
    first = fake_run("controller: phase one ones1 2\n", {1: (1, 1, 0, 1), 2: (1, 1, 0, 1), 3: (1, 0, 0, 2)})
    second = fake_run("controller: ones1 2 ones2 1 code 1\n", {1: (0, 1, 0, 30), 2: (1, 1, 0, 30)})
    assert chain.phase_counts([first, second]) == (2, 1)
    with pytest.raises(chain.BenchError):
        chain.phase_counts([second, first])
