"""Function bench report"""

import argparse
import sys

from conversions import decode, describe, ideal_code, judge
from waves import WaveformError, figure, read_wrdata, report


def transition(conversions, low_code, region):
    """Input where the code first exceeds low_code, from the conversions inside region."""
    lowest, highest = region
    points = sorted((c.input_lsb, c.code) for c in conversions
                    if not c.missing and lowest <= c.input_lsb <= highest)
    below = [x for x, code in points if code <= low_code]
    above = [x for x, code in points if code > low_code]
    if not below or not above or max(below) > min(above):
        raise WaveformError(f"the transition above code {low_code} is not bracketed in {region}")
    return (max(below) + min(above)) / 2


def judge_function(arguments):
    print(f"reading {arguments.data}")
    conversions = decode(read_wrdata(arguments.data), arguments.vdd,
                         controls=not arguments.no_controls)
    bad = 0
    for conversion in conversions:
        reasons = judge(conversion)
        print(describe(conversion, reasons))
        bad += bool(reasons)

    missing = sum(c.missing for c in conversions)
    figure("conversions", len(conversions))
    figure("missing_conversions", missing)
    figure("equal_controls", sum(c.equal_controls for c in conversions))
    figure("bad_conversions", bad)

    # Print the largest code error only when every conversion has a code, so
    # that a missing conversion leaves it out and fails a row that reads it.
    if missing:
        print(f"note: max_error_lsb is left out, as {missing} of {len(conversions)} conversions gave no DONE")
    else:
        figure("max_error_lsb", max(abs(c.code - ideal_code(c.input_lsb)) for c in conversions))

    # Print the end transitions where the staircase brackets them. A
    # transition outside its pair of inputs is reported and left unprinted,
    # because the conversions beside it are already judged above.
    for name, low_code, region in (("first", 0, (-32.0, -29.0)), ("last", 62, (28.0, 32.0))):
        try:
            figure(f"{name}_transition_lsb", transition(conversions, low_code, region))
        except WaveformError as error:
            print(f"note: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the function bench")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--no-controls", action="store_true",
                        help="the data holds no DAC controls, so judge codes alone")
    arguments = parser.parse_args(argv)
    return report(judge_function, arguments)


if __name__ == "__main__":
    sys.exit(main())
