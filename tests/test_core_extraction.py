import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import core_extraction  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "core_extraction")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


SCHEMATIC = case("schematic.spice")
EXTRACTED = case("extracted.spice")


class Heads(unittest.TestCase):
    def test_every_drawn_unit_gets_the_schematic_heads(self):
        lines = core_extraction.with_heads(EXTRACTED, SCHEMATIC).splitlines()
        units = [line for line in lines if "res_generic_po" in line]
        self.assertEqual(len(units), 3)
        self.assertTrue(all(line.endswith(" l=111.68 r=139") for line in units))
        self.assertIn("X3 s1 vdda vss sky130_fd_pr__res_high_po w=2 l=36.7", lines)
        self.assertIn("X4 vdda s1 vss sky130_fd_pr__res_high_po_0p69 l=1", lines)
        self.assertIn("Cw0 net_1 vss 1e-15", lines)
        self.assertTrue(lines[0].startswith("* bgr_core, extracted by Magic, with the R4 heads"))

    def test_other_value_is_carried(self):
        text = core_extraction.with_heads(EXTRACTED, SCHEMATIC.replace("r=139", "r=278"))
        self.assertEqual(text.count(" r=278"), 3)
        self.assertNotIn(" r=139", text)

    def test_units_without_heads_fail(self):
        with self.assertRaises(core_extraction.ExtractionError):
            core_extraction.with_heads(EXTRACTED, SCHEMATIC.replace(" r=139", ""))

    def test_unequal_heads_fail_in_both_orders(self):
        for first, second in (("139", "160"), ("160", "139")):
            schematic = SCHEMATIC.replace("l=111.68 r=139\nxr4a_2", f"l=111.68 r={first}\nxr4a_2").replace(
                "s1 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139", f"s1 sky130_fd_pr__res_generic_po w=1 l=111.68 r={second}")
            with self.subTest(first=first), self.assertRaises(core_extraction.ExtractionError):
                core_extraction.with_heads(EXTRACTED, schematic)

    def test_negative_or_garbled_heads_fail(self):
        for value in ("-139", "abc"):
            with self.subTest(value=value), self.assertRaises(core_extraction.ExtractionError):
                core_extraction.with_heads(EXTRACTED, SCHEMATIC.replace("r=139", f"r={value}"))

    def test_fewer_drawn_units_fail(self):
        extracted = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X1", "X2")))
        with self.assertRaises(core_extraction.ExtractionError):
            core_extraction.with_heads(extracted, SCHEMATIC)

    def test_extraction_without_units_fails(self):
        extracted = "\n".join(line for line in EXTRACTED.splitlines() if "generic_po" not in line)
        with self.assertRaises(core_extraction.ExtractionError):
            core_extraction.with_heads(extracted, SCHEMATIC)

    def test_extraction_with_heads_already_fails(self):
        with self.assertRaises(core_extraction.ExtractionError):
            core_extraction.with_heads(EXTRACTED.replace("l=111.68\nX1", "l=111.68 r=5\nX1"), SCHEMATIC)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            schematic = os.path.join(folder, "core.spice")
            with open(schematic, "w") as handle:
                handle.write(SCHEMATIC)
            output = os.path.join(folder, "out.spice")
            self.assertEqual(core_extraction.main([os.path.join(folder, "missing.spice"), schematic, output]), 1)
            self.assertFalse(os.path.exists(output))


if __name__ == "__main__":
    unittest.main()
