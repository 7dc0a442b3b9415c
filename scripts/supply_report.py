"""Supply current and power report"""

import argparse
import sys

from conversions import edges
from waves import WaveformError, average, figure, read_wrdata, report, vector

SUPPLIES = (("i(vdd)", "vdd"), ("i(vreference)", "vref"))


def supply_means(waves, start, stop):
    """Mean current drawn from each supply pin, positive into the macro."""
    time = vector(waves, "time")
    return {pin: -average(time, vector(waves, name), start, stop) for name, pin in SUPPLIES}


def judge_supply(arguments):
    print(f"reading {arguments.data}")
    waves = read_wrdata(arguments.data)
    samples = edges(waves, "v(clk)", arguments.vdd, -1)
    first, last = arguments.edges
    if not 0 <= first < last < len(samples):
        raise WaveformError(f"edges {first} to {last} are not among the {len(samples)} sampling edges")
    start, stop = samples[first], samples[last]
    print(f"averaging from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")

    means = supply_means(waves, start, stop)
    for pin, current in means.items():
        figure(f"{pin}_current_ua", current * 1e6)
    if arguments.figure == "power":
        figure("active_power_mw", (means["vdd"] * arguments.vdd + means["vref"] * arguments.vref) * 1e3)
    else:
        figure("pd_current_ua", (means["vdd"] + means["vref"]) * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with the supply currents")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vref", type=float, required=True)
    parser.add_argument("--edges", type=int, nargs=2, required=True, metavar=("FIRST", "LAST"),
                        help="sampling edges of CLK that bound the average, counted from 0")
    parser.add_argument("--figure", choices=("power", "current"), required=True)
    arguments = parser.parse_args(argv)

    return report(judge_supply, arguments)


if __name__ == "__main__":
    sys.exit(main())
