import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^C \{sg13g2_pr/sg13_lv_([np])mos\.sym\} .*\{name=(M\d+) ", re.MULTILINE)


@pytest.mark.parametrize("cell, copy", [("opamp1", "xamp1"), ("opamp2", "xamp2")])
def test_headroom_covers_every_opamp_device(cell, copy):
    drawn = {(name.lower(), kind) for kind, name in DEVICE.findall((ROOT / "cells" / f"{cell}.sch").read_text())}
    bench = (ROOT / "benches" / "opamp_headroom.sp").read_text()
    listed = set(re.findall(rf"@n\.xfe\.{copy}\.(xm\d+)\.nsg13_lv_([np])mos\[vds\]", bench))
    assert drawn and {(f"x{name}", kind) for name, kind in drawn} == listed
