"""Level 2: transistors come from the kit's gencell generators through ardef::mos, which places
a legal request and refuses any request the generator would silently clamp."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402


def test_gencell_wrapper_places_and_refuses(tmp_path):
    log = tmp_path / "devices.log"
    env = dict(os.environ, ARDEF_ROOT=ROOT)
    subprocess.run([os.path.join(ROOT, "layout", "run_magic.sh"),
                    os.path.join(ROOT, "tests", "cases", "device_request.tcl"), str(log),
                    "ARDEF-DEVICES-DONE"], cwd=tmp_path, env=env, check=True, timeout=300)
    lines = [l for l in log.read_text().splitlines() if l.startswith("DEVICE-")]
    assert "DEVICE-OK XOK" in lines and "DEVICE-OK XOKP" in lines
    refused = [l for l in lines if l.startswith("DEVICE-REFUSED")]
    assert len(refused) == 2
    assert any("XLOW " in l and "w requested 0.30, generator gives 0.42" in l for l in refused)
    assert any("XLOWP" in l and "w requested 0.36" in l for l in refused)


@pytest.mark.parametrize("cell", ac.cells())
def test_cell_devices_are_gencells_with_requested_sizes(cell):
    """Every transistor of the built cell has the width/length of its reference schematic."""
    subprocess.run(["make", "-s", f"extract-{cell}"], cwd=ROOT, check=True, timeout=600)
    lay = open(os.path.join(ROOT, "build", "cells", cell, "extract", f"{cell}_lvs.spice")).read()
    sch = open(os.path.join(ROOT, "cells", cell, f"{cell}.spice")).read()

    def sizes(text):
        out = []
        for line in text.splitlines():
            if line.startswith("X") and "sky130_fd_pr__" in line:
                f = dict(kv.split("=") for kv in line.split() if "=" in kv)
                model = [t for t in line.split() if t.startswith("sky130_fd_pr__")][0]
                out.append((model, float(f["w"]), float(f["l"])))
        return sorted(out)
    assert sizes(lay) == sizes(sch)
    devices = [ln for ln in sch.splitlines() if ln[:1] in "XMxm"]
    assert sizes(sch) and len(sizes(sch)) == len(devices), "a device of the schematic is not a kit transistor"
