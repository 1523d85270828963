import math

import numpy as np
import pytest

import model_params
from wrdata import DataError


def test_noise_fit_recovers_white_floor_and_flicker():
    frequency = np.logspace(0, 6, 61)
    white, flicker = 1e-14, 2e-11
    density = np.sqrt(white + flicker / frequency)
    fitted = model_params.fit_noise(frequency, density, (3e3, 1e4))
    assert fitted[0] == pytest.approx(white, rel=0.1)
    assert fitted[1] == pytest.approx(flicker, rel=0.05)


def test_noise_fit_refuses_a_sweep_without_its_bands_or_with_bad_values():
    frequency = np.logspace(0, 2, 21)
    with pytest.raises(model_params.ParameterError):
        model_params.fit_noise(frequency, np.full(21, 1e-7), (3e3, 1e4))
    with pytest.raises(model_params.ParameterError):
        model_params.fit_noise(np.logspace(0, 4, 41), np.zeros(41), (3e3, 1e4))


def edges(pwl):
    values = [float(token.rstrip("n")) for token in pwl[4:-1].split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, time):
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


# (fall, rise, transition) in ns from the phi1e fall that ends phi1
PHASE_EDGES = {"phi1e": (0.0, 253.2, 0.4), "phi1": (0.25, 253.45, 0.5),
               "phi2e": (244.65, 7.7, 0.4), "phi2": (244.9, 7.95, 0.5)}


def test_phases_never_overlap_and_complements_are_inverted():
    phi1 = edges(model_params.phase_pwl("phi1", 3.3, PHASE_EDGES))
    phi2 = edges(model_params.phase_pwl("phi2", 3.3, PHASE_EDGES))
    phi2b = edges(model_params.phase_pwl("phi2", 3.3, PHASE_EDGES, inverted=True))
    for time in np.arange(0, model_params.SETTLE_CYCLES * model_params.PERIOD_NS, 0.25):
        assert min(level_at(phi1, time), level_at(phi2, time)) < 0.1
        assert level_at(phi2, time) + level_at(phi2b, time) == pytest.approx(3.3)
    # phi2 is off through the reset cycles and on in the middle of every later cycle
    middle = model_params.PERIOD_NS * 0.25
    assert level_at(phi2, middle) == 0.0
    assert level_at(phi2, model_params.RESET_CYCLES * model_params.PERIOD_NS + middle) == pytest.approx(3.3)


def settling_table(path, residual):
    """Phase edges every 100 ns, the output stepping by +-75 mV in each phi2 and vg left
    residual of the virtual-ground step where phi2e ends."""
    time = np.arange(0, 1000e-9, 0.1e-9)
    phase = time % 100e-9
    phi2e = np.where((phase > 10e-9) & (phase < 50e-9), 3.3, 0.0)
    phi1e = np.where((phase > 55e-9) | (phase < 5e-9), 3.3, 0.0)
    cycle = np.floor(time / 100e-9)
    out = np.zeros_like(time)
    vg = np.full_like(time, 1.65)
    level = 1.65
    for number in range(10):
        inside = cycle == number
        change = 0.075 if number % 2 == 0 else -0.075
        after = inside & (phase > 50e-9)
        out[inside] = level
        out[after] = level + change
        step = -100e-15 * change / 175e-15
        vg[inside & (phase > 10e-9) & (phase < 50e-9)] = 1.65 + residual * step
        level += change
    with open(path, "w") as handle:
        handle.write("time v(xint.vg) v(vcm) v(out) v(phi2e) v(phi1e)\n")
        for row in zip(time, vg, np.full_like(time, 1.65), out, phi2e, phi1e):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_settling_reads_the_residual_of_each_sign(tmp_path):
    path = tmp_path / "model_settling.txt"
    settling_table(path, 0.01)
    figures = model_params.settling_from(path, 3.3)
    assert figures["settle_rise"] == pytest.approx(0.01, rel=0.05)
    assert figures["settle_fall"] == pytest.approx(0.01, rel=0.05)


