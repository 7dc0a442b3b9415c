"""Conversion time report"""

import argparse
import sys

import numpy as np

from conversions import periods
from waves import WaveformError, figure, read_wrdata, report, value_at, vector

SETTLED_LSB = 0.1


def settling_time(time, values, start, stop, tolerance):
    """Time after start from which values stay within tolerance of their value at stop."""
    final = value_at(time, values, stop)
    inside = (time >= start) & (time <= stop)
    outside = time[inside][np.abs(values[inside] - final) > tolerance]
    return float(outside[-1] - start) if len(outside) else 0.0


def judge_conversion_time(arguments):
    lsb = 2 * arguments.vref / 64
    print(f"reading {arguments.data}")
    waves = read_wrdata(arguments.data)
    time = vector(waves, "time")
    difference = (vector(waves, "v(xadc.xcore.topp)") - vector(waves, "v(xadc.xcore.topn)")) / lsb
    pairs = periods(waves, arguments.vdd)

    decisions, trackings, totals = [], [], []
    for index, (sample, done, following) in enumerate(pairs):
        if done is None:
            raise WaveformError(f"the conversion sampled at {sample * 1e9:.2f} ns gave no DONE")
        decisions.append(done - sample)
        line = f"conversion at {sample * 1e9:8.2f} ns: CLK to DONE {decisions[-1] * 1e9:6.3f} ns"
        if index + 1 < len(pairs):
            trackings.append(settling_time(time, difference, done, following, SETTLED_LSB))
            totals.append(decisions[-1] + trackings[-1])
            line += f", tracking {trackings[-1] * 1e9:6.3f} ns"
        print(line)
    if not totals:
        raise WaveformError("no conversion is followed by another sampling edge")

    figure("clk_to_done_ns", max(decisions) * 1e9)
    figure("tracking_ns", max(trackings) * 1e9)
    figure("conv_time_ns", max(totals) * 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the conversion bench")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vref", type=float, required=True)
    arguments = parser.parse_args(argv)
    return report(judge_conversion_time, arguments)


if __name__ == "__main__":
    sys.exit(main())
