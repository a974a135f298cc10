"""The kit's mismatch draw in ngspice repeats for a seed, across reset and between runs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "seed" / "seed.sp"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def simulate(tmp_path, seed):
    """Node voltage and resistor current before and after a reset, for one seed."""
    if not shutil.which("ngspice") or not MODELS.is_dir():
        pytest.fail("ngspice or the IHP models are not installed")
    folder = tmp_path / f"seed{seed}"
    folder.mkdir()
    osdi = "\n".join(f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
    header = (f".lib {MODELS}/models/cornerMOSlv.lib mos_tt_mismatch\n"
              f".lib {MODELS}/models/cornerRES.lib res_typ_mismatch\n"
              f".option seed={seed}\n")
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    (folder / "deck.sp").write_text(f"{title}\n{header}{body}")
    print(f"running the seed deck with seed {seed}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    gate = [float(value) for value in re.findall(r"^v\(gate\) = (\S+)", done.stdout, re.M)]
    current = [float(value) for value in re.findall(r"^i\(vtop\) = (\S+)", done.stdout, re.M)]
    assert len(gate) == 2 and len(current) == 2, done.stdout[-2000:]
    return gate, current


def test_same_seed_gives_the_same_sample_across_reset_and_runs(tmp_path):
    gate, current = simulate(tmp_path, 5)
    assert gate[0] == gate[1] and current[0] == current[1]
    (tmp_path / "again").mkdir()
    assert simulate(tmp_path / "again", 5) == (gate, current)


def test_another_seed_gives_another_sample(tmp_path):
    gate, current = simulate(tmp_path, 5)
    other_gate, other_current = simulate(tmp_path, 6)
    assert abs(other_gate[0] - gate[0]) > 1e-4
    assert abs(other_current[0] - current[0]) / abs(current[0]) > 1e-3
