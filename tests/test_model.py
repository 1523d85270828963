import math
import pathlib
import statistics
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import quantizer  # noqa: E402
import run_model  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
BOLTZMANN = 1.380649e-23
REP = 1.21


def params(phase1, phase2, **changes):
    """Ideal modulator with the given COL minus REP in each slot of each phase."""
    phase1 = phase1 if isinstance(phase1, list) else [phase1] * 5
    phase2 = phase2 if isinstance(phase2, list) else [phase2] * 5
    values = {"clock_hz": 2.048e6, "vref": 0.3, "cin": 50e-15, "cfb": 25e-15, "cint": 100e-15,
              "vswing": 1.0}
    for state, vin in enumerate(phase1 + phase2, 1):
        values[f"col_{state}"] = REP + vin
        values[f"rep_{state}"] = REP
        values[f"rcol_{state}"] = 1e-3
        values[f"rrep_{state}"] = 1e-3
    values.update(line_tau_s=1e-12, ota_gain=1e12, ota_offset_v=0.0, comparator_offset_v=0.0,
                  settle_rise=0.0, settle_fall=0.0, temperature_k=300.0, frontend_white=0.0,
                  frontend_flicker=0.0, ota_white=0.0, ota_flicker=0.0, ota_noise_bw_hz=0.0,
                  noise_frontend=0, noise_ota=0, noise_ktc=0, vint_start=0.0)
    values.update(changes)
    return values


def predicted(vin, slot_cycles=32):
    return 5 * slot_cycles * (0.5 + vin / 0.3)


def mirror(values, slot_cycles, gap_cycles):
    """The model's equations without noise, over the controller's schedule of one conversion."""
    clock, cin, cfb, cint = values["clock_hz"], values["cin"], values["cfb"], values["cint"]
    gain_ota, offset = values["ota_gain"], values["ota_offset_v"]
    switched = 1.0 / (cin * clock)
    decay = math.exp(-0.5 / (clock * values["line_tau_s"])) if values["line_tau_s"] > 0 else 0.0
    leak = (1 + 1 / gain_ota) / (1 + 1 / gain_ota + (cin + cfb) / (cint * gain_ota))
    gain = 1 / (1 + (1 + (cin + cfb) / cint) / gain_ota)
    shared = (cin + cfb) / (cin + cfb + cint)

    def targets(state, loaded):
        col, rep = values[f"col_{state}"], values[f"rep_{state}"]
        rcol, rrep = values[f"rcol_{state}"], values[f"rrep_{state}"]
        current = (col - rep) / (switched + rcol + rrep) if loaded else 0.0
        return col - rcol * current, rep + rrep * current

    cycles = []
    for phase in (0, 1):
        for slot in range(5):
            state = 5 * phase + slot + 1
            if slot == 0:
                cycles += [(state, False, True)] * max(gap_cycles, 1)
            else:
                cycles += [(state, False, False)] * gap_cycles
            cycles += [(state, True, False)] * slot_cycles

    col_target, rep_target = targets(1, False)
    col_line, rep_line = col_target, rep_target
    vint = offset * gain_ota / (1 + gain_ota) + values["vint_start"]
    ones = [0, 0]
    for index, (state, run, reset) in enumerate(cycles):
        bit = vint + values["comparator_offset_v"] > 0.0
        col_line = col_target + (col_line - col_target) * decay
        rep_line = rep_target + (rep_line - rep_target) * decay
        col_target, rep_target = targets(state, run)
        col_line = col_target + (col_line - col_target) * decay
        rep_line = rep_target + (rep_line - rep_target) * decay
        if reset:
            vint = offset * gain_ota / (1 + gain_ota)
        elif run:
            ones[state > 5] += bit
            charge = cin * (col_line - rep_line) - cfb * values["vref"] * (1.0 if bit else -1.0) \
                + (cin + cfb) * offset
            change = leak * vint + gain * charge / cint - vint
            settle = values["settle_rise"] if change < 0 else values["settle_fall"]
            vint += change * (1.0 - shared * settle)
            vint = min(max(vint, -values["vswing"]), values["vswing"])
    return ones[0], ones[1]


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    run_model.build(folder, "icarus")
    return folder


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilator")
    run_model.build(folder, "verilator")
    return folder


