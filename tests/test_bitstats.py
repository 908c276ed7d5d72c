import math
import subprocess
import sys
import tempfile
import unittest
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "bitstats.py"
sys.dont_write_bytecode = True
sys.path.insert(0, str(SCRIPT.parent))

import bitstats  # noqa: E402

EXACT = 1e-12


def entropy(counts):
    total = sum(counts)
    return sum(count / total * math.log2(total / count) for count in counts if count)


# Entropy of T blocks that step through p distinct patterns in turn.
def cycle_entropy(blocks, patterns):
    share, extra = divmod(blocks, patterns)
    return entropy([share + 1] * extra + [share] * (patterns - extra))


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise AssertionError(f"not a figure line: {line!r}")
        figures[name] = float(value)
    return figures


class Scratch(unittest.TestCase):
    def setUp(self):
        directory = tempfile.TemporaryDirectory()
        self.addCleanup(directory.cleanup)
        self.scratch = Path(directory.name)

    def write(self, name, data):
        path = self.scratch / name
        path.write_bytes(data)
        return path

    def assertClose(self, actual, expected, tolerance=EXACT):
        self.assertLessEqual(abs(actual - expected), tolerance, f"{actual!r} != {expected!r}")


# READING
class ReadingTest(Scratch):
    def test_text_ignores_line_ends_and_spaces(self):
        path = self.write("spaced.txt", b"01 1\r\n0\n\n1")
        self.assertEqual(bitstats.read_bits(path), bytes([0, 1, 1, 0, 1]))

    def test_text_garbled_names_offset_and_byte(self):
        path = self.write("garbled.txt", b"01\n02")
        with self.assertRaisesRegex(bitstats.BitError, r"byte 0x32 '2' at offset 4"):
            bitstats.read_bits(path)

    def test_text_tab_is_garbled(self):
        path = self.write("tab.txt", b"0101\t0101")
        with self.assertRaisesRegex(bitstats.BitError, r"0x09 .* at offset 4"):
            bitstats.read_bits(path)

    def test_missing_file(self):
        with self.assertRaisesRegex(bitstats.BitError, r"cannot read .*absent\.txt"):
            bitstats.read_bits(self.scratch / "absent.txt")

    def test_empty_file(self):
        for data in (b"", b"\n\r\n  \n"):
            path = self.write("empty.txt", data)
            with self.assertRaisesRegex(bitstats.BitError, r"holds no bits"):
                bitstats.read_bits(path)

    def test_empty_packed_file(self):
        path = self.write("empty.bin", b"")
        with self.assertRaisesRegex(bitstats.BitError, r"holds no bits"):
            bitstats.read_bits(path, packed=True)

    def test_packed_most_significant_bit_first(self):
        path = self.write("order.bin", b"\x80\x05")
        expected = bytes([1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1])
        self.assertEqual(bitstats.read_bits(path, packed=True), expected)

    def test_packed_cut_to_count(self):
        path = self.write("order.bin", b"\x80\x05")
        self.assertEqual(bitstats.read_bits(path, packed=True, count=3), bytes([1, 0, 0]))

    def test_count_past_end(self):
        path = self.write("order.bin", b"\x80\x05")
        with self.assertRaisesRegex(bitstats.BitError, r"holds 16 bits, fewer than the 17"):
            bitstats.read_bits(path, packed=True, count=17)

    def test_packed_copy_matches_text(self):
        text = bitstats.read_bits(CASES / "bits_lfsr10.txt")
        packed = bitstats.read_bits(CASES / "bits_lfsr10.bin", packed=True, count=1031)
        self.assertEqual(len(text), 1031)
        self.assertEqual(packed, text)
        self.assertEqual(bitstats.report(packed), bitstats.report(text))

    def test_packed_without_count_keeps_padding(self):
        packed = bitstats.read_bits(CASES / "bits_lfsr10.bin", packed=True)
        self.assertEqual(len(packed), 1032)
        self.assertEqual(packed[-1], 0)


