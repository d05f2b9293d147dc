#!/usr/bin/env python3
"""Gain of the whole-circuit transient at 2.44 GHz.

Reads the record that benches/top.sp writes with wrdata (time, v(rf_out) and
v(rf_src) on a uniform grid), takes the last whole carrier cycles, and prints
the voltage gain from the port's incident voltage, half the open-circuit
source, to the loaded output.
"""
import argparse
import math
import os
import sys

from iip3 import RecordError, read_record, tone


def gain(time, out, src, frequency):
    step = time[1:] - time[:-1]
    if len(step) == 0 or min(step) <= 0:
        raise RecordError("time does not increase")
    if max(abs(step - step[0])) > 1e-3 * step[0]:
        raise RecordError("time step is not uniform (linearize the record first)")
    interval = (time[-1] - time[0]) / (len(time) - 1)
    span = len(time) * interval
    cycles = math.floor(span * frequency + 1e-6)
    if cycles < 10:
        raise RecordError(f"the record covers {span * frequency:.3f} carrier cycles, fewer than 10")
    count = int(round(cycles / frequency / interval))
    if abs(count * interval * frequency - cycles) > 1e-3:
        raise RecordError("the time step does not divide a whole number of carrier cycles")
    time, out, src = time[-count:], out[-count:], src[-count:]
    incident = tone(time, src, frequency) / 2
    output = tone(time, out, frequency)
    if incident <= 0 or output <= 0:
        raise RecordError("no tone in the record")
    return {"gain_db": 20 * math.log10(output / incident),
            "top_incident_mv": 1e3 * incident,
            "top_output_mv": 1e3 * output}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "top.data"))
    parser.add_argument("--frequency", type=float, default=2.44e9)
    args = parser.parse_args(argv)
    try:
        time, out, src = read_record(args.record, ("v(rf_out)", "v(rf_src)"))
        figures = gain(time, out, src, args.frequency)
    except RecordError as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