@pytest.mark.parametrize("vin1, vin2", [(0.04, -0.02), (-0.02, 0.04)])
def test_ideal_counts_follow_the_input_with_its_sign(icarus, vin1, vin2):
    results = run_model.run(icarus, "icarus", params(vin1, vin2), 1, 32, 16, 2)
    assert len(results) == 2
    for ones1, ones2, code in results:
        assert abs(ones1 - predicted(vin1)) <= 1
        assert abs(ones2 - predicted(vin2)) <= 1
        assert code == ones1 - ones2
    assert results.noise_sources == ()


def test_counted_bits_follow_the_transistors_cycle_order(icarus):
    # the ideal quantizer counts the bit strobed where run rose, integrates every counted bit
    # and holds through the gaps; each phase count must match it exactly
    phase1 = [0.0412345, -0.0123457, 0.0876543, 0.0234567, -0.0654321]
    phase2 = [-0.0312345, 0.0523457, -0.0176543, 0.0734567, 0.0054321]
    results = run_model.run(icarus, "icarus", params(phase1, phase2), 1, 32, 16, 1)
    assert results[0][0] == quantizer.phase_count(phase1, 32)
    assert results[0][1] == quantizer.phase_count(phase2, 32)


def test_model_follows_its_equations(icarus):
    values = params([0.041, 0.037, 0.045, 0.039, 0.043], [0.006, 0.002, 0.009, 0.004, 0.007],
                    ota_gain=300.0, ota_offset_v=0.0012, comparator_offset_v=-0.003,
                    settle_rise=0.2, settle_fall=0.05, line_tau_s=1.5e-6, vswing=0.12)
    for state in range(1, 11):
        values[f"rcol_{state}"] = 4e5 + 3e4 * state
        values[f"rrep_{state}"] = 5e5 - 2e4 * state
    results = run_model.run(icarus, "icarus", values, 1, 48, 3, 1)
    assert results[0][:2] == mirror(values, 48, 3)


def test_unequal_settling_moves_the_count_by_its_sign(icarus):
    # half-scale input, only falling outputs short by 0.2 of (Cin + Cfb) / (Cin + Cfb + Cint):
    # the ones density of steps a + b and a - b balances at (a + b) / (a + b + (b - a)(1 - s))
    shortfall = 0.2 * 75 / 175
    step, reference = 0.5 * 0.03, 0.075
    density = (reference + step) / ((reference + step) + (reference - step) * (1 - shortfall))
    values = params(0.03, 0.03, settle_rise=0.2)
    ones1, ones2, _ = run_model.run(icarus, "icarus", values, 1, 64, 8, 1)[0]
    assert abs(ones1 - 320 * density) <= 1.5
    assert abs(ones2 - 320 * density) <= 1.5
    assert ones1 - predicted(0.03, 64) >= 5


def test_switched_capacitor_load_attenuates_the_input(icarus):
    # phase 1 states see rcol + rrep equal to 1/(Cin f), which halves 120 mV; phase 2 is unloaded
    switched = 1 / (50e-15 * 2.048e6)
    values = params(0.12, 0.12)
    for state in range(1, 6):
        values[f"rcol_{state}"] = 0.75 * switched
        values[f"rrep_{state}"] = 0.25 * switched
    ones1, ones2, code = run_model.run(icarus, "icarus", values, 1, 32, 16, 1)[0]
    assert abs(ones1 - predicted(0.06)) <= 1
    assert abs(ones2 - predicted(0.12)) <= 1
    assert abs(code + 32) <= 2


def test_ota_offset_adds_to_both_phases_with_the_sampling_capacitors(icarus):
    # (Cin + Cfb) / Cin times 10 mV at the input, 8 counts a phase of 160
    ones1, ones2, code = run_model.run(icarus, "icarus", params(0.04, -0.02, ota_offset_v=0.01),
                                       1, 32, 16, 1)[0]
    assert abs(ones1 - predicted(0.055)) <= 1
    assert abs(ones2 - predicted(-0.005)) <= 1


