"""The PNP variant of the pump stage for the recorded substrate runs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pnp_variant  # noqa: E402

STAGE = """.subckt pump_stage RF IN OUT VSS WB P
XD1 IN P P qdiode
XD2 P OUT WB qdiode
.ends pump_stage
"""


def test_each_diode_gets_a_pnp_under_anode_and_cathode_on_its_own_well():
    text = pnp_variant.add_pnps(STAGE)
    print(text)
    assert "XQ1A SUB P IN pnpMPA" in text and "XQ1K SUB P P pnpMPA" in text
    assert "XQ2A SUB WB P pnpMPA" in text and "XQ2K SUB WB OUT pnpMPA" in text
    assert text.index("VSUB SUB VSS 0") > text.index("XD2 P OUT WB qdiode")


def test_the_well_is_taken_from_the_diode_line():
    text = pnp_variant.add_pnps(STAGE.replace("XD1 IN P P qdiode", "XD1 IN P VSS qdiode"))
    assert "XQ1A SUB VSS IN pnpMPA" in text and "XQ1A SUB P IN" not in text


def test_a_stage_without_the_diode_lines_fails():
    with pytest.raises(pnp_variant.VariantError):
        pnp_variant.add_pnps(STAGE.replace("XD2 P OUT WB qdiode", "XD2 P OUT qdiode"))


def test_the_bench_gets_five_substrate_probes_and_fails_without_its_anchor():
    bench = (Path(__file__).resolve().parents[1] / "benches" / "rect.inc").read_text()
    text = pnp_variant.sense_bench(bench)
    assert all(f"i(v.xdut.xs{k}.vsub)" in text for k in range(1, 6))
    assert ".include ../../benches/ctl/rect_cal.ctl" in text
    assert ".include ../../benches/wells.inc" in text
    with pytest.raises(pnp_variant.VariantError):
        pnp_variant.sense_bench(bench.replace("meas tran current_now", "meas tran current"))
