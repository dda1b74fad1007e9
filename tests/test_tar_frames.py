import os
import re
import shlex
import subprocess
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import tar_frames  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "tar_frames.py")
PERIOD = 100000
EDGE = 1000


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def sources(*events, reset="1u"):
    result = run("--high", "1", "--reset", reset, *events)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    text = result.stdout.replace("\n+", " ")
    waves = {}
    for name, body in re.findall(r"(?m)^v(\w+) \w+ 0 pwl\(([^)]*)\)", text):
        numbers = body.split()
        waves[name] = [(int(numbers[i][:-1]), float(numbers[i + 1])) for i in range(0, len(numbers), 2)]
    return waves, text


def level(wave, time):
    if time <= wave[0][0]:
        return wave[0][1]
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return wave[-1][1]


def rises(wave):
    return [t1 for (t0, v0), (t1, v1) in zip(wave, wave[1:]) if v0 < 0.5 <= v1]


def shifted(waves):
    """Bits that each rising sclk takes in while sen is high, and the count of frame-end clocks."""
    bits, ends = [], 0
    for time in rises(waves["sclk"]):
        if level(waves["sen"], time) > 0.5:
            bits.append(round(level(waves["sdi"], time)))
        else:
            ends += 1
    return bits, ends


def as_bits(word, width):
    return [(word >> (width - 1 - k)) & 1 for k in range(width)]


class Frames(unittest.TestCase):
    def test_full_frame(self):
        waves, _ = sources("2u:0x000b")
        self.assertEqual(shifted(waves), (as_bits(0x000B, 16), 1))
        edges = rises(waves["sclk"])
        self.assertEqual(len(edges), 17)
        self.assertEqual({b - a for a, b in zip(edges, edges[1:])}, {PERIOD})
        self.assertEqual(edges[0], 2000000 + PERIOD // 2 + EDGE)

    def test_short_frame(self):
        waves, _ = sources("2u:0x000b:15")
        self.assertEqual(shifted(waves), (as_bits(0x000B, 15), 1))

    def test_events_in_either_order(self):
        for events in (("2u:0x8013", "6u:0x000d"), ("6u:0x000d", "2u:0x8013")):
            waves, _ = sources(*events)
            bits, ends = shifted(waves)
            self.assertEqual((bits, ends), (as_bits(0x8013, 16) + as_bits(0x000D, 16), 2))

    def test_data_settled_at_every_clock(self):
        waves, _ = sources("2u:0xa5c3", "6u:0x5a3c:17")
        for time in rises(waves["sclk"]):
            for signal in ("sdi", "sen"):
                before = level(waves[signal], time - PERIOD // 2 + 2 * EDGE)
                after = level(waves[signal], time + PERIOD // 2 - 2 * EDGE)
                self.assertIn(before, (0.0, 1.0))
                self.assertEqual(before, after, f"{signal} moves near the clock at {time} ps")

    def test_reset(self):
        waves, _ = sources("2u:0x0001", "6u:reset", reset="1.5u")
        rst_n = waves["rst_n"]
        self.assertEqual(level(rst_n, 1400000), 0)
        self.assertEqual(level(rst_n, 1600000), 1)
        self.assertEqual(level(rst_n, 6000000 + PERIOD), 0)
        self.assertEqual(level(rst_n, 6000000 + 2 * PERIOD + 2 * EDGE), 1)

    def test_end_parameter(self):
        _, text = sources("2u:0x000b")
        self.assertIn(f".param tar_frames_end={2000000 + 18 * PERIOD}p", text)

    def test_every_source_has_its_resistor(self):
        _, text = sources("2u:0x000b")
        for name in tar_frames.SIGNALS:
            self.assertIn(f"r{name} {name}_drive {name} 1k", text)


class Committed(unittest.TestCase):
    def regenerated(self, name):
        path = os.path.join(os.path.dirname(__file__), "..", "benches", "lib", name)
        with open(path) as handle:
            first, rest = handle.read().split("\n", 1)
        args = shlex.split(first.split("scripts/tar_frames.py", 1)[1])
        where = args.index("--output")
        result = run(*(args[:where] + args[where + 2:]))
        self.assertEqual(result.returncode, 0, result.stderr)
        return args, result.stdout.split("\n", 1)[1], rest

    def test_demo_frames_are_current(self):
        _, written, committed = self.regenerated("tar_demo_frames.sp")
        self.assertEqual(written, committed)

    def test_system_frames_are_current(self):
        args, written, committed = self.regenerated("system_frames.sp")
        self.assertEqual(written, committed)
        # knee codes +15, -16 and -1 in normal mode, each followed by code 0, after the test modes, then
        # slope codes +31, -32 and -22 (bits 15:13 and 7:5) in the same way
        self.assertEqual(args[-12:-6], ["342u:0x0f00", "382u:0x0000", "422u:0x1000", "462u:0x0000", "502u:0x1f00",
                                        "542u:0x0000"])
        self.assertEqual(args[-6:], ["582u:0x60e0", "597u:0x0000", "612u:0x8000", "627u:0x0000", "642u:0xa040",
                                     "657u:0x0000"])

    def test_demo_writes_a_slope_code(self):
        args, _, _ = self.regenerated("tar_demo_frames.sp")
        # 0xab4d: test mode with vptat and m6off, knee code +11 and slope code -22
        self.assertEqual(args[-1], "8u:0xab4d")


class Refused(unittest.TestCase):
    def test_bad_requests_fail(self):
        cases = [
            ("2u:0x0001", "3u:0x0002"),       # overlap
            ("2u:0x1ffff",),                  # word wider than 16 bits
            ("2u:0x10:4",),                   # word wider than its count
            ("2u:zz",),                       # no word
            ("2x:0x0001",),                   # no time
            ("0.5u:0x0001",),                 # before reset ends
            ("2u:0x0001", "--edge", "0.5n"),  # edge under 1 ns
            ("2u",),                          # no word at all
        ]
        for args in cases:
            with self.subTest(args=args):
                result = run(*args)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
