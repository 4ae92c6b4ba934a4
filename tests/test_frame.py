"""Known answers for the test-mode frame decoder."""

import numpy as np
import pytest

from honquad import frame

VDD = 1.8
PERIOD = 100e-9
RISE = 1e-9
# sdo moves this long after the rising clk_ref edge
DATA_DELAY = 3e-9


def ramp_wave(time, changes, initial):
    """A logic level that ramps between 0 and VDD in RISE at each (time, level) in changes."""
    wave = np.full(time.shape, initial * VDD)
    for moment, level in changes:
        ramp = np.clip((time - moment) / RISE, 0.0, 1.0)
        before = np.interp(moment, time, wave)
        wave = np.where(time >= moment, before + (level * VDD - before) * ramp, wave)
    return wave


def waveform(bits, lead=5, tail=5, seed=3):
    """time, clk_ref, sdo and sdo_valid for the bits shifted out after lead idle cycles."""
    cycles = lead + len(bits) + tail
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-9, 0.6e-9, int(cycles * PERIOD / 0.2e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < cycles * PERIOD]

    clock_changes = []
    for cycle in range(cycles):
        clock_changes += [(cycle * PERIOD, 1), (cycle * PERIOD + PERIOD / 2, 0)]
    clock = ramp_wave(time, clock_changes, 0)

    # Data and valid change just after the rising edge that starts each bit
    data_changes, valid_changes = [], [((lead) * PERIOD + DATA_DELAY, 1)]
    for index, bit in enumerate(bits):
        data_changes.append(((lead + index) * PERIOD + DATA_DELAY, bit))
    data_changes.append(((lead + len(bits)) * PERIOD + DATA_DELAY, 0))
    valid_changes.append(((lead + len(bits)) * PERIOD + DATA_DELAY, 0))
    return time, clock, ramp_wave(time, data_changes, 0), ramp_wave(time, valid_changes, 0)


def frame_bits(alive, count, width=24):
    return [alive] + [(count >> shift) & 1 for shift in range(width - 1, -1, -1)]


def test_good_frame():
    # An uneven count catches a reversed bit order and a frame sampled on the rising edge
    print("decoding alive 1, count 0x00a3c5")
    alive, count = frame.decode_frame(*waveform(frame_bits(1, 0x00A3C5)), VDD)
    assert alive is True
    assert count == 0x00A3C5


def test_highest_bits():
    print("decoding alive 1, count 0x800001")
    assert frame.decode_frame(*waveform(frame_bits(1, 0x800001)), VDD) == (True, 0x800001)


def test_dead_flag():
    print("decoding a dead frame")
    assert frame.decode_frame(*waveform(frame_bits(0, 0)), VDD) == (False, 0)


def test_dead_flag_with_count():
    print("decoding alive 0 with a count")
    assert frame.decode_frame(*waveform(frame_bits(0, 1250)), VDD) == (False, 1250)


def test_short_frame():
    print("refusing a 24-bit frame")
    with pytest.raises(ValueError, match="24 bits"):
        frame.decode_frame(*waveform(frame_bits(1, 1250, width=23)), VDD)


def test_long_frame():
    print("refusing a 26-bit frame")
    with pytest.raises(ValueError, match="26 bits"):
        frame.decode_frame(*waveform(frame_bits(1, 1250, width=25)), VDD)


def test_no_frame():
    print("refusing a record without a frame")
    time, clock, data, valid = waveform(frame_bits(1, 1250))
    with pytest.raises(ValueError, match="no frame"):
        frame.decode_frame(time, clock, data, np.zeros_like(valid), VDD)


def test_frame_cut_off():
    print("refusing a frame cut off by the end of the record")
    time, clock, data, valid = waveform(frame_bits(1, 1250), tail=0)
    keep = time < 28 * PERIOD
    with pytest.raises(ValueError, match="cut off"):
        frame.decode_frame(time[keep], clock[keep], data[keep], valid[keep], VDD)


def test_unreadable_level():
    print("refusing sdo at half the supply")
    time, clock, data, valid = waveform(frame_bits(1, 1250))
    with pytest.raises(ValueError, match="neither low nor high"):
        frame.decode_frame(time, clock, np.where(time > 10 * PERIOD, 0.5 * VDD, data), valid, VDD)


def test_two_frames():
    print("decoding two frames")
    bits = frame_bits(1, 640) + [0, 0, 0] + frame_bits(1, 1251)
    time, clock, data, valid = waveform(bits)
    # Drop valid between the frames
    gap = (time > (5 + 25) * PERIOD) & (time < (5 + 28) * PERIOD + DATA_DELAY)
    valid = np.where(gap, 0.0, valid)
    assert frame.decode_frames(time, clock, data, valid, VDD) == [(True, 640), (True, 1251)]
    with pytest.raises(ValueError, match="2 frames"):
        frame.decode_frame(time, clock, data, valid, VDD)


def test_garbled_input():
    print("refusing waveforms of unequal length and a NaN")
    time, clock, data, valid = waveform(frame_bits(1, 1250))
    with pytest.raises(ValueError):
        frame.decode_frame(time, clock[:-1], data, valid, VDD)
    data = data.copy()
    data[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        frame.decode_frame(time, clock, data, valid, VDD)


def test_core_frequency():
    print("converting counts to core frequency")
    # 8 x count x 10 MHz / gate
    assert frame.core_mhz(19531) == pytest.approx(1525.8594, abs=1e-4)
    assert frame.core_mhz(312, gate_cycles=16) == pytest.approx(1560.0)
    assert frame.expected_count(195e6, gate_cycles=16) == pytest.approx(312.0)
    assert frame.expected_count(152.6e6) == pytest.approx(15626.24)
