# ============================================================================
# test_gain_cell_va.py  compiled gain cell model against its equations
# ============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from phoda import cellfit                    # noqa: E402
from phoda.spicedata import read_wrdata      # noqa: E402

SOURCE = ROOT / "model" / "gain_cell.va"
CARD = ROOT / "tests" / "cases" / "model_gain_cell_fit.mod"

# Gate offsets of the DC check (V)
OFFSETS = (-0.3, -0.15, -0.05, 0.0, 0.05, 0.15, 0.3)

# One cell driven at the gate and one at the drain, both held at the card's
# bias by ideal sources, so that each source current is one Y-parameter.
DECK = """gain_cell_va against model_y
.include {card}
vgate1   g1 0 dc {vgs0:.8g} ac 1
vdrain1  d1 0 dc {vds0:.8g}
n1       g1 d1 0 gain_cell_fit
vgate2   g2 0 dc {vgs0:.8g}
vdrain2  d2 0 dc {vds0:.8g} ac 1
n2       g2 d2 0 gain_cell_fit
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 131 1e9 14e9
wrdata ac.txt i(vgate1) i(vdrain1) i(vdrain2)
dc vgate1 {dc_start:.8g} {dc_stop:.8g} 0.05
wrdata dc.txt i(vdrain1)
quit
.endc
.end
"""


def card_parameters():
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", CARD.read_text())}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """AC and DC vectors of the compiled model, run once for the module."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("gain_cell_va")
    osdi = folder / "gain_cell.osdi"
    compiled = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0 and osdi.is_file(), compiled.stderr

    p = card_parameters()
    shutil.copy(CARD, folder / CARD.name)
    (folder / "deck.sp").write_text(DECK.format(
        card=CARD.name, osdi=osdi, vgs0=p["vgs0"], vds0=p["vds0"],
        dc_start=p["vgs0"] + OFFSETS[0], dc_stop=p["vgs0"] + OFFSETS[-1] + 1e-6))
    simulated = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                               capture_output=True, text=True, timeout=60)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    ac = read_wrdata(folder / "ac.txt", ["i(vgate1)", "i(vdrain1)", "i(vdrain2)"])
    dc = read_wrdata(folder / "dc.txt", ["i(vdrain1)"])
    return p, ac, dc


def test_card_exercises_every_term():
    # A dropped term can only be seen if the card gives it weight
    p = card_parameters()
    frequency = np.linspace(1e9, 14e9, 131)
    reference = cellfit.model_y(frequency, p)
    for key in ("cin", "cm0", "cm1", "cm2", "tz1", "tz2", "gout", "cout", "co0", "co1", "co2"):
        changed = cellfit.model_y(frequency, dict(p, **{key: 0.0}))
        moved = max(np.max(np.abs(a / b - 1)) for a, b in zip(changed, reference))
        assert moved > 0.05, key


@pytest.mark.parametrize("index, name, vector", [
    (0, "y11", "i(vgate1)"),
    (1, "y21", "i(vdrain1)"),
    (2, "y22", "i(vdrain2)"),
])
def test_admittance_matches_equations(runs, index, name, vector):
    p, ac, _ = runs
    expected = cellfit.model_y(ac["frequency"], p)[index]
    simulated = -ac[vector]
    error = np.max(np.abs(simulated / expected - 1))
    assert error < 0.005, f"{name} differs by {100 * error:.3g}%"


def test_compressive_drain_current(runs):
    p, _, dc = runs
    assert p["a3"] < 0
    vsat = math.sqrt(-1 / (3 * p["a3"]))
    offset = dc["v-sweep"] - p["vgs0"]
    current = -dc["i(vdrain1)"]
    for target in OFFSETS:
        k = int(np.argmin(np.abs(offset - target)))
        assert offset[k] == pytest.approx(target, abs=1e-9)
        expected = p["id0"] - p["gm0"] * vsat * math.tanh(target / vsat)
        assert current[k] == pytest.approx(expected, rel=1e-6, abs=1e-9)
