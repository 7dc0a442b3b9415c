"""Wake-up report"""

import argparse
import sys

from conversions import decode, describe, edges, ideal_code, judge
from waves import WaveformError, figure, read_wrdata, report, vector


def wakeup_time(conversions, release, assert_time):
    """Time from release to the DONE of the first good conversion that only good ones follow."""
    awake = [c for c in conversions if release < c.sample_time < assert_time]
    if not awake:
        raise WaveformError(f"no conversion follows the release at {release * 1e9:.2f} ns")
    first_good = None
    for conversion in awake:
        if judge(conversion):
            first_good = None
        elif first_good is None:
            first_good = conversion
    if first_good is None:
        raise WaveformError(f"no good conversion follows the release at {release * 1e9:.2f} ns")
    return first_good.done_time - release


def error_after_release(conversions, windows):
    """Largest code error, in LSB, of the conversions that complete inside any window."""
    errors = [abs(c.code - ideal_code(c.input_lsb)) for c in conversions
              if not c.missing and any(start < c.sample_time < stop for start, stop in windows)]
    if not errors:
        raise WaveformError("no conversion completes after a release")
    return max(errors)


def judge_wakeup(arguments):
    print(f"reading {arguments.data}")
    waves = read_wrdata(arguments.data)
    conversions = decode(waves, arguments.vdd, controls=False)
    asserts = list(edges(waves, "v(pd)", arguments.vdd, +1))
    releases = list(edges(waves, "v(pd)", arguments.vdd, -1))
    if not releases or len(asserts) != len(releases):
        raise WaveformError("PD must be asserted and released in turn")
    end = float(vector(waves, "time")[-1])

    unfinished = in_powerdown = bad_before = 0
    for index, conversion in enumerate(conversions):
        reasons = judge(conversion)
        print(describe(conversion, reasons))
        following = conversions[index + 1].sample_time if index + 1 < len(conversions) else end
        asleep = any(a <= conversion.sample_time <= r for a, r in zip(asserts, releases))
        under_way = any(conversion.sample_time < a < following for a in asserts)
        if asleep and not conversion.missing:
            in_powerdown += 1
        if under_way and conversion.missing:
            unfinished += 1
        if conversion.sample_time < asserts[0] and reasons:
            bad_before += 1

    times, windows = [], []
    for index, release in enumerate(releases):
        following = asserts[index + 1] if index + 1 < len(asserts) else end
        windows.append((release, following))
        times.append(wakeup_time(conversions, release, following))
        print(f"release at {release * 1e9:8.2f} ns: first good code after {times[-1] * 1e9:.2f} ns")

    figure("bad_before_powerdown", bad_before)
    figure("unfinished_conversions", unfinished)
    figure("conversions_in_powerdown", in_powerdown)
    figure("wakeup_ns", max(times) * 1e9)
    figure("error_after_release_lsb", error_after_release(conversions, windows))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the wake-up bench")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args(argv)

    return report(judge_wakeup, arguments)


if __name__ == "__main__":
    sys.exit(main())
