"""Test-mode frame decoding."""

import numpy as np

from honquad import trim

COUNT_BITS = 24
FRAME_BITS = COUNT_BITS + 1

# A level sampled between these fractions of the supply cannot be read as a bit
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be one-dimensional with at least two samples")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise ValueError(f"a signal of shape {signal.shape} against time of shape {time.shape}")
        arrays.append(signal)
    if not all(np.all(np.isfinite(array)) for array in [time] + arrays):
        raise ValueError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly ascending")
    return time, arrays


def falling_edges(time, clock, vdd):
    """Times at which the clock falls through half the supply, linearly interpolated."""
    time, (clock,) = _check(time, clock)
    level = clock - vdd / 2
    falling = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    fraction = level[falling] / (level[falling] - level[falling + 1])
    return time[falling] + fraction * (time[falling + 1] - time[falling])


def _bits(values, vdd, name):
    low = values <= LOW_FRACTION * vdd
    high = values >= HIGH_FRACTION * vdd
    unreadable = np.flatnonzero(~(low | high))
    if unreadable.size:
        first = unreadable[0]
        raise ValueError(f"{name} reads {values[first]:.3f} V at falling edge {first}, neither low nor high")
    return high.astype(int)


def decode_frames(time, clk_ref, sdo, sdo_valid, vdd):
    """Every frame as (alive, count), with sdo and sdo_valid sampled on the falling edges of clk_ref."""
    time, (clk_ref, sdo, sdo_valid) = _check(time, clk_ref, sdo, sdo_valid)
    if not vdd > 0:
        raise ValueError(f"bad supply {vdd} V")

    # Sample on the falling edges, half a cycle after sdo moves
    edges = falling_edges(time, clk_ref, vdd)
    if edges.size < 2:
        raise ValueError(f"{edges.size} falling clk_ref edges in the record")
    valid = _bits(np.interp(edges, time, sdo_valid), vdd, "sdo_valid")
    data = np.interp(edges, time, sdo)

    # Split the samples into runs of sdo_valid
    steps = np.diff(np.concatenate(([0], valid, [0])))
    starts = np.flatnonzero(steps == 1)
    stops = np.flatnonzero(steps == -1)
    if starts.size == 0:
        raise ValueError("no frame: sdo_valid is never high at a falling clk_ref edge")

    frames = []
    for first, end in zip(starts, stops):
        if first == 0 or end == valid.size:
            raise ValueError("a frame is cut off by the edge of the record")
        if end - first != FRAME_BITS:
            raise ValueError(f"a frame of {end - first} bits, not {FRAME_BITS}")
        bits = _bits(data[first:end], vdd, "sdo")
        count = 0
        for bit in bits[1:]:
            count = 2 * count + int(bit)
        frames.append((bool(bits[0]), count))
    return frames


def decode_frame(time, clk_ref, sdo, sdo_valid, vdd):
    """The one frame in the record as (alive, count)."""
    frames = decode_frames(time, clk_ref, sdo, sdo_valid, vdd)
    if len(frames) != 1:
        raise ValueError(f"{len(frames)} frames in the record, not 1")
    return frames[0]


def core_mhz(count, gate_cycles=trim.GATE_CYCLES, reference_mhz=trim.REFERENCE_MHZ):
    """I core frequency in MHz from a count of div8 edges over the gate."""
    return trim.output_mhz(count, gate_cycles, reference_mhz) / 2


def expected_count(div8_hz, gate_cycles=trim.GATE_CYCLES, reference_hz=trim.REFERENCE_MHZ * 1e6):
    """Ideal count of div8 edges over the gate, not rounded."""
    return div8_hz * gate_cycles / reference_hz