def test_settling_without_its_waveform_fails(tmp_path):
    with pytest.raises(DataError):
        model_params.settling_from(tmp_path / "none.txt", 3.3)
    (tmp_path / "short.txt").write_text("time v(xint.vg)\n0 1.65\n1e-9 1.65\n")
    with pytest.raises(DataError):
        model_params.settling_from(tmp_path / "short.txt", 3.3)


def edges_table(path, shift_ns=0.0, phi2_ramp_ns=0.4, missing=None):
    """Four periods of phases built from PHASE_EDGES, moved by shift_ns, each edge a straight
    ramp of 0.4 ns (phi2's of phi2_ramp_ns); missing drops a column."""
    period = model_params.PERIOD_NS
    time = np.arange(0.0, 4 * period, 0.01)
    columns = {}
    for name, (fall, rise, _) in PHASE_EDGES.items():
        ramp = phi2_ramp_ns if name == "phi2" else 0.4
        local = (time - shift_ns) % period
        up = np.clip((local - rise) / ramp + 0.5, 0, 1)
        down = np.clip((local - fall) / ramp + 0.5, 0, 1)
        if rise > fall:
            level = 1 - down + up
        else:
            level = up - down
        columns[f"v({name})"] = 3.3 * np.clip(level, 0, 1)
    names = [name for name in columns if name != missing]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for index in range(time.size):
            handle.write(f"{time[index] * 1e-9:.12e} " + " ".join(f"{columns[name][index]:.6e}" for name in names)
                         + "\n")


def test_edges_are_read_from_the_phi1e_fall(tmp_path):
    path = tmp_path / "model_edges.txt"
    edges_table(path, shift_ns=100.0, phi2_ramp_ns=1.2)
    measured = model_params.edges_from(path, 3.3)
    for name, (fall, rise, _) in PHASE_EDGES.items():
        ramp = 1.2 if name == "phi2" else 0.4
        assert measured[name][0] == pytest.approx(fall, abs=0.02)
        assert measured[name][1] == pytest.approx(rise, abs=0.02)
        assert measured[name][2] == pytest.approx(0.8 * ramp, abs=0.03)


def test_edges_without_a_phase_fail(tmp_path):
    path = tmp_path / "model_edges.txt"
    edges_table(path, missing="v(phi2e)")
    with pytest.raises(DataError):
        model_params.edges_from(path, 3.3)
    (tmp_path / "flat.txt").write_text("time v(phi1e) v(phi1) v(phi2e) v(phi2)\n0 0 0 0 0\n1e-6 0 0 0 0\n")
    with pytest.raises(model_params.ParameterError):
        model_params.edges_from(tmp_path / "flat.txt", 3.3)


def test_a_stopped_transient_runs_again_with_the_next_options(monkeypatch, tmp_path):
    decks = []

    def fake_run(folder, name, text):
        decks.append((name, text))
        if len(decks) < 3:
            raise model_params.ngspice_run.SimulationError("gave up")
        return "log", 1.0

    monkeypatch.setattr(model_params.ngspice_run, "run", fake_run)
    text = "title\n.options method=gear\n.control\ntran 1n 10n\n.endc\n.end\n"
    assert model_params.run_transient(tmp_path, "model_edges", text) == ("log", 1.0)
    assert [name for name, _ in decks] == ["model_edges", "model_edges_try2", "model_edges_try3"]
    assert decks[0][1] == text
    second = decks[1][1].splitlines()
    assert second.index(f".options {model_params.TRANSIENT_TRIES[1]}") == second.index(".control") - 1


def test_a_transient_that_stops_in_every_try_fails(monkeypatch, tmp_path):
    def fake_run(folder, name, text):
        raise model_params.ngspice_run.SimulationError("gave up")

    monkeypatch.setattr(model_params.ngspice_run, "run", fake_run)
    with pytest.raises(model_params.ngspice_run.SimulationError):
        model_params.run_transient(tmp_path, "model_settling", ".control\n.endc\n")
