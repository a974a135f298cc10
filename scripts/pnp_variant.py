"""Schematic of the macro with the vertical PNPs of the pump, for recorded runs.

The MOS model has no path from a forward-biased well's p+ regions to the
substrate. This script writes a copy of the cells in build/pnp/ in which every
quasi-diode carries the kit's pnpMPA under its anode and its cathode (emitter
on the p+ region, base on the well, collector on VSS through a sense source
in each stage), a configuration build/pnp.toml that simulates that copy on
the schematic, and a rect bench that also prints each stage's substrate
current. It is run by make run-pnp, never in CI.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "pnp"

# drawn p+ regions of one quasi-diode, and the collector area that gives each
# PNP half the well's capacitance to the substrate (as in the qd bench)
ANODE = "a=285p p=1557u"
CATHODE = "a=294p p=1618.8u"
COLLECTOR = "ac=74p pc=79u"


class VariantError(Exception):
    pass


def add_pnps(stage):
    """The pump stage with a sense source and four PNPs after its second diode."""
    match = re.search(r"^XD1 IN P (\S+) qdiode$", stage, re.M)
    second = re.search(r"^XD2 P OUT (\S+) qdiode$", stage, re.M)
    if not match or not second:
        raise VariantError("cells/pump_stage.spice has no XD1 IN P W / XD2 P OUT W lines")
    first_well, second_well = match.group(1), second.group(1)
    parts = [
        "VSUB SUB VSS 0",
        f"XQ1A SUB {first_well} IN pnpMPA {ANODE} {COLLECTOR}",
        f"XQ1K SUB {first_well} P pnpMPA {CATHODE} {COLLECTOR}",
        f"XQ2A SUB {second_well} P pnpMPA {ANODE} {COLLECTOR}",
        f"XQ2K SUB {second_well} OUT pnpMPA {CATHODE} {COLLECTOR}",
    ]
    return stage.replace(second.group(0), second.group(0) + "\n" + "\n".join(parts))


def sense_bench(rect_inc):
    """The rect bench's include, printing each stage's substrate current in every pass."""
    anchor = "  meas tran current_now avg i(vsense) from=$&t_late to=$&segment\n"
    if anchor not in rect_inc or "save v(rf_open)" not in rect_inc:
        raise VariantError("benches/rect.inc has changed; the substrate probes have no anchor")
    probes = "".join(f"  meas tran sub{k} avg i(v.xdut.xs{k}.vsub) from=$&t_late to=$&segment\n"
                     for k in range(1, 6))
    probes += "  echo substrate_a $&sub1 $&sub2 $&sub3 $&sub4 $&sub5\n"
    text = rect_inc.replace(anchor, anchor + probes)
    saved = " ".join(f"i(v.xdut.xs{k}.vsub)" for k in range(1, 6))
    text = text.replace("save v(rf_open)", f"save {saved} v(rf_open)")
    for name in ("board.inc", "match.inc", "wells.inc", "rfsource.inc", "ctl/rect_settle.ctl", "ctl/rect_cal.ctl"):
        text = text.replace(f".include {name}", f".include ../../benches/{name}")
    return text


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    print(f"pnp_variant: writing {OUT}")
    try:
        for cell in (ROOT / "cells").glob("*.spice"):
            text = cell.read_text()
            if cell.name == "pump_stage.spice":
                text = add_pnps(text)
            (OUT / cell.name).write_text(text)
        config = (ROOT / "signoff" / "skov_harvest.toml").read_text()
        config = config.replace('schematic = "cells/{cell}.spice"', 'schematic = "build/pnp/{cell}.spice"')
        config, layouts = re.subn(r'\[\[cell\]\]\nname = "rect_core"\nlayout = .*\nextracted = .*\n', "", config)
        if layouts != 1:
            raise VariantError("signoff/skov_harvest.toml has no rect_core layout entry to drop")
        config += '\n[[bench]]\nname = "rect_sub"\ndeck = "build/pnp/rect_sub.sp"\n'
        (ROOT / "build" / "pnp.toml").write_text(config)
        (OUT / "rect_sub.inc").write_text(sense_bench((ROOT / "benches" / "rect.inc").read_text()))
        deck = (ROOT / "benches" / "rect.sp").read_text().replace(".include rect.inc", ".include rect_sub.inc")
        (OUT / "rect_sub.sp").write_text(deck)
    except (OSError, VariantError) as error:
        print(f"pnp_variant: {error}", file=sys.stderr)
        return 1
    print("pnp_variant: wrote build/pnp.toml")
    return 0


if __name__ == "__main__":
    sys.exit(main())
