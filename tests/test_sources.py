import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

DECK = """* bank code through the fixture
.param vdd=1.2
.include {root}/benches/dl_vco_sources.inc
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={code} vt=0.25
.control
op
print v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(band) v(vtune)
.endc
.end
"""


def levels(tmp_path, band, code):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice not found")
    deck = tmp_path / "sources.sp"
    deck.write_text(DECK.format(root=ROOT, band=band, code=code))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    values = dict(re.findall(r"(?m)^v\((\w+)\) = (\S+)", done.stdout))
    if len(values) != 10:
        raise ValueError(f"expected ten levels, found {values}")
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("band, code, bits", [
    (0, 165, "10100101"),
    (0, 90, "01011010"),
    (1, 255, "01111111"),
])
def test_code_bits_msb_first(tmp_path, band, code, bits):
    found = levels(tmp_path, band, code)
    high = "".join("1" if found[f"c{bit}"] > 0.6 else "0" for bit in range(7, -1, -1))
    assert high == bits
    assert found["band"] == pytest.approx(1.2 * band)
    assert found["vtune"] == pytest.approx(0.3)
