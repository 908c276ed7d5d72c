#!/usr/bin/env python3
import argparse
import math
import os
import sys
from collections import Counter

MIN_BITS = 16
LAGS = range(1, 9)
BLOCK_LENGTHS = range(1, 9)
IGNORED = b"\n\r "
TO_VALUES = bytes.maketrans(b"01", b"\x00\x01")
TO_TEXT = bytes.maketrans(b"\x00\x01", b"01")


class BitError(ValueError):
    pass


# READING
def read_bits(path, packed=False, count=None):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise BitError(f"cannot read {path}: {error.strerror}") from None
    bits = unpack(data) if packed else parse_text(data, path)
    if not bits:
        raise BitError(f"{path} holds no bits")
    if count is not None:
        if count < 1:
            raise BitError(f"bit count {count} is not positive")
        if len(bits) < count:
            raise BitError(f"{path} holds {len(bits)} bits, fewer than the {count} asked for")
        bits = bits[:count]
    return bits


def parse_text(data, path="input"):
    if data.translate(None, b"01" + IGNORED):
        for offset, byte in enumerate(data):
            if byte not in b"01" + IGNORED:
                raise BitError(f"{path}: byte 0x{byte:02x} {chr(byte)!r} at offset {offset} is not '0' or '1'")
    return data.translate(TO_VALUES, IGNORED)


# Most significant bit of each byte first.
def unpack(data):
    if not data:
        return b""
    text = format(int.from_bytes(data, "big"), f"0{8 * len(data)}b")
    return text.encode("ascii").translate(TO_VALUES)


def as_values(bits):
    values = bytes(bits)
    if values.translate(None, b"\x00\x01"):
        raise BitError("bits must be 0 or 1")
    return values


# FIGURES
def bias_pct(bits):
    values = as_values(bits)
    if not values:
        raise BitError("no bits")
    return abs(2 * values.count(1) - len(values)) * 50 / len(values)


# Sample autocorrelation with the mean m taken over all N bits, the lagged products averaged over
# their N - k pairs and the variance over all N bits:
#   r(k) = [sum_{i=0}^{N-k-1} (x_i - m)(x_{i+k} - m) / (N - k)] / [sum_{i=0}^{N-1} (x_i - m)^2 / N]
# For 0/1 bits with u ones, A pairs of ones at lag k and B ones among the pair members (counted with
# multiplicity) this is exactly r(k) = (A N^2 - u B N + (N - k) u^2) / ((N - k) u (N - u)), so it is
# evaluated in integers. A constant sequence has no variance and returns None.
def autocorrelation(bits, lag):
    values = as_values(bits)
    length = len(values)
    if not 1 <= lag < length:
        raise BitError(f"lag {lag} needs 1 <= lag < {length}, the bit count")
    ones = values.count(1)
    if ones in (0, length):
        return None
    word = int(values.translate(TO_TEXT), 2)
    pairs = length - lag
    both = (word & (word >> lag)).bit_count()
    members = 2 * ones - values[:lag].count(1) - values[pairs:].count(1)
    numerator = both * length * length - ones * members * length + pairs * ones * ones
    return numerator / (pairs * ones * (length - ones))


# H_n / n in bit per bit, H_n the Shannon entropy of the empirical distribution of the N - n + 1
# overlapping n-bit blocks (no wrap at the end).
def block_entropy_per_bit(bits, n):
    values = as_values(bits)
    if not 1 <= n <= len(values):
        raise BitError(f"block length {n} needs 1 <= n <= {len(values)}, the bit count")
    blocks = len(values) - n + 1
    counts = Counter(zip(*(values[start:start + blocks] for start in range(n))))
    entropy = sum(count / blocks * math.log2(blocks / count) for count in counts.values())
    return entropy / n


# Figures in print order, and notes on what was left out. Ties for the worst lag go to the lowest.
def report(bits):
    values = as_values(bits)
    if len(values) < MIN_BITS:
        raise BitError(f"{len(values)} bits, fewer than the {MIN_BITS} needed for lag {LAGS[-1]} and {BLOCK_LENGTHS[-1]}-bit blocks")
    figures = {"bits": len(values), "bias_pct": bias_pct(values)}
    notes = []

    correlations = {lag: autocorrelation(values, lag) for lag in LAGS}
    if None in correlations.values():
        notes.append("constant sequence, autocorrelation undefined")
    else:
        worst_lag = LAGS[0]
        for lag, value in correlations.items():
            figures[f"autocorr_lag{lag}"] = value
            if abs(value) > abs(correlations[worst_lag]):
                worst_lag = lag
        figures["autocorr_worst"] = abs(correlations[worst_lag])
        figures["autocorr_worst_lag"] = worst_lag

    for n in BLOCK_LENGTHS:
        figures[f"h{n}_per_bit"] = block_entropy_per_bit(values, n)
    return figures, notes


def format_figure(value):
    return str(value) if isinstance(value, int) else format(value, ".6g")


# COMMAND LINE
def positive_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} is not positive")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitstats", description="Bias, autocorrelation and block entropy of raw bits.")
    parser.add_argument("--packed", action="store_true", help="8 bits a byte, most significant first (default: one ASCII '0' or '1' a bit)")
    parser.add_argument("--bits", type=positive_count, metavar="N", help="use only the first N bits")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)

    try:
        bits = read_bits(arguments.file, arguments.packed, arguments.bits)
        figures, notes = report(bits)
    except BitError as error:
        print(f"bitstats: {error}", file=sys.stderr)
        return 1

    # Stop quietly when the reader closes the pipe early (head), and point stdout at /dev/null so that
    # the flush at exit does not fail again.
    try:
        for name, value in figures.items():
            print(f"{name} = {format_figure(value)}")
        sys.stdout.flush()
    except BrokenPipeError:
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 1
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
