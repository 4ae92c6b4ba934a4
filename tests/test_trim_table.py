"""Fit records of the trim table."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_table", ROOT / "benches" / "trim_table.py")
trim_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_table)

CHECKS = [{"code": 5, "vtune": 0.9, "transistors_mhz": 2590.0, "model_mhz": 2594.3, "error_pct": 0.166},
          {"code": 10, "vtune": 0.9, "transistors_mhz": 2413.0, "model_mhz": 2414.1, "error_pct": 0.046}]
RECORD = {"corner": "tt", "vdd": 1.8, "temp": 27.0, "parameters": {"c_lsb": 42e-15}, "check_points": CHECKS,
          "freq_error_pct": 0.166}


def write(tmp_path, record):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(record))
    return path


def test_reads_every_check_point(tmp_path):
    record = trim_table.read_fit(write(tmp_path, RECORD))
    sentence = trim_table.check_sentence(record)
    print(sentence)
    assert "2594.3 against 2590.0 MHz at code 5" in sentence
    assert "2414.1 against 2413.0 MHz at code 10" in sentence
    assert sentence.endswith("a worst error of 0.17%.")


@pytest.mark.parametrize("damage", ["single", "empty", "no_model", "garbled"])
def test_rejects_a_fit_without_its_check_points(tmp_path, damage):
    record = dict(RECORD)
    if damage == "single":
        record["check_point"] = record.pop("check_points")[0]
    elif damage == "empty":
        record["check_points"] = []
    elif damage == "no_model":
        record["check_points"] = [{key: value for key, value in CHECKS[0].items() if key != "model_mhz"}]
    path = write(tmp_path, record)
    if damage == "garbled":
        path.write_text(path.read_text()[:40])
    with pytest.raises(SystemExit, match="holds no model fit"):
        trim_table.read_fit(path)
