# ------------------------------------------------------------------
# logic.py  offset search bench figures and DAC weights
# ------------------------------------------------------------------
import re

from measure.waveform import MeasureError

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
CODE_LINE = re.compile(r"case=(\d+) planted_mv=(\S+) comparator_mv=(\S+) "
                       r"sign=([01]) half=([01]) mag=(\d+) cycles=(\d+)")
OUTPUT_BITS = 8


def dac_plusargs(dac):
    """Plusargs that hand the model's DAC weights to the SystemVerilog bench."""
    bits = tuple(float(weight) for weight in dac.bits)
    if len(bits) != 5:
        raise MeasureError(f"DAC has {len(bits)} bit weights, the search has 5")
    if not dac.unit_mv > 0 or any(not weight > 0 for weight in bits) or not dac.half_units > 0:
        raise MeasureError(f"DAC weights must be positive: unit {dac.unit_mv} mV, "
                           f"bits {bits}, half {dac.half_units}")
    args = [f"+unit_mv={float(dac.unit_mv)!r}"]
    args += [f"+bit{k}={weight!r}" for k, weight in enumerate(bits)]
    args.append(f"+half_units={float(dac.half_units)!r}")
    return args


def counts(text, names):
    """Counts printed once each as "name = N"."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise MeasureError(f"unreadable count: {line.strip()!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} line in the output")
    return found


def bench_result(text):
    """Counts of the Verilator bench and its FAIL lines, which must agree."""
    values = counts(text, ("cases", "cycles_max", "failures"))
    failed = [line.strip() for line in text.splitlines() if line.startswith("FAIL ")]
    if values["cases"] == 0:
        raise MeasureError("the bench ran no cases")
    if len(failed) != values["failures"]:
        raise MeasureError(f"{len(failed)} FAIL lines against failures = {values['failures']}")
    return values, failed


def reset_unknowns(text):
    value = counts(text, ("reset_unknowns",))["reset_unknowns"]
    if value > OUTPUT_BITS:
        raise MeasureError(f"reset_unknowns = {value} of {OUTPUT_BITS} output bits")
    return value


def case_plusargs(cases):
    """Plusargs of listed searches, each a planted IF offset and a comparator offset in mV."""
    if not cases:
        raise MeasureError("no cases to list")
    args = []
    for k, (planted, comparator) in enumerate(cases):
        args += [f"+planted{k}={float(planted)!r}", f"+comparator{k}={float(comparator)!r}"]
    return args


def listed_codes(text, count):
    """Final code of each listed search as (sign, half, mag, cycles), in case order."""
    codes = {}
    for line in text.splitlines():
        if not line.startswith("CODE "):
            continue
        found = CODE_LINE.search(line)
        if not found:
            raise MeasureError(f"unreadable code line: {line.strip()!r}")
        case = int(found.group(1))
        if case in codes:
            raise MeasureError(f"case {case} printed twice")
        sign, half, mag, cycles = (int(value) for value in found.groups()[3:])
        if mag > 31:
            raise MeasureError(f"case {case}: magnitude {mag} beyond five bits")
        codes[case] = (sign, half, mag, cycles)
    missing = [k for k in range(count) if k not in codes]
    if missing or len(codes) != count:
        raise MeasureError(f"{len(codes)} code lines for {count} cases, missing {missing}")
    return [codes[k] for k in range(count)]
