#!/usr/bin/env python3
# Writes the bits_* cases beside this script. Run it again after a change and commit its output with it.
from pathlib import Path

HERE = Path(__file__).resolve().parent
LINE = 64
PERIOD = 1023


def write_text(name, bits):
    text = "".join(map(str, bits))
    lines = [text[start:start + LINE] for start in range(0, len(text), LINE)]
    (HERE / name).write_text("\n".join(lines) + "\n")


# Most significant bit first, the last byte padded with zeros.
def write_packed(name, bits):
    padded = list(bits) + [0] * (-len(bits) % 8)
    data = bytearray()
    for start in range(0, len(padded), 8):
        byte = 0
        for bit in padded[start:start + 8]:
            byte = (byte << 1) | bit
        data.append(byte)
    (HERE / name).write_bytes(bytes(data))


# One period of s[i + 10] = s[i + 7] ^ s[i] (x^10 + x^7 + 1), rotated to start at its run of nine zeros.
def lfsr10():
    bits = [1] + [0] * 9
    while len(bits) < PERIOD + 10:
        bits.append(bits[-3] ^ bits[-10])
    states = {tuple(bits[index:index + 10]) for index in range(PERIOD)}
    if bits[PERIOD:] != bits[:10] or len(states) != PERIOD:
        raise SystemExit("x^10 + x^7 + 1 did not give a maximal-length sequence")
    period = bits[:PERIOD]
    cyclic = period + period[:9]
    start = next(index for index in range(PERIOD) if not any(cyclic[index:index + 9]))
    return period[start:] + period[:start]


def main():
    write_text("bits_alternating.txt", [0, 1] * 512)
    write_text("bits_constant.txt", [1] * 256)
    write_text("bits_lag2.txt", [0, 0, 1, 1] * 256)

    # The first 8 bits follow the period again, so every lag up to 8 and every block up to 8 bits
    # sees the whole cycle once.
    period = lfsr10()
    write_text("bits_lfsr10.txt", period + period[:8])
    write_packed("bits_lfsr10.bin", period + period[:8])


if __name__ == "__main__":
    main()
