"""Code error report"""

import argparse
import sys

from conversions import decode, ideal_code
from waves import WaveformError, figure, read_wrdata, report

TRANSITIONS = (32, 16, 34)
EDGES = {1: 32, 2: 16}


def parse_records(path):
    """Conversions, transitions, window-edge trials and window edges, as far as the file holds them."""
    conversions, transitions, trials, edges = [], {}, [], {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        try:
            if fields[0] == "conversion" and len(fields) == 4:
                conversions.append((float(fields[1]), int(float(fields[2])), int(float(fields[3]))))
            elif fields[0] == "transition" and len(fields) == 3:
                transitions[int(float(fields[1]))] = float(fields[2])
            elif fields[0] == "edge" and len(fields) == 5:
                trials.append((int(float(fields[1])), float(fields[2]), int(float(fields[3])), int(float(fields[4]))))
            elif fields[0] == "window_edge" and len(fields) == 3:
                edges[int(float(fields[1]))] = float(fields[2])
            else:
                raise ValueError(line)
        except ValueError as error:
            raise WaveformError(f"{path} line {number} is not a record: {line!r}") from error
    return conversions, transitions, trials, edges


def read_records(path):
    """Conversions, transitions, window-edge trials and window edges written by the bench."""
    conversions, transitions, trials, edges = parse_records(path)
    missing = [code for code in TRANSITIONS if code not in transitions]
    if missing:
        raise WaveformError(f"{path} lacks the transitions to codes {missing}")
    missing = [comparison for comparison in EDGES if comparison not in edges]
    if missing:
        raise WaveformError(f"{path} lacks the window edges of comparisons {missing}")
    for comparison in EDGES:
        if not any(trial[0] == comparison for trial in trials):
            raise WaveformError(f"{path} holds no window-edge trial of comparison {comparison}")
    return conversions, transitions, trials, edges


def decision_errors(trials):
    """Window-edge trials whose bit did not receive exactly one decision."""
    return sum(1 for _, _, _, decisions in trials if decisions != 1)


def code_errors(points, offset):
    """Code error of each (input, code) pair after offset removal."""
    return [code - ideal_code(x - offset) for x, code in points]


def largest(errors):
    if not errors:
        raise WaveformError("no conversion to judge")
    return max(abs(error) for error in errors)


def judge_code_error(arguments):
    print(f"reading {arguments.records}")
    bisections, transitions, trials, edges = read_records(arguments.records)
    print(f"reading {arguments.data}")
    ramps = decode(read_wrdata(arguments.data), arguments.vdd, controls=False)
    missing = [c.sample_time for c in ramps if c.missing]
    if missing:
        raise WaveformError(f"{len(missing)} ramp conversions gave no DONE")

    offset = transitions[32]
    points = [(x, code) for x, code, _ in bisections] + [(c.input_lsb, c.code) for c in ramps]
    errors = code_errors(points, offset)
    for (x, code), error in zip(points, errors):
        print(f"input {x:+10.5f} LSB, code {code:2d}, error {error:+d} LSB")

    figure("offset_lsb", offset)
    for code in TRANSITIONS:
        figure(f"transition{code}_error_lsb", transitions[code] - (code - 32) - offset)
    for comparison, flagged_input, flagged, decisions in trials:
        print(f"comparison {comparison} at {flagged_input:+10.5f} LSB, flagged {flagged}, {decisions} decisions")
    for comparison, below in EDGES.items():
        figure(f"window_edge{comparison}_lsb", edges[comparison] - transitions[below])
    figure("edge_trials", len(trials))
    figure("edge_decision_errors", decision_errors(trials))
    figure("conversions", len(points))
    figure("max_error_lsb", largest(errors))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", help="bisection records of the code error bench")
    parser.add_argument("data", help="wrdata file of the fine ramps")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args(argv)

    return report(judge_code_error, arguments)


if __name__ == "__main__":
    sys.exit(main())
