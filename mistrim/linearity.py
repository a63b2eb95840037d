import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path


class LinearityError(ValueError):
    pass


@dataclass
class Linearity:
    lsb: float
    dnl: list          # dnl[k] for k = 1..N-1, dnl[0] is 0 by definition
    inl: list          # inl[k] for k = 0..N-1
    dnl_max: float
    dnl_code: int
    inl_max: float
    inl_code: int
    backward: int      # steps against the direction of the whole span


# READING

def read_codes(path, bits):
    """Return the voltages of codes 0..2**bits-1 from a `code voltage` file."""
    expected = 1 << bits
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LinearityError(f"{path}: {error.strerror}") from error

    # A writer killed mid-line leaves no final newline, and the cut line may still parse.
    if text and not text.endswith("\n"):
        raise LinearityError(f"{path}: last line is cut short (no newline at end of file)")

    voltages = []
    for number, line in enumerate(text.split("\n"), start=1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue
        fields = content.split()
        if len(fields) != 2:
            raise LinearityError(f"{path}:{number}: expected 'code voltage', got {line.strip()!r}")
        try:
            code = int(fields[0])
            voltage = float(fields[1])
        except ValueError:
            raise LinearityError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not math.isfinite(voltage):
            raise LinearityError(f"{path}:{number}: voltage of code {code} is {fields[1]}")
        if code != len(voltages):
            what = "repeated" if code < len(voltages) else "missing"
            raise LinearityError(f"{path}:{number}: code {code} where code {len(voltages)} "
                                 f"was expected ({what} code)")
        voltages.append(voltage)

    if len(voltages) != expected:
        raise LinearityError(f"{path}: {len(voltages)} codes, expected {expected} for {bits} bits")
    return voltages


# EXTRACTION

def _worst(values, first_code):
    """Largest magnitude and its code; the first of equal magnitudes wins."""
    code, value = first_code, 0.0
    for offset, candidate in enumerate(values):
        if abs(candidate) > abs(value):
            code, value = first_code + offset, candidate
    return abs(value), code


def linearity(voltages):
    count = len(voltages)
    if count < 3:
        raise LinearityError(f"{count} codes are too few for a linearity figure")
    if not all(math.isfinite(value) for value in voltages):
        raise LinearityError("non-finite voltage")
    lsb = (voltages[-1] - voltages[0]) / (count - 1)
    if lsb == 0:
        raise LinearityError("end points are equal, so the LSB is zero")

    dnl = [0.0] + [(voltages[k] - voltages[k - 1]) / lsb - 1 for k in range(1, count)]
    inl = [(voltages[k] - voltages[0]) / lsb - k for k in range(count)]
    dnl_max, dnl_code = _worst(dnl[1:], 1)
    inl_max, inl_code = _worst(inl, 0)
    backward = sum(1 for value in dnl[1:] if value < -1)
    return Linearity(lsb, dnl, inl, dnl_max, dnl_code, inl_max, inl_code, backward)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mistrim.linearity")
    parser.add_argument("file", help="settled output, one 'code voltage' line per code")
    parser.add_argument("--bits", type=int, default=8)
    options = parser.parse_args(argv)
    try:
        result = linearity(read_codes(options.file, options.bits))
    except LinearityError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"lsb_mv = {result.lsb * 1e3:.6g}")
    print(f"dnl_max_lsb = {result.dnl_max:.6g}")
    print(f"dnl_code = {result.dnl_code}")
    print(f"inl_max_lsb = {result.inl_max:.6g}")
    print(f"inl_code = {result.inl_code}")
    print(f"backward_steps = {result.backward}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