def test_integrator_started_at_the_rail_is_reset_with_no_gap(icarus):
    results = [run_model.run(icarus, "icarus", params(0.04, -0.02, vint_start=start), 1, 32, 0, 1)[0]
               for start in (0.0, 1.0, -1.0)]
    assert results[0] == results[1] == results[2]
    assert abs(results[0][0] - predicted(0.04)) <= 1


def noisy(**changes):
    # a few codes rms, so that every source shows in the codes
    return params(0.036, -0.0005, frontend_white=1e-9, frontend_flicker=1e-5, ota_white=2e-11,
                  ota_flicker=5e-6, ota_noise_bw_hz=5e6, noise_frontend=1, noise_ota=1,
                  noise_ktc=1, **changes)


def test_simulators_give_the_same_codes_with_noise(icarus, verilator):
    by_icarus = run_model.run(icarus, "icarus", noisy(), 5, 32, 16, 4)
    by_verilator = run_model.run(verilator, "verilator", noisy(), 5, 32, 16, 4)
    assert list(by_icarus) == list(by_verilator)
    assert by_icarus.noise_sources == ("frontend", "ota", "ktc")
    assert "estimated" in by_icarus.noise_note
    assert len({code for _, _, code in by_icarus}) > 1


def test_seed_sets_the_noise(verilator):
    first = run_model.run(verilator, "verilator", noisy(), 3, 32, 16, 6)
    again = run_model.run(verilator, "verilator", noisy(), 3, 32, 16, 6)
    other = run_model.run(verilator, "verilator", noisy(), 4, 32, 16, 6)
    assert list(first) == list(again)
    assert [code for _, _, code in first] != [code for _, _, code in other]


# code variance of 640 counted cycles a phase; each source alone, sized for a code rms of about 6
SLOT, GAP, COUNTED = 128, 1, 640
CODE_VARIANCE = 36.0
COUNT_PER_VOLT = COUNTED / 0.3
SAMPLING = (75e-15 / 50e-15) ** 2


def white_density(variance_per_sample):
    return CODE_VARIANCE / (2 * COUNTED) * 0.3 ** 2 / variance_per_sample


NOISE_CASES = {
    # 4 ln2 K for the difference of two adjacent phase means
    "frontend flicker": (dict(noise_frontend=1, frontend_flicker=CODE_VARIANCE / COUNT_PER_VOLT ** 2
                              / (4 * math.log(2))), CODE_VARIANCE),
    "ota flicker": (dict(noise_ota=1, ota_flicker=CODE_VARIANCE / COUNT_PER_VOLT ** 2
                         / (4 * math.log(2)) / SAMPLING), CODE_VARIANCE),
    # white over the Nyquist band of the 2.048 MHz clock
    "frontend white": (dict(noise_frontend=1, frontend_white=white_density(1.024e6)), CODE_VARIANCE),
    "ota white": (dict(noise_ota=1, ota_white=white_density(5e6 * SAMPLING), ota_noise_bw_hz=5e6),
                  CODE_VARIANCE),
    # 2kT(Cin + Cfb)/Cin^2 a sample, at a temperature that makes it large enough to see
    "ktc": (dict(noise_ktc=1, temperature_k=white_density(2 * BOLTZMANN * 75e-15 / 50e-15 ** 2)),
            CODE_VARIANCE),
}


@pytest.mark.parametrize("case", sorted(NOISE_CASES))
def test_noise_sources_give_the_code_variance_they_are_sized_for(verilator, case):
    changes, expected = NOISE_CASES[case]
    results = run_model.run(verilator, "verilator", params(0.0, 0.0, **changes), 11, SLOT, GAP, 600)
    variance = statistics.variance([code for _, _, code in results])
    assert variance == pytest.approx(expected, rel=0.2)

    # the source's own share of each code, before quantization: the code less it stays within
    # a count or two of the noise-free code
    source = case.split()[0]
    shares = [noise[source] for noise in results.noise_codes]
    assert statistics.variance(shares) == pytest.approx(expected, rel=0.2)
    quiet, = run_model.run(verilator, "verilator", params(0.0, 0.0), 11, SLOT, GAP, 1)
    assert max(abs(code - share - quiet[2]) for (_, _, code), share in zip(results, shares)) < 2.5
    others = [name for name in run_model.SOURCES_OF_NOISE if name != source]
    assert all(noise[name] == 0.0 for noise in results.noise_codes for name in others)


