"""Conversion decoding"""

from dataclasses import dataclass
import math

from waves import WaveformError, crossings, value_at, vector

BITS = 6
COMPARISONS = 5
WEIGHTS = (16, 8, 4, 2)
CONTROL_DELAY = 0.25e-9
READ_DELAY = 0.2e-9
CORE = "v(xadc.xcore."


@dataclass
class Conversion:
    sample_time: float
    input_lsb: float
    exact: bool
    done_time: float | None = None
    code: int | None = None
    flag: int | None = None
    comparisons: int | None = None
    equal_controls: int = 0

    @property
    def missing(self):
        return self.done_time is None


def ideal_code(input_lsb):
    return min(max(math.floor(input_lsb) + 32, 0), 63)


def ideal_flag(code):
    """Flag of the last comparison that goes with a code: bit 0 XOR bit 1."""
    return (code & 1) ^ ((code >> 1) & 1)


def level(waves, name, instant, vdd):
    return 1 if value_at(vector(waves, "time"), vector(waves, name), instant) > vdd / 2 else 0


def edges(waves, name, vdd, direction):
    return crossings(vector(waves, "time"), vector(waves, name), vdd / 2, direction)


def periods(waves, vdd, min_span=20e-9):
    """Sampling edges of CLK, each with the DONE that follows it before the next edge."""
    time = vector(waves, "time")
    samples = edges(waves, "v(clk)", vdd, -1)
    samples = samples[samples < time[-1] - min_span]
    if len(samples) == 0:
        raise WaveformError("no sampling edge with a full period of data after it")
    dones = edges(waves, "v(done)", vdd, +1)

    pairs = []
    for index, sample in enumerate(samples):
        following = samples[index + 1] if index + 1 < len(samples) else time[-1]
        done = dones[(dones > sample) & (dones < following)]
        pairs.append((float(sample), float(done[0]) if len(done) else None, float(following)))
    return pairs


def count_equal_controls(waves, vdd, sample, done):
    """Bits whose two controls are equal after the last comparison, or ever both active."""
    clock_ends = edges(waves, CORE + "clkc)", vdd, -1)
    ends = clock_ends[(clock_ends > sample) & (clock_ends < done)]
    if len(ends) == 0:
        return 0, len(WEIGHTS)

    time = vector(waves, "time")
    inside = (time >= sample) & (time <= done)
    check = ends[-1] + CONTROL_DELAY
    equal = 0
    for weight in WEIGHTS:
        above_name, below_name = f"{CORE}ph{weight})", f"{CORE}nh{weight})"
        above = level(waves, above_name, check, vdd)
        below = level(waves, below_name, check, vdd)
        both = ((vector(waves, above_name)[inside] > vdd / 2)
                & (vector(waves, below_name)[inside] > vdd / 2)).any()
        equal += int(above == below or both)
    return len(ends), equal


def decode(waves, vdd, controls=True):
    """Read code, flag and DAC controls of every conversion."""
    time = vector(waves, "time")
    conversions = []
    for sample, done, _ in periods(waves, vdd):
        conversion = Conversion(
            sample_time=sample,
            input_lsb=value_at(time, vector(waves, "v(stair)"), sample),
            exact=value_at(time, vector(waves, "v(exact)"), sample) > 0.5,
            done_time=done)

        # read the result
        if done is not None:
            read = done + READ_DELAY
            conversion.code = sum(level(waves, f"v(dout{bit})", read, vdd) << bit for bit in range(BITS))
            conversion.flag = level(waves, "v(flag)", read, vdd)
            if controls:
                conversion.comparisons, conversion.equal_controls = count_equal_controls(
                    waves, vdd, sample, done)
        conversions.append(conversion)
    return conversions


def judge(conversion):
    """Reasons why a conversion is bad, empty when it is good."""
    if conversion.missing:
        return ["missing"]
    reasons = []
    expected = ideal_code(conversion.input_lsb)
    if abs(conversion.code - expected) > 1:
        reasons.append(f"code {conversion.code} for {expected}")
    if conversion.exact and conversion.code != expected:
        reasons.append(f"code {conversion.code} is not exactly {expected}")
    if conversion.exact and conversion.flag != ideal_flag(expected):
        reasons.append(f"flag {conversion.flag} for {ideal_flag(expected)}")
    if conversion.comparisons is not None and conversion.comparisons != COMPARISONS:
        reasons.append(f"{conversion.comparisons} comparisons")
    if conversion.equal_controls:
        reasons.append(f"{conversion.equal_controls} bits with equal controls")
    return reasons


def describe(conversion, reasons):
    state = "; ".join(reasons) if reasons else "good"
    return (f"conversion at {conversion.sample_time * 1e9:8.2f} ns, input {conversion.input_lsb:+9.4f} LSB,"
            f" code {conversion.code}, flag {conversion.flag}: {state}")
