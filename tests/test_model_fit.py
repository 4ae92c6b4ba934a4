"""Tank fit of the behavioural model."""

import importlib.util
import json
import re
from pathlib import Path

import numpy as np
import pytest

from honquad import model_fit

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model_fit")
check_bench = load("model")
corners = load("model_corners")

# A tank near the extracted core at fast, whose S step lies above mid tuning
KNOWN = model_fit.TankFit(l_tank=11e-9, c_fixed=1.046e-12, c_lsb=35.1e-15, c_var=218e-15, v_var=1.03, w_var=0.27)


def bench_data(tank=KNOWN, points=bench.FIT_POINTS):
    codes, vtunes = np.array(points, dtype=float).T
    return codes, vtunes, tank.output_hz(codes, vtunes)


def test_capacitance_known_answer():
    # 11 nH resonates with 1.5469 pF at 1.22 GHz, which doubles to 2.44 GHz at the output
    assert model_fit.capacitance(2.44e9, 11e-9) == pytest.approx(1.5469e-12, rel=1e-4)
    assert model_fit.capacitance(1.22e9, 11e-9) == pytest.approx(4 * 1.5469e-12, rel=1e-4)


def test_fit_recovers_known_tank():
    fit = model_fit.fit(*bench_data())
    assert fit.c_fixed == pytest.approx(KNOWN.c_fixed, rel=1e-4)
    assert fit.c_lsb == pytest.approx(KNOWN.c_lsb, rel=1e-3)
    assert fit.c_var == pytest.approx(KNOWN.c_var, rel=1e-3)
    assert fit.v_var == pytest.approx(KNOWN.v_var, abs=1e-3)
    assert fit.w_var == pytest.approx(KNOWN.w_var, rel=1e-3)


def test_fit_predicts_check_codes_outside_fit():
    fit = model_fit.fit(*bench_data())
    for code, vtune in bench.CHECK_POINTS:
        assert model_fit.error_pct(fit.output_hz(code, vtune), KNOWN.output_hz(code, vtune)) < 1e-3


def test_check_points_are_outside_fit():
    fit_codes = {code for code, _vtune in bench.FIT_POINTS}
    for point in bench.CHECK_POINTS:
        assert point not in bench.FIT_POINTS
        assert point[0] not in fit_codes


def test_check_codes_set_each_bit_against_its_neighbours():
    # A bit wired to a neighbour's pin must change the bank at some check code
    codes = [code for code, _vtune in bench.CHECK_POINTS]
    for bit in range(3):
        assert any((code >> bit & 1) != (code >> (bit + 1) & 1) for code in codes)


def test_tuning_ends_alone_miss_mid_tuning():
    # The mean of the two ends in 1/f^2 puts C(0.9 V) at the varactor's mid value, which is off when the step
    # lies above mid tuning, so the shape must come from the sweep
    code, vtune = 8, 0.9
    ends = KNOWN.capacitance(code, [0.2, 1.6])
    mean_hz = 2 / (2 * np.pi * np.sqrt(KNOWN.l_tank * ends.mean()))
    assert model_fit.error_pct(mean_hz, KNOWN.output_hz(code, vtune)) > 1


def test_fit_residuals_are_small_and_signed():
    codes, vtunes, output_hz = bench_data()
    fit = model_fit.fit(codes, vtunes, output_hz)
    assert np.max(np.abs(model_fit.residuals_pct(fit, codes, vtunes, output_hz))) < 1e-4
    high = model_fit.residuals_pct(fit, codes, vtunes, output_hz * 0.99)
    assert np.all(high > 0.99) and np.all(high < 1.03)


def test_fit_rejects_falling_tuning():
    codes, vtunes, output_hz = bench_data()
    falling = KNOWN.output_hz(codes, 1.8 - vtunes)
    with pytest.raises(model_fit.FitError):
        model_fit.fit(codes, vtunes, falling)


def test_fit_rejects_bank_that_raises_frequency():
    codes, vtunes, _output_hz = bench_data()
    rising = KNOWN.output_hz(15 - codes, vtunes)
    with pytest.raises(model_fit.FitError):
        model_fit.fit(codes, vtunes, rising)


@pytest.mark.parametrize("damage", ["nan", "negative", "short", "length", "one_code", "few_tunings"])
def test_fit_rejects_bad_data(damage):
    codes, vtunes, output_hz = bench_data()
    if damage == "nan":
        output_hz[3] = np.nan
    elif damage == "negative":
        output_hz[0] = -output_hz[0]
    elif damage == "short":
        codes, vtunes, output_hz = codes[:4], vtunes[:4], output_hz[:4]
    elif damage == "length":
        output_hz = output_hz[:-1]
    elif damage == "one_code":
        codes = np.zeros_like(codes)
    elif damage == "few_tunings":
        codes = np.array([0, 0, 0, 15, 15, 15], dtype=float)
        vtunes = np.array([0.2, 0.9, 1.6, 0.2, 0.9, 1.6])
        output_hz = KNOWN.output_hz(codes, vtunes)
    with pytest.raises(model_fit.FitError):
        model_fit.fit(codes, vtunes, output_hz)