@pytest.mark.parametrize("name, message", [
    ("missing_key.txt", "parameter 'vswing' missing"),
    ("garbled_value.txt", "'50f' is not a number"),
    ("unknown_key.txt", "unknown parameter 'cload'"),
    ("three_words.txt", "expected a name and a value"),
    ("no_such_file.txt", "cannot open parameter file"),
])
def test_bad_parameter_files_stop_the_model(icarus, name, message):
    with pytest.raises(run_model.ModelError, match=message):
        run_model.run(icarus, "icarus", CASES / name, 1, 32, 16, 1)


def test_comments_and_blank_lines_are_read(icarus):
    results = run_model.run(icarus, "icarus", CASES / "commented.txt", 1, 32, 16, 1)
    assert results.noise_sources == ("frontend", "ota", "ktc")
    assert abs(results[0][0] - predicted(0.04 * 9.765625 / 10.765625)) <= 2


def test_write_params_refuses_incomplete_or_garbled_sets(tmp_path):
    values = params(0.0, 0.0)
    del values["vswing"]
    with pytest.raises(run_model.ModelError, match="vswing"):
        run_model.write_params(tmp_path / "a.txt", values)
    with pytest.raises(run_model.ModelError, match="not a finite"):
        run_model.write_params(tmp_path / "b.txt", params(0.0, 0.0, cin=float("nan")))
    with pytest.raises(run_model.ModelError, match="0 or 1"):
        run_model.write_params(tmp_path / "c.txt", params(0.0, 0.0, noise_ota=2))
    run_model.write_params(tmp_path / "d.txt", params(0.01, 0.02))
    assert run_model.read_params(tmp_path / "d.txt") == params(0.01, 0.02)


def test_run_refuses_wrong_arguments(icarus):
    with pytest.raises(run_model.ModelError, match="slot_cycles"):
        run_model.run(icarus, "icarus", params(0.0, 0.0), 1, 4096, 16, 1)
    with pytest.raises(run_model.ModelError, match="unknown simulator"):
        run_model.run(icarus, "xcelium", params(0.0, 0.0), 1, 32, 16, 1)


def test_output_without_every_conversion_fails():
    text = "conversion 1 ones1 101 ones2 69 code 32\n"
    assert run_model.parse_conversions(text, 1) == [(101, 69, 32)]
    with pytest.raises(run_model.ModelError, match="2 expected|expected 2"):
        run_model.parse_conversions(text, 2)
    with pytest.raises(run_model.ModelError, match="unparsed"):
        run_model.parse_conversions("conversion 1 ones1 101 ones2 sixty code 32\n", 1)
    with pytest.raises(run_model.ModelError, match="is not"):
        run_model.parse_conversions("conversion 1 ones1 101 ones2 69 code 31\n", 1)


def test_noise_lines_garbled_or_missing_fail():
    text = "noise 1 frontend 0.5 ota -0.25 ktc 0.125\n"
    assert run_model.parse_noise(text, 1) == [{"frontend": 0.5, "ota": -0.25, "ktc": 0.125}]
    with pytest.raises(run_model.ModelError, match="expected 2"):
        run_model.parse_noise(text, 2)
    with pytest.raises(run_model.ModelError, match="unparsed"):
        run_model.parse_noise("noise 1 frontend 0.5 ota half ktc 0.125\n", 1)
    with pytest.raises(run_model.ModelError, match="not finite"):
        run_model.parse_noise("noise 1 frontend nan ota 0 ktc 0\n", 1)


def test_pattern_outside_the_dem_states_stops_the_run(tmp_path):
    executable = tmp_path / "dem.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), str(run_model.SOURCES[1]),
                    str(CASES / "dem_pattern_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(executable), f"+params={CASES / 'commented.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "held while run was low" in result.stdout
    assert "no stop" not in result.stdout
    assert "unit_on 00011 is no DEM state" in result.stdout + result.stderr