# FIGURES
class KnownAnswerTest(Scratch):
    def test_alternating(self):
        bits = bitstats.read_bits(CASES / "bits_alternating.txt")
        length = len(bits)
        self.assertEqual(length, 1024)
        self.assertEqual(bitstats.bias_pct(bits), 0.0)
        for lag in range(1, 9):
            self.assertEqual(bitstats.autocorrelation(bits, lag), (-1) ** lag, f"lag {lag}")

        # The N - n + 1 blocks alternate between two patterns, one more of the first when their count is odd.
        self.assertEqual(bitstats.block_entropy_per_bit(bits, 1), 1.0)
        for n in range(1, 9):
            expected = cycle_entropy(length - n + 1, 2) / n
            self.assertClose(bitstats.block_entropy_per_bit(bits, n), expected)
        self.assertClose(bitstats.block_entropy_per_bit(bits, 2), 0.5, 1e-6)
        self.assertClose(bitstats.block_entropy_per_bit(bits, 8), 0.125, 1e-6)

    def test_constant(self):
        bits = bitstats.read_bits(CASES / "bits_constant.txt")
        self.assertEqual(bitstats.bias_pct(bits), 50.0)
        self.assertEqual(bitstats.bias_pct(bytes(len(bits))), 50.0)
        self.assertIsNone(bitstats.autocorrelation(bits, 1))
        for n in range(1, 9):
            self.assertEqual(bitstats.block_entropy_per_bit(bits, n), 0.0)

        figures, notes = bitstats.report(bits)
        self.assertEqual(notes, ["constant sequence, autocorrelation undefined"])
        self.assertFalse([name for name in figures if name.startswith("autocorr")])
        self.assertEqual(figures["h8_per_bit"], 0.0)

    def test_bias(self):
        self.assertEqual(bitstats.bias_pct([1, 1, 1, 0]), 25.0)
        self.assertEqual(bitstats.bias_pct([0, 0, 0, 1]), 25.0)
        self.assertClose(bitstats.bias_pct([1] * 501 + [0] * 499), 0.1)

    def test_lag2(self):
        # 0011 repeated: every lag-2 pair differs and every lag-4 pair agrees, while the lag-1 and lag-3
        # products alternate in sign and leave one unpaired term over the odd count N - k of pairs.
        bits = bitstats.read_bits(CASES / "bits_lag2.txt")
        length = len(bits)
        self.assertEqual(length, 1024)
        expected = {
            1: 1 / (length - 1),
            2: -1.0,
            3: -1 / (length - 3),
            4: 1.0,
            5: 1 / (length - 5),
            6: -1.0,
            7: -1 / (length - 7),
            8: 1.0,
        }
        for lag, value in expected.items():
            self.assertClose(bitstats.autocorrelation(bits, lag), value)

        self.assertEqual(bitstats.block_entropy_per_bit(bits, 1), 1.0)
        for n in range(2, 9):
            self.assertClose(bitstats.block_entropy_per_bit(bits, n), cycle_entropy(length - n + 1, 4) / n)

        figures, _ = bitstats.report(bits)
        self.assertEqual(figures["autocorr_worst_lag"], 2)
        self.assertEqual(figures["autocorr_worst"], 1.0)

    def test_lfsr10(self):
        # One period of x^10 + x^7 + 1 from its run of nine zeros, then its first 8 bits (zeros) again.
        # Over any whole period of an m-sequence a nonzero lag pairs two ones 2^(10-2) = 256 times and
        # every n-bit block with n <= 10 appears 2^(10-n) times, the all-zero block once less. The
        # repeated zeros add only zero pairs and zero blocks.
        bits = bitstats.read_bits(CASES / "bits_lfsr10.txt")
        length, ones = 1031, 512
        self.assertEqual((len(bits), bits.count(1)), (length, ones))
        self.assertEqual(bits[:9], bytes(9))
        self.assertClose(bitstats.bias_pct(bits), abs(ones / length - 0.5) * 100)

        mean = Fraction(ones, length)
        variance = mean * (1 - mean)
        for lag in range(1, 9):
            pairs = length - lag
            products = 256 - mean * 2 * ones + pairs * mean * mean
            expected = float(products / pairs / variance)
            self.assertClose(bitstats.autocorrelation(bits, lag), expected)
        self.assertClose(bitstats.autocorrelation(bits, 1), 0.0057925, 1e-7)

        for n in range(1, 9):
            each = 2 ** (10 - n)
            counts = [each] * (2 ** n - 1) + [each - 1 + 9 - n]
            self.assertEqual(sum(counts), length - n + 1)
            self.assertClose(bitstats.block_entropy_per_bit(bits, n), entropy(counts) / n)
            self.assertGreater(bitstats.block_entropy_per_bit(bits, n), 0.9999)
        self.assertEqual(bitstats.block_entropy_per_bit(bits, 8), 1.0)

    def test_too_few_bits(self):
        with self.assertRaisesRegex(bitstats.BitError, r"15 bits, fewer than the 16"):
            bitstats.report([0, 1] * 7 + [1])
        figures, _ = bitstats.report([0, 1] * 8)
        self.assertEqual(figures["bits"], 16)

    def test_lag_and_block_limits(self):
        with self.assertRaises(bitstats.BitError):
            bitstats.autocorrelation([0, 1, 1], 3)
        with self.assertRaises(bitstats.BitError):
            bitstats.autocorrelation([0, 1, 1], 0)
        with self.assertRaises(bitstats.BitError):
            bitstats.block_entropy_per_bit([0, 1, 1], 4)
        with self.assertRaisesRegex(bitstats.BitError, r"0 or 1"):
            bitstats.bias_pct([0, 1, 2])


