#!/usr/bin/env python3
"""Input third-order intercept from a two-tone transient.

Reads the record that benches/iip3.sp writes with wrdata (one time column,
then v(out) and v(src)), takes the last whole beat periods, and prints the
intercept of the worse of the two third-order products.
"""
import argparse
import math
import os
import sys

import numpy as np


class RecordError(Exception):
    pass


def read_record(path, names=("v(out)", "v(src)")):
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path} holds no samples")
    header = lines[0]
    try:
        columns = {name: header.index(name) for name in ("time",) + tuple(names)}
    except ValueError:
        raise RecordError(f"{path} lacks a header with time, {' and '.join(names)}: {header}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(fields[columns[name]]) for name in ("time",) + tuple(names)])
        except ValueError:
            raise RecordError(f"{path} line {number} is not numeric: {' '.join(fields)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not finite")
    return data[:, 0], data[:, 1], data[:, 2]


def tone(time, signal, frequency):
    """Amplitude of one tone by a single-bin transform over a coherent window."""
    phase = np.exp(-2j * math.pi * frequency * time)
    return 2.0 * abs(np.sum(signal * phase)) / len(signal)


def intercept(time, out, src, f1, f2, rsource, beats=1):
    step = np.diff(time)
    if len(step) == 0 or np.any(step <= 0):
        raise RecordError("time does not increase")
    if np.max(np.abs(step - step[0])) > 1e-6 * step[0]:
        raise RecordError("time step is not uniform (linearize the record first)")
    beat = 1.0 / abs(f2 - f1)
    window = beats * beat
    count = int(round(window / step[0]))
    if abs(count * step[0] - window) > 1e-3 * step[0]:
        raise RecordError("the time step does not divide the beat period")
    if count > len(time):
        raise RecordError(f"record covers {time[-1] - time[0]:.3e} s, less than {window:.3e} s")
    time, out, src = time[-count:], out[-count:], src[-count:]

    low, high = 2 * f1 - f2, 2 * f2 - f1
    amplitude = {f: tone(time, out, f) for f in (f1, f2, low, high)}
    drive = {f: tone(time, src, f) for f in (f1, f2)}
    floor = 1e-9 * max(amplitude[f1], amplitude[f2])
    for f in (f1, f2):
        if drive[f] <= 0 or amplitude[f] <= 0:
            raise RecordError(f"no tone at {f:.4e} Hz")
    for f in (low, high):
        if amplitude[f] <= floor:
            raise RecordError(f"no third-order product above the numerical floor at {f:.4e} Hz")

    # available power of each tone from its open-circuit amplitude
    pin = {f: 10 * math.log10(drive[f] ** 2 / (8 * rsource) / 1e-3) for f in (f1, f2)}
    lower = pin[f1] + 10 * math.log10(amplitude[f1] / amplitude[low])
    upper = pin[f2] + 10 * math.log10(amplitude[f2] / amplitude[high])
    return {
        "iip3_dbm": min(lower, upper),
        "iip3_lower_dbm": lower,
        "iip3_upper_dbm": upper,
        "iip3_pin_dbm": min(pin.values()),
        "iip3_gain_db": 20 * math.log10(2 * amplitude[f1] / drive[f1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "iip3.data"))
    parser.add_argument("--f1", type=float, default=2.44e9)
    parser.add_argument("--f2", type=float, default=2.45e9)
    parser.add_argument("--rsource", type=float, default=50.0)
    parser.add_argument("--beats", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        time, out, src = read_record(args.record)
        figures = intercept(time, out, src, args.f1, args.f2, args.rsource, args.beats)
    except RecordError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