def test_error_is_a_magnitude_in_both_orders():
    assert model_fit.error_pct(2.4744e9, 2.4500e9) == pytest.approx(0.99592, rel=1e-4)
    assert model_fit.error_pct(2.4500e9, 2.4744e9) == pytest.approx(0.98610, rel=1e-4)
    assert model_fit.error_pct(4.9e9, 2.45e9) == pytest.approx(100)


@pytest.mark.parametrize("pair", [(np.nan, 2.4e9), (2.4e9, 0.0), (-2.4e9, 2.4e9)])
def test_error_rejects_bad_frequencies(pair):
    with pytest.raises(ValueError):
        model_fit.error_pct(*pair)


def test_worst_error_picks_largest_magnitude_in_both_orders():
    # 2% low at the first point, 0.5% high at the second and 1% high at the third
    reference = np.array([2.50e9, 2.40e9, 2.45e9])
    model = reference * np.array([0.98, 1.005, 1.01])
    assert model_fit.worst_error(model, reference) == (0, pytest.approx(2.0, rel=1e-6))
    assert model_fit.worst_error(model[::-1], reference[::-1]) == (2, pytest.approx(2.0, rel=1e-6))
    assert model_fit.worst_error(model[1:], reference[1:]) == (1, pytest.approx(1.0, rel=1e-6))
    assert model_fit.worst_error(model[2:0:-1], reference[2:0:-1]) == (0, pytest.approx(1.0, rel=1e-6))


@pytest.mark.parametrize("pair", [([], []), ([2.4e9, 2.5e9], [2.4e9]), ([2.4e9, np.nan], [2.4e9, 2.5e9]),
                                  ([2.4e9, 2.5e9], [2.4e9, 0.0]), ([[2.4e9]], [[2.4e9]])])
def test_worst_error_rejects_bad_frequencies(pair):
    with pytest.raises(ValueError):
        model_fit.worst_error(*pair)


def bench_environment(monkeypatch, tmp_path, corner="tt", vdd="1.8", temp="27"):
    """Set the variables that signoff gives a command bench, with a run folder of tmp_path."""
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "netlist.spice", "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp,
                        "SIGNOFF_CORNER": corner, "SPICE_USERINIT_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "is not set" in capsys.readouterr().err


def test_bench_fails_on_a_missing_record(tmp_path):
    with pytest.raises(check_bench.whole.WholeError, match="ngspice failed on core_8_0.9V"):
        check_bench.transistors(tmp_path, tmp_path / "no_header.spice", tmp_path / "no_netlist.spice", 8, 0.9)


def test_fit_bench_judges_the_worst_check_point(tmp_path, monkeypatch, capsys):
    # Transistors on the known tank, except code 10, which runs 2% high, and a model that follows the tank exactly
    def transistors(_workdir, _header, _netlist, code, vtune):
        hz = KNOWN.output_hz(code, vtune) * (1.02 if code == 10 else 1.0)
        return hz, 0.5, 50.0

    def model_output(_workdir, _osdi, parameters, points, _vdd):
        tank = model_fit.TankFit(**{name: parameters[name] for name in model_fit.TankFit.__dataclass_fields__})
        hz = np.array([tank.output_hz(code, vtune) for code, vtune in points])
        return hz, hz

    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "transistors", transistors)
    monkeypatch.setattr(bench.model_run, "output_hz", model_output)
    assert bench.main() == 0

    record = json.loads((tmp_path / "fit.json").read_text())
    assert [(check["code"], check["vtune"]) for check in record["check_points"]] == list(bench.CHECK_POINTS)
    assert record["freq_error_pct"] == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-4)
    assert record["check_points"][1]["error_pct"] < 1e-3
    output = capsys.readouterr().out
    assert "worst check at code 10, 0.9 V" in output
    assert f"freq_error_pct = {100 * (1 - 1 / 1.02):.4f}" in output


def known_fits(tmp_path, corners=(("tt", 1.8, 27.0),)):
    parameters = dict(KNOWN.parameters(), amplitude=0.5, fund_rejection_db=45.0)
    record = {"generated": "test", "source": "a test fit",
              "corners": {name: {"vdd": vdd, "temp": temp, "parameters": parameters} for name, vdd, temp in corners}}
    path = tmp_path / "corner_fits.json"
    path.write_text(json.dumps(record))
    return path


def test_committed_fit_is_taken_at_its_own_corner(tmp_path):
    path = known_fits(tmp_path, (("tt", 1.8, 27.0), ("slow", 1.62, -40.0)))
    parameters, source = check_bench.committed_fit("slow", 1.62, -40.0, path)
    assert parameters["c_lsb"] == pytest.approx(KNOWN.c_lsb)
    assert source == "a test fit"
    with pytest.raises(check_bench.BenchError, match="no fit for corner fast"):
        check_bench.committed_fit("fast", 1.98, 85.0, path)
    with pytest.raises(check_bench.BenchError, match="vdd 1.8, not 1.62"):
        check_bench.committed_fit("tt", 1.62, 27.0, path)
    with pytest.raises(check_bench.BenchError, match="temp 27.0, not 85"):
        check_bench.committed_fit("tt", 1.8, 85.0, path)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_corners", "no_parameter"])
