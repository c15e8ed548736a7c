#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thd.py    harmonic distortion of the record of thd.sp
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

# one BLAS thread, as NumPy otherwise starts one for every core on import
# and signoff runs corners side by side
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy

RECORD    = "thd_record.txt"
LOG       = "run.log"
HEADER    = ["time", "v(out)"]
HARMONICS = range(2, 10)

# Both tolerances are relative and far above the 13 printed digits. A cycle
# count off by 1e-9 of itself leaks 31 cycles into their harmonics at -180 dBc.
SPACING_TOLERANCE = 1e-8
CYCLE_TOLERANCE   = 1e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(Exception):
    pass


# ---------------------------------------------------------------- reading ---

def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise RecordError(f"{where}: '{text}' is not a number")
    return float(text)


def deck_figure(lines, name, path):
    pattern = re.compile(rf"^\s*{name}\s*=\s*(.*?)\s*$")
    values = [match.group(1) for match in map(pattern.match, lines) if match]
    if not values:
        raise RecordError(f"{path} holds no line '{name} = number'")
    if len(values) > 1:
        raise RecordError(f"{path} prints {name} {len(values)} times")
    return number(values[0], f"{path}, {name}")


def read_lines(path):
    try:
        with open(path, "rb") as source:
            data = source.read()
    except OSError as error:
        raise RecordError(f"can't read {path}: {error.strerror}")

    # ngspice writes both files as text, so anything else is refused here
    nul = data.find(b"\0")
    if nul >= 0:
        raise RecordError(f"{path} is not a text file: byte {nul} is NUL")
    try:
        return data.decode("utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise RecordError(f"{path} is not a text file: byte {error.start} is not UTF-8")


def read_log(directory):
    path = os.path.join(directory, LOG)
    lines = read_lines(path)
    f0 = deck_figure(lines, "f0_hz", path)
    samples = deck_figure(lines, "record_samples", path)
    if not f0 > 0:
        raise RecordError(f"{path}: f0_hz = {f0} is not a frequency")
    if samples != int(samples) or samples < 1:
        raise RecordError(f"{path}: record_samples = {samples} is not a count")
    return f0, int(samples)


def read_record(directory):
    path = os.path.join(directory, RECORD)
    lines = read_lines(path)
    if not lines or lines[0].split() != HEADER:
        raise RecordError(f"{path} does not begin with the header '{' '.join(HEADER)}'")

    times, values = [], []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"{path}, line {index}: {len(fields)} fields in place of 2")
        times.append(number(fields[0], f"{path}, line {index}"))
        values.append(number(fields[1], f"{path}, line {index}"))
    return numpy.array(times), numpy.array(values)


# ---------------------------------------------------------------- checks ----

def is_prime(count):
    return count >= 2 and all(count % divisor for divisor in range(2, math.isqrt(count) + 1))


def coherent_cycles(f0, samples, times):
    count = len(times)
    if count != samples:
        raise RecordError(f"the record holds {count} samples, the deck printed {samples}")
    if count < 2 or count & (count - 1):
        raise RecordError(f"the record's {count} samples are no power of two")

    spacings = numpy.diff(times)
    step = (times[-1] - times[0]) / (count - 1)
    worst = numpy.max(numpy.abs(spacings - step))
    if not step > 0 or worst > SPACING_TOLERANCE * step:
        raise RecordError(f"the samples are not evenly spaced: a step differs by {worst:.3g} s from {step:.6g} s")

    cycles = f0 * count * step
    whole = round(cycles)
    if abs(cycles - whole) > CYCLE_TOLERANCE * cycles:
        raise RecordError(f"the record holds {cycles:.10g} cycles of {f0:.6g} Hz, not a whole number")
    if not is_prime(whole):
        raise RecordError(f"the record holds {whole} cycles, which is not a prime number")
    if max(HARMONICS) * whole >= count / 2:
        raise RecordError(f"harmonic {max(HARMONICS)} of {whole} cycles does not lie below half of {count} samples")
    return whole


# ---------------------------------------------------------------- spectrum --

def thd_db(values, cycles):
    power = numpy.abs(numpy.fft.rfft(values)) ** 2
    largest = int(numpy.argmax(power[1:])) + 1
    if largest != cycles:
        raise RecordError(f"the largest tone lies in bin {largest}, not at the {cycles} cycles of f0")
    harmonic = sum(power[order * cycles] for order in HARMONICS)
    if not harmonic > 0:
        raise RecordError("the record holds no power at harmonics 2 to 9")
    return 10 * math.log10(harmonic / power[cycles])


# ---------------------------------------------------------------- main ------

def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise RecordError("SIGNOFF_DIR is not set")
    f0, samples = read_log(directory)
    times, values = read_record(directory)
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise RecordError("the record holds a value that is not finite")
    cycles = coherent_cycles(f0, samples, times)
    print(f"thd_db = {thd_db(values, cycles):.4f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"thd: {error}", file=sys.stderr)
        sys.exit(1)
