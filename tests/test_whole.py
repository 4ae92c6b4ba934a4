"""Core figures of a whole-circuit record."""

import numpy as np
import pytest

from honquad import raw, whole
from signals import ngspice_like_time, node_voltages, tone


def write_record(path, stop=whole.STOP, q_amplitude=0.6, core_hz=1.2185e9, modulation=0.0):
    time = ngspice_like_time(stop=stop, start=0.0, seed=3, shortest=5e-12, longest=10e-12)
    envelope = 1 + modulation * np.cos(2 * np.pi * 55e6 * time)
    core_i = envelope * tone(time, 0.6, core_hz, 20)
    core_q = tone(time, q_amplitude, core_hz, -70)
    output = tone(time, 0.3, 2 * core_hz, 0)
    raw.write(path, {"time": time, **node_voltages(output, core_i, core_q, 1.5, 0.9)}, "whole-circuit record")
    return path


@pytest.mark.parametrize("modulation", [0.0, 0.2])
def test_core_figures_known_answer(tmp_path, modulation):
    record = whole.record(write_record(tmp_path / "point.raw", modulation=modulation))
    assert record["core_hz"] == pytest.approx(1.2185e9, rel=1e-3 if modulation else 1e-4)
    assert record["amplitudes"]["I"] == pytest.approx(0.6, rel=5e-2 if modulation else 1e-2)
    assert record["amplitudes"]["Q"] == pytest.approx(0.6, rel=1e-2)
    assert np.ptp(record["output"]) == pytest.approx(0.6, rel=1e-2)


@pytest.mark.parametrize("options, message", [
    ({"stop": whole.STOP - 5e-9}, "before"),
    ({"q_amplitude": 0.002}, "Q core did not oscillate"),
    ({"modulation": 0.8}, "no steady frequency"),
])
def test_bad_record_is_refused(tmp_path, options, message):
    with pytest.raises(whole.WholeError, match=message):
        whole.record(write_record(tmp_path / "point.raw", **options))


def test_truncated_record_is_refused(tmp_path):
    path = write_record(tmp_path / "point.raw")
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(raw.RawError, match="truncated"):
        whole.record(path)


@pytest.mark.parametrize("vtune, settled", [(0.2, False), (1.6, False), (0.9, True), (0.6, True)])
def test_mid_tuning_is_recorded_after_the_settling(vtune, settled):
    begin, stop = whole.window(vtune)
    assert (begin, stop) == ((whole.SETTLED_START, whole.SETTLED_STOP) if settled else (whole.START, whole.STOP))
    assert stop - begin > 15e-9


def test_settled_record_reads_its_own_window(tmp_path):
    path = write_record(tmp_path / "point.raw", stop=whole.SETTLED_STOP)
    record = whole.record(path, whole.SETTLED_START, whole.SETTLED_STOP)
    assert record["start"] == whole.SETTLED_START
    assert record["core_hz"] == pytest.approx(1.2185e9, rel=1e-4)
    with pytest.raises(whole.WholeError, match="before"):
        whole.record(write_record(tmp_path / "short.raw"), whole.SETTLED_START, whole.SETTLED_STOP)