def test_committed_fit_rejects_a_bad_file(tmp_path, damage):
    path = known_fits(tmp_path)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:40])
    elif damage == "no_corners":
        path.write_text(json.dumps({"source": "x"}))
    else:
        record = json.loads(path.read_text())
        del record["corners"]["tt"]["parameters"]["w_var"]
        path.write_text(json.dumps(record))
    with pytest.raises(check_bench.BenchError):
        check_bench.committed_fit("tt", 1.8, 27.0, path)


def test_repository_fits_cover_the_corners_and_the_model_defaults():
    record = json.loads((ROOT / "model" / "corner_fits.json").read_text())
    conditions = {name: (fit["vdd"], fit["temp"]) for name, fit in record["corners"].items()}
    assert conditions == {"tt": (1.8, 27.0), "slow": (1.62, -40.0), "fast": (1.98, 85.0)}
    source = (ROOT / "model" / "honquad.va").read_text()
    for name, value in record["corners"]["tt"]["parameters"].items():
        default = float(re.search(rf"parameter real {name} = ([^\s;]+)", source)[1])
        assert default == pytest.approx(value, rel=1e-5), name


def run_check_bench(tmp_path, monkeypatch, factors):
    """Run the check bench on the known tank with transistors off by the given factor at each code."""
    runs = []

    def transistors(_workdir, _header, _netlist, code, vtune):
        runs.append(code)
        return KNOWN.output_hz(code, vtune) * factors.get(code, 1.0), 0.5, 50.0

    def model_output(_workdir, _osdi, parameters, points, _vdd):
        tank = model_fit.TankFit(**{name: parameters[name] for name in model_fit.TankFit.__dataclass_fields__})
        hz = np.array([tank.output_hz(code, vtune) for code, vtune in points])
        return hz, hz

    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(check_bench, "CORNER_FITS", known_fits(tmp_path))
    monkeypatch.setattr(check_bench, "transistors", transistors)
    monkeypatch.setattr(check_bench.model_run, "output_hz", model_output)
    assert check_bench.main() == 0
    return runs, json.loads((tmp_path / "check.json").read_text())


@pytest.mark.parametrize("factors, worst_code", [({5: 0.997, 10: 1.005}, 10), ({5: 1.006, 10: 0.998}, 5)])
def test_check_bench_judges_the_worst_check_point(tmp_path, monkeypatch, capsys, factors, worst_code):
    runs, record = run_check_bench(tmp_path, monkeypatch, factors)
    expected = 100 * abs(1 / factors[worst_code] - 1)
    assert runs == [code for code, _vtune in check_bench.CHECK_POINTS]
    assert [(check["code"], check["vtune"]) for check in record["check_points"]] == list(check_bench.CHECK_POINTS)
    assert record["freq_error_pct"] == pytest.approx(expected, rel=1e-4)
    output = capsys.readouterr().out
    assert f"worst check at code {worst_code}, 0.9 V" in output
    assert f"freq_error_pct = {expected:.4f}" in output


def test_check_bench_stops_at_a_point_beyond_the_row(tmp_path, monkeypatch, capsys):
    # Code 5 runs 2% low, as a bank bit on its neighbour's pin gives, so codes 8 and 10 are not simulated
    runs, record = run_check_bench(tmp_path, monkeypatch, {5: 0.98, 10: 1.05})
    expected = 100 * (1 / 0.98 - 1)
    assert runs == [5]
    assert record["freq_error_pct"] == pytest.approx(expected, rel=1e-4)
    output = capsys.readouterr().out
    assert "the check stops there" in output
    assert f"freq_error_pct = {expected:.4f}" in output


def test_check_bench_fails_without_a_fit_of_its_corner(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path, "fast", "1.98", "85")
    monkeypatch.setattr(check_bench, "CORNER_FITS", known_fits(tmp_path))
    assert check_bench.main() == 1
    assert "no fit for corner fast" in capsys.readouterr().err


def test_check_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert check_bench.main() == 1
    assert "is not set" in capsys.readouterr().err


def test_corner_fits_gathers_each_corner_once(tmp_path):
    paths = []
    for corner, vdd in (("tt", 1.8), ("fast", 1.98)):
        path = tmp_path / f"{corner}.json"
        path.write_text(json.dumps({"corner": corner, "vdd": vdd, "temp": 27.0, "parameters": {"l_tank": 1e-8},
                                    "check_points": [], "freq_error_pct": 0.1, "fit_points": []}))
        paths.append(path)
    record = corners.corner_fits(paths, "a run")
    assert list(record["corners"]) == ["fast", "tt"]
    assert record["corners"]["fast"]["vdd"] == 1.98
    assert "fit_points" not in record["corners"]["tt"]
    with pytest.raises(ValueError, match="two fits of corner tt"):
        corners.corner_fits(paths + [paths[0]], "a run")
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps({"corner": "slow", "vdd": 1.62}))
    with pytest.raises(ValueError, match="lacks"):
        corners.corner_fits([broken], "a run")
