"""Test of the band search's secant quotient"""

import os
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_quotient_matches_the_full_divide():
    print("every numerator and divisor of the secant against '/', held at 32")
    with tempfile.TemporaryDirectory() as folder:
        image = os.path.join(folder, "tb.vvp")
        subprocess.run(["iverilog", "-g2012", "-I", "rtl", "-o", image, "rtl/pll_bandcal.sv",
                        "tests/cases/secant_quotient_tb.sv"], cwd=ROOT, check=True)
        output = subprocess.run(["vvp", "-n", image], cwd=ROOT, check=True, capture_output=True,
                                text=True).stdout
    assert "checked = 1040130" in output
    assert "mismatches = 0" in output