class WorstLagTest(unittest.TestCase):
    def worst(self, bits):
        figures, _ = bitstats.report(bits)
        return figures["autocorr_worst_lag"], figures["autocorr_worst"]

    def test_lowest_lag_worst(self):
        # Ten zeros, ten ones: r(k) is near 1 - k/5, so lag 1 leads and lag 8 is only -0.6.
        lag, value = self.worst(([0] * 10 + [1] * 10) * 50)
        self.assertEqual(lag, 1)
        self.assertClose(value, 0.8, 0.01)

    def test_highest_lag_worst(self):
        # Period 8 with no shorter period or complement symmetry: only lag 8 reaches 1.
        lag, value = self.worst([0, 0, 0, 1, 0, 1, 1, 1] * 128)
        self.assertEqual(lag, 8)
        self.assertEqual(value, 1.0)

    def test_negative_worst_reports_magnitude(self):
        # Five zeros, five ones: every lag-5 pair differs, so r(5) = -1.
        bits = ([0] * 5 + [1] * 5) * 100
        self.assertEqual(bitstats.autocorrelation(bits, 5), -1.0)
        self.assertEqual(self.worst(bits), (5, 1.0))

    def test_tie_goes_to_lowest_lag(self):
        self.assertEqual(self.worst([0, 1] * 512), (1, 1.0))

    def assertClose(self, actual, expected, tolerance):
        self.assertLessEqual(abs(actual - expected), tolerance, f"{actual!r} != {expected!r}")


# COMMAND LINE
class CommandLineTest(Scratch):
    NAMES = (
        ["bits", "bias_pct"]
        + [f"autocorr_lag{lag}" for lag in range(1, 9)]
        + ["autocorr_worst", "autocorr_worst_lag"]
        + [f"h{n}_per_bit" for n in range(1, 9)]
    )

    def assertFails(self, result, pattern):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertNotIn("Traceback", result.stderr)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertRegex(result.stderr, pattern)

    def test_figures_match_report(self):
        result = run_cli(CASES / "bits_lfsr10.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        figures = parse_figures(result.stdout)
        self.assertEqual(list(figures), self.NAMES)
        expected, _ = bitstats.report(bitstats.read_bits(CASES / "bits_lfsr10.txt"))
        for name, value in expected.items():
            self.assertLessEqual(abs(figures[name] - value), 1e-5 * abs(value), name)
        self.assertIn("bits = 1031\n", result.stdout)
        self.assertIn("h8_per_bit = 1\n", result.stdout)

    def test_packed_matches_text(self):
        packed = run_cli("--packed", "--bits", 1031, CASES / "bits_lfsr10.bin")
        text = run_cli(CASES / "bits_lfsr10.txt")
        self.assertEqual(packed.returncode, 0, packed.stderr)
        self.assertEqual(packed.stdout, text.stdout)

    def test_constant_notes_and_succeeds(self):
        result = run_cli(CASES / "bits_constant.txt")
        self.assertEqual(result.returncode, 0)
        self.assertEqual(result.stderr, "note: constant sequence, autocorrelation undefined\n")
        figures = parse_figures(result.stdout)
        self.assertEqual(list(figures), ["bits", "bias_pct"] + [f"h{n}_per_bit" for n in range(1, 9)])
        self.assertEqual(figures["bias_pct"], 50.0)

    def test_missing_file(self):
        self.assertFails(run_cli(self.scratch / "absent.txt"), r"^bitstats: cannot read .*absent\.txt")

    def test_empty_file(self):
        self.assertFails(run_cli(self.write("empty.txt", b"")), r"holds no bits")

    def test_garbled_file(self):
        self.assertFails(run_cli(self.write("garbled.txt", b"0101x")), r"byte 0x78 'x' at offset 4")

    def test_too_few_bits(self):
        self.assertFails(run_cli(self.write("short.txt", b"010101010101010\n")), r"15 bits, fewer than the 16")

    def test_count_past_end(self):
        self.assertFails(run_cli("--packed", "--bits", 2000, CASES / "bits_lfsr10.bin"), r"fewer than the 2000")

    def test_bad_count(self):
        result = run_cli("--packed", "--bits", 0, CASES / "bits_lfsr10.bin")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("not positive", result.stderr)
        self.assertNotIn("Traceback", result.stderr)


if __name__ == "__main__":
    unittest.main()
