"""Datasheet from sign-off figures."""

import json
import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"
RUN = CASES / "run"
RELEASE = {"name": "release", "figure": "thr.v_rise", "min": 0.88, "max": 1.12, "unit": "V"}
CURRENT = {"name": "quiescent", "figure": "iq.i_na", "max": 250, "unit": "nA"}
EFFICIENCY = {"name": "qd_eta", "figure": "qd.eta_pct", "min": 90, "unit": "%"}
AGREEMENT = {"name": "model_agree", "figure": "model.err_pct", "max": 5, "unit": "%"}
COLD = {"name": "model_cold_start", "figure": "model.t_cold_us", "unit": "us", "stretch": True}
PASSED = {"release": "met", "quiescent": "met", "model_agree": "met", "qd_eta": "met",
          "model_cold_start": "met (stretch)"}
SPEC = Path("skov_harvest") / "spec"


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


@pytest.fixture
def run_copy(tmp_path):
    """A writable copy of the synthetic whole run."""
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


def collect(folder):
    return datasheet.Run(folder, None, (folder / "margins.txt").read_text(), match=folder / "match.inc")


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Limits and worst values

def test_margin_has_the_right_sign_on_each_side():
    print("margins inside and outside each limit")
    assert datasheet.margin(RELEASE, 1.0) == pytest.approx(0.12)
    assert datasheet.margin(RELEASE, 0.80) == pytest.approx(-0.08)
    assert datasheet.margin(RELEASE, 1.20) == pytest.approx(-0.08)
    assert datasheet.margin(CURRENT, 125) == pytest.approx(125)
    assert datasheet.margin(CURRENT, 500) == pytest.approx(-250)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_value_nearest_a_limit_in_either_order(order):
    print(f"worst value, order {order}")
    figures = [("typ", 1.0, "schematic"), ("slow_cold", 0.90, "layout"), ("fast_hot", 1.05, "schematic")][::order]
    assert datasheet.worst(RELEASE, figures) == ("slow_cold", 0.90, "layout")
    figures = [("typ", 100.0, "schematic"), ("fast_hot", 240.0, "schematic")][::order]
    assert datasheet.worst(CURRENT, figures) == ("fast_hot", 240.0, "schematic")


def test_the_status_is_the_sign_off_verdict():
    print("release over its upper limit at fast_hot, missed by signoff")
    values = datasheet.read_values(CASES / "release_over.csv")
    text = datasheet.table([RELEASE], values, {"release": "missed"})
    assert "| 1.15 at fast_hot | missed |" in text
    assert "| schematic wake path, extracted core | 1 | 0.95 | 1.15 |" in text


def test_verdicts_of_items_and_of_stretch_notes_are_read():
    print("spec check with a pending miss and stretch rows in its notes")
    statuses = datasheet.spec_status(json.loads((RUN / "skov_harvest" / "report.json").read_text()), "report.json")
    assert statuses["rect_out"] == "met"
    assert statuses["hysteresis"] == "missed"
    assert statuses["main_slope"] == "missed, pending"
    assert statuses["iq_hot"] == "missed (stretch)"
    assert statuses["model_cold_start"] == "measured (stretch)"
    assert "quiescent: the specification" not in statuses


def test_an_unknown_verdict_fails():
    print("item status that the datasheet does not know")
    data = {"checks": {"spec": {"items": [{"name": "release", "status": "maybe"}]}}}
    with pytest.raises(datasheet.DatasheetError, match="maybe"):
        datasheet.spec_status(data, "report.json")


def test_a_row_without_a_verdict_fails():
    print("row with figures but no item in the spec check")
    values = datasheet.read_values(CASES / "release_over.csv")
    with pytest.raises(datasheet.DatasheetError, match="no item or note for the row release"):
        datasheet.table([RELEASE], values, {})


def test_samples_are_shown_as_a_range():
    print("mismatch samples as a range")
    values = {"release": [("slow_cold sample 1", 0.97, "schematic"), ("slow_cold sample 2", 1.01, "schematic")]}
    assert "0.97 to 1.01 (2 samples)" in datasheet.table([RELEASE], values, PASSED)


def test_several_values_of_one_run_are_not_called_samples():
    print("two values of one run")
    values = {"release": [("typ", 0.97, "schematic"), ("typ", 1.01, "schematic")]}
    assert "0.97 to 1.01 (2 values)" in datasheet.table([RELEASE], values, PASSED)


def test_a_row_without_values_is_not_measured():
    print("row with no figure, pending and stretch")
    line = row_line(datasheet.table([CURRENT], {}, {"quiescent": "missed, pending"}), "quiescent")
    assert line.endswith("| - | not measured, pending |")
    assert "| not measured | not measured | not measured |" in line
    line = row_line(datasheet.table([COLD], {}, {"model_cold_start": "not measured (stretch)"}), "model_cold_start")
    assert line.endswith("| not measured (stretch) |")


def test_a_corner_outside_the_row_is_a_dash_and_a_missing_one_not_measured():
    print("row held at typ alone, and a row missing a corner")
    only_typ = dict(CURRENT, corners=["typ"])
    line = row_line(datasheet.table([only_typ], {"quiescent": [("typ", 150.0, "schematic")]}, PASSED), "quiescent")
    assert "| 150 | - | - |" in line
    values = {"release": [("typ", 1.0, "schematic"), ("fast_hot", 1.05, "schematic")]}
    assert "| 1 | not measured | 1.05 | no figure at slow_cold | met |" in row_line(
        datasheet.table([RELEASE], values, PASSED), "release (on a 1 mV/us ramp)")


def test_a_printed_row_has_no_worst():
    print("printed stretch row")
    values = {"model_cold_start": [("typ", 40.0, "configured"), ("slow_cold", 90.0, "configured")]}
    line = row_line(datasheet.table([COLD], values, PASSED), "model_cold_start")
    assert line.endswith("| 40 | 90 | not measured | - | met (stretch) |")


# Views

@pytest.mark.parametrize("netlist, expected", [("schematic", "schematic"), ("layout", "extracted"),
                                               ("configured", "extracted")])
def test_each_netlist_names_its_view(netlist, expected):
    print(f"netlist column {netlist}")
    assert datasheet.view(EFFICIENCY, netlist) == expected


def test_a_bench_of_the_whole_macro_names_the_extracted_core():
    print("thr holds the macro, qd the diode alone")
    assert datasheet.view(RELEASE, "schematic") == "schematic wake path, extracted core"
    assert datasheet.view(EFFICIENCY, "schematic") == "schematic"
    assert datasheet.view(RELEASE, "configured") == "extracted"


def test_the_fitted_laws_name_the_model():
    print("model_eta from the model_fit bench")
    assert datasheet.view({"name": "model_eta", "figure": "model_fit.eta_pct"}, "schematic") == "model"


def test_a_row_of_one_view_shows_it_once():
    print("row whose figures are all extracted")
    values = {"release": [("typ", 1.0, "layout"), ("slow_cold", 0.95, "layout")]}
    line = row_line(datasheet.table([RELEASE], values, PASSED), "release (on a 1 mV/us ramp)")
    assert "| extracted | 1 | 0.95 |" in line
    assert "schematic" not in line


def test_the_thr_rows_name_their_ramp_and_no_other_row_does():
    print("release and hysteresis from thr, quiescent from iq")
    hysteresis = {"name": "hysteresis", "figure": "thr.v_hyst", "min": 0.08, "max": 0.22, "unit": "V", "own": True}
    text = datasheet.table([RELEASE, hysteresis, CURRENT], {}, None)
    assert "| release (on a 1 mV/us ramp) |" in text
    assert "| hysteresis (on a 1 mV/us ramp) (own) |" in text
    assert "| quiescent |" in text


def test_mixed_views_are_shown_in_each_cell():
    print("row with extracted and schematic figures")
    values = datasheet.read_values(CASES / "mixed_views.csv")
    text = datasheet.table([RELEASE, CURRENT], values, PASSED)
    release = row_line(text, "release (on a 1 mV/us ramp)")
    assert "| mixed | 1 (extracted) | 0.95 (schematic wake path, extracted core) | 1.05 (extracted) |" in release
    assert "| 0.95 at slow_cold (schematic wake path, extracted core) | met |" in release
    assert "| schematic wake path, extracted core | 153.6 |" in row_line(text, "quiescent")


def test_model_rows_name_the_model_and_its_netlist():
    print("model agreement row against the extracted core")
    values = datasheet.read_values(CASES / "model.csv")
    line = row_line(datasheet.table([AGREEMENT], values, PASSED), "model_agree")
    assert "| model against extracted | 2.5 | 4 | 3 | 4 at slow_cold | met |" in line
    assert datasheet.view(AGREEMENT, "schematic") == "model against extracted core"


def test_sentence_counts_the_rows_of_each_view():
    print("provenance sentence")
    values = datasheet.read_values(CASES / "mixed_views.csv")
    sentence = datasheet.provenance([RELEASE, CURRENT, AGREEMENT], values)
    assert sentence == ("Figures are from the extracted layout (1 row) and the schematic wake path"
                        " with the extracted core (2 rows).")
    only = {"qd_eta": [("typ", 96.0, "schematic")]}
    assert datasheet.provenance([EFFICIENCY], only) == "Figures are from the schematic (1 row)."
    assert datasheet.provenance([CURRENT], {}) == "No row has a figure yet."
    model = {"model_agree": [("typ", 3.0, "schematic")], "model_eta": [("typ", 95.0, "schematic")]}
    assert datasheet.provenance([AGREEMENT, {"name": "model_eta", "figure": "model_fit.eta_pct"}], model) == (
        "Figures are from the model (1 row) and the model against the extracted core (1 row).")


@pytest.mark.parametrize("case", ["garbled.csv", "missing_columns.csv", "absent.csv", "nan.csv",
                                  "unknown_netlist.csv"])
def test_broken_values_fail(case):
    print(f"broken input {case}")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / case)


# Run logs

def test_log_figures_are_read_by_name(tmp_path):
    print("name = number lines among ngspice's own")
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 35.000000 and TNOM = 27.000000\nvref35[0] = 4.5e-01\n"
                   "i_na                =  1.765000e+02\ni_store = -1.7e-07 from= 3e-04 to= 4e-04\n")
    assert datasheet.read_log(log, {"i_na", "t_hold_us"}) == {"i_na": pytest.approx(176.5)}


@pytest.mark.parametrize("text, message", [("i_na = 17x\n", "not a number"), ("i_na = nan\n", "not finite"),
                                           ("i_na = 1\ni_na = 2\n", "more than once"), ("i_na =\n", "not a number")])
def test_a_garbled_log_line_fails(tmp_path, text, message):
    print(f"garbled log {text!r}")
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_log(log, {"i_na"})


# Match and rule margins

def test_match_loss_is_read_from_the_header():
    print("match loss and pump input from the header")
    match = datasheet.read_match(RUN / "match.inc")
    assert match["loss_db"] == pytest.approx(12.0)
    assert match["impedance"] == pytest.approx(complex(0.05, -20))
    assert match["corner"] == "typ"


def test_a_match_without_its_loss_fails(tmp_path):
    print("match header without its loss")
    path = tmp_path / "match.inc"
    path.write_text((RUN / "match.inc").read_text().replace("match loss 12.00 dB", "no loss"))
    with pytest.raises(datasheet.DatasheetError, match="match loss"):
        datasheet.read_match(path)


def test_margins_are_read_with_each_rule_that_has_none():
    print("rule margins of the drawn core")
    rules = {rule: (terms, found, margin) for rule, terms, found, margin
             in datasheet.read_margins((RUN / "margins.txt").read_text())}
    assert rules["M1.e"][1:] == ("0.700 um", "0.480 um")
    assert rules["M2.e"][1:] == ("none within 2.4 um", "more than 2.16 um")
    assert rules["LU.b"][2] == "nothing to measure"
    assert rules["M1.f"][1] == "no line that wide"
    assert rules["TopMetal1"][1] == "not measured"


def test_a_measured_latch_up_distance_is_read():
    print("LU.b with N+ outside a well")
    text = ("rule_margins: LU.b: N+ lies at most 12.500 um from a substrate tie, near (1.000, 2.000) um; "
            "limit 20 um\nLU.b_distance_um = 12.5000\nLU.b_margin_um = 7.5000\n")
    assert datasheet.read_margins(text) == [("LU.b", "N+ within 20 um of a substrate tie", "12.500 um", "7.500 um")]


@pytest.mark.parametrize("change", ["M1.e_margin_um = 0.4800\n", "rule_margins: M1.e", "M1.e_space_um = 0.7000"])
def test_broken_margins_fail(change):
    print(f"rule margins with {change!r} changed")
    text = (RUN / "margins.txt").read_text()
    broken = {"M1.e_margin_um = 0.4800\n": text.replace(change, ""),
              "rule_margins: M1.e": text.replace(change, "rule_margins: M1.e garbled"),
              "M1.e_space_um = 0.7000": text.replace(change, "M1.e_space_um = 0.7O00")}[change]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_margins(broken)


def test_a_file_that_the_run_did_not_read_fails(tmp_path):
    print("GDS changed after the run")
    gds = tmp_path / "rect_core.gds"
    gds.write_bytes(b"not the run's GDS")
    data = json.loads((RUN / "rect_core" / "report.json").read_text())
    with pytest.raises(datasheet.DatasheetError, match="not the file that the run read"):
        datasheet.check_input(data, "report.json", "build/gds/rect_core.gds", gds)
    with pytest.raises(datasheet.DatasheetError, match="does not list"):
        datasheet.check_input(data, "report.json", "benches/match.inc", gds)


# Model bench files

def test_eta_of_a_known_diode_law():
    print("eta of i = 1 uA (exp(vd / 25 mV) - 1) at +-100 mV")
    sweeps = datasheet.read_iv(RUN / SPEC / "model" / "typ" / "iv.csv")
    assert len(sweeps) == 10
    expected = (math.exp(4) - 1) / ((math.exp(4) - 1) + (1 - math.exp(-4)))
    for vd, current in sweeps.values():
        assert datasheet.eta(vd, current) == pytest.approx(expected, abs=2e-3)
    assert expected == pytest.approx(0.9820, abs=1e-4)


def test_eta_of_a_reversed_sweep_is_low():
    print("sweep with anode and cathode swapped")
    vd = [-0.2, -0.1, 0.0, 0.1, 0.2]
    current = [-1e-6 * (math.exp(-v / 0.025) - 1) for v in vd]
    assert datasheet.eta(vd, current) == pytest.approx(0.0180, abs=1e-4)


def test_eta_of_a_sweep_that_never_reverses_fails():
    print("sweep with an offset that keeps the current positive")
    vd = [-0.2, -0.1, 0.0, 0.1, 0.2]
    current = [1e-6 * (math.exp(v / 0.025) - 1) + 2e-6 for v in vd]
    with pytest.raises(datasheet.DatasheetError, match="no diode"):
        datasheet.eta(vd, current)


def test_curve_is_read_with_the_core_points():
    print("model curve with extracted points at 250, 300 and 350 mV")
    curve = datasheet.read_curve(RUN / SPEC / "model" / "typ" / "curve.csv")
    points = [mv for mv, core in zip(curve["peak_mv"], curve["vout_core_v"]) if core is not None]
    assert points == [250, 300, 350]
    cold = datasheet.read_cold(RUN / SPEC / "model" / "typ" / "cold.csv")
    assert cold["t_us"][0] == 0 and cold["store_v"][-1] == pytest.approx(1.2536, abs=1e-4)


def scaled(source, target, column, factor):
    lines = source.read_text().splitlines()
    header = lines[0].split(",")
    index = header.index(column)
    out = [lines[0]]
    for line in lines[1:]:
        fields = line.split(",")
        if fields[index]:
            fields[index] = f"{float(fields[index]) * factor:g}"
        out.append(",".join(fields))
    target.write_text("\n".join(out) + "\n")


@pytest.mark.parametrize("name, column, factor, reader", [
    ("curve.csv", "peak_mv", 1e-3, "read_curve"),
    ("curve.csv", "vout_model_v", 1e3, "read_curve"),
    ("iv.csv", "i_a", 1e9, "read_iv"),
    ("iv.csv", "vd_v", 1e3, "read_iv"),
    ("cold.csv", "store_v", 1e3, "read_cold"),
])
def test_a_unit_slip_in_a_model_file_fails(tmp_path, name, column, factor, reader):
    print(f"{name}: {column} scaled by {factor:g}")
    target = tmp_path / name
    scaled(RUN / SPEC / "model" / "typ" / name, target, column, factor)
    with pytest.raises(datasheet.DatasheetError):
        getattr(datasheet, reader)(target)


def model_file_with(tmp_path, name, line, value):
    """A copy of a synthetic model file with the second field of one line set to value."""
    lines = (RUN / SPEC / "model" / "typ" / name).read_text().splitlines()
    fields = lines[line].split(",")
    fields[1] = value
    lines[line] = ",".join(fields)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_curve_below_0_v_is_read(tmp_path):
    print("model curve at slow_cold, where 1 uA pulls the output to -1.50 V at 150 mV")
    curve = datasheet.read_curve(model_file_with(tmp_path, "curve.csv", 1, "-1.49651"))
    assert curve["vout_model_v"][0] == pytest.approx(-1.49651)


def test_a_curve_above_2_v_is_read(tmp_path):
    print("model curve at fast_hot, 2.46 V at 400 mV peak into 1 uA")
    curve = datasheet.read_curve(model_file_with(tmp_path, "curve.csv", -1, "2.46273"))
    assert curve["vout_model_v"][-1] == pytest.approx(2.46273)


def test_a_curve_above_ten_times_its_peak_fails(tmp_path):
    print("model curve at 4.1 V from 400 mV peak, more than ten ideal diodes give")
    path = model_file_with(tmp_path, "curve.csv", -1, "4.1")
    with pytest.raises(datasheet.DatasheetError, match="at 400 mV peak"):
        datasheet.read_curve(path)


def test_a_cold_start_that_settles_above_2_v_is_read(tmp_path):
    print("model cold start at fast_hot, STORE settling at 2.08 V with no shunt")
    cold = datasheet.read_cold(model_file_with(tmp_path, "cold.csv", -1, "2.08353"))
    assert cold["store_v"][-1] == pytest.approx(2.08353)


def test_a_curve_without_a_core_point_fails(tmp_path):
    print("curve without the extracted figure at 300 mV")
    path = tmp_path / "curve.csv"
    text = (RUN / SPEC / "model" / "typ" / "curve.csv").read_text().splitlines()
    path.write_text("\n".join(line if not line.startswith("300,") else line.rsplit(",", 1)[0] + ","
                              for line in text) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="300 mV"):
        datasheet.read_curve(path)


def test_iv_without_every_position_fails(tmp_path):
    print("iv sweeps of nine positions")
    path = tmp_path / "iv.csv"
    path.write_text("\n".join(line for line in (RUN / SPEC / "model" / "typ" / "iv.csv").read_text().splitlines()
                              if not line.startswith("10,")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="ten|10"):
        datasheet.read_iv(path)


# Whole run

def test_a_whole_run_renders(run_copy):
    print("datasheet of the synthetic run")
    text = datasheet.render(collect(run_copy), "the test run")
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by scripts/datasheet.py from the test run;")
    assert "| RF | input |" in text
    assert "| rect_out | at least 1.2 | V | extracted | 1.39 | 1.31 | 1.4 | 1.31 at slow_cold | met |" in text
    assert "| iq_hot (own) |" in text
    assert ("| -8.10 dBm at 347.5 mV peak | -6.90 dBm at 348.3 mV peak | -5.60 dBm at 347.6 mV peak "
            "| extracted | rect bench, the test run |") in text
    assert "| 180.0 nA at 1.2 V | not run | 3900.0 nA at 1.4 V | schematic wake path, extracted core |" in text
    assert "| 368 us | not run | 237 us |" in text
    assert "| 12.00 dB | extracted, at typ |" in text
    assert "| 300000 um2 | extracted |" in text
    assert "| 3500 fF | extracted |" in text
    assert "| typ | 1.136 V model, 1.116 V extracted |" in text
    assert "| M1.e | 0.22 um beside lines wider than 0.3 um over runs above 1 um | 0.700 um | 0.480 um |" in text
    assert "| 98.2 % | 98.2 % | 98.2 % | model |" in text
    assert "||" not in text.replace("|---|", "")


def test_main_writes_both_files(run_copy, tmp_path):
    print("command line")
    output, rows = tmp_path / "datasheet.md", tmp_path / "table.md"
    status = datasheet.main(["the test run", "--build", str(run_copy), "--margins", str(run_copy / "margins.txt"),
                             "--match", str(run_copy / "match.inc"), "--output", str(output), "--table", str(rows)])
    assert status == 0
    assert output.read_text().startswith("<!-- Generated by scripts/datasheet.py from the test run;")
    assert rows.read_text().splitlines()[0] == output.read_text().splitlines()[0]
    assert "| model_agree |" in rows.read_text()


@pytest.mark.parametrize("missing", [
    "skov_harvest/spec/values.csv", "skov_harvest/report.json", "rect_core/report.json",
    "rect_core/spec/values.csv", "skov_harvest/spec/rect/typ/run.log", "skov_harvest/spec/iq/fast_hot/run.log",
    "skov_harvest/spec/model/typ/curve.csv", "skov_harvest/spec/model/slow_cold/iv.csv",
    "skov_harvest/spec/model/fast_hot/cold.csv", "skov_harvest/spec/model/typ/command.log", "skov_harvest/spec/model",
])
def test_a_missing_input_fails(run_copy, missing):
    print(f"run without {missing}")
    path = run_copy / missing
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    with pytest.raises(datasheet.DatasheetError, match=Path(missing).name):
        collect(run_copy)


def test_main_fails_without_writing(run_copy, tmp_path, capsys):
    print("command line on a run without the model bench")
    shutil.rmtree(run_copy / SPEC / "model")
    output = tmp_path / "datasheet.md"
    status = datasheet.main(["the test run", "--build", str(run_copy), "--margins", str(run_copy / "margins.txt"),
                             "--match", str(run_copy / "match.inc"), "--output", str(output),
                             "--table", str(tmp_path / "table.md")])
    assert status == 1
    assert not output.exists()
    assert "model" in capsys.readouterr().err


@pytest.mark.parametrize("path, old, new, message", [
    ("rect/typ/run.log", "pav_dbm = -8.1\n", "", "pav_dbm"),
    ("rect/typ/run.log", "pav_dbm = -8.1", "pav_dbm = -8.1 dBm?x", None),
    ("rect/typ/run.log", "pav_dbm = -8.1", "pav_dbm = --8.1", "not a number"),
    ("iq/typ/run.log", "i_na = 1.8000000000e+02", "i_na = 1.8000000000e-01", "values hold 180"),
    ("iq/typ/run.log", "i_na = 1.8000000000e+02", "i_na = 3.6000000000e+02", "values hold 180"),
    ("iq/typ/run.log", "t_hold_us = 3.6800000000e+02\n", "", "t_hold_us"),
    ("model/slow_cold/command.log", "eta_pct = 98.2\n", "", "eta_pct"),
    ("model/fast_hot/command.log", "err_pct = 3.0", "err_pct = 6.0", "values hold 3"),
])
def test_a_missing_or_slipped_figure_fails(run_copy, path, old, new, message):
    print(f"{path}: {old.strip()!r} becomes {new.strip()!r}")
    replace_line(run_copy / SPEC / path, old, new)
    if message is None:
        # trailing words after the number are ngspice's own, so the figure still reads
        assert "-8.10 dBm" in datasheet.render(collect(run_copy), "run")
        return
    with pytest.raises(datasheet.DatasheetError, match=message):
        collect(run_copy)


def test_a_hold_up_beyond_the_run_is_written_as_such(run_copy):
    print("iq run whose load never disconnected")
    replace_line(run_copy / SPEC / "iq" / "typ" / "run.log", "t_hold_us = 3.6800000000e+02\n",
                 "no disconnect within 900 us of the feed stopping\n")
    assert "| more than 900 us | not run | 237 us |" in datasheet.render(collect(run_copy), "run")


def test_a_row_left_unmeasured_is_not_measured_in_the_figures_too(run_copy):
    print("rect without a figure at slow_cold")
    values = run_copy / SPEC / "values.csv"
    replace_line(values, "rect_out,slow_cold,1.31,V,configured\n", "")
    replace_line(values, "rect_vdd,slow_cold,510.0,mV,configured\n", "")
    (run_copy / SPEC / "rect" / "slow_cold" / "run.log").unlink()
    text = datasheet.render(collect(run_copy), "run")
    assert "| -8.10 dBm at 347.5 mV peak | not measured | -5.60 dBm at 347.6 mV peak |" in text
    assert "| rect_out | at least 1.2 | V | extracted | 1.39 | not measured | 1.4 |" in text


def drop_rect_out(run):
    """Take every figure of the rect bench's rows out of the run's values, as signoff does when one run
    printed none."""
    values = run / SPEC / "values.csv"
    for corner, value in (("typ", "1.39"), ("slow_cold", "1.31"), ("fast_hot", "1.40")):
        replace_line(values, f"rect_out,{corner},{value},V,configured\n", "")
    for corner, value in (("typ", "190.0"), ("slow_cold", "510.0"), ("fast_hot", "0.0")):
        replace_line(values, f"rect_vdd,{corner},{value},mV,configured\n", "")


def test_a_row_that_signoff_dropped_is_read_from_the_logs(run_copy):
    print("rect printed no vout at slow_cold, so signoff kept no rect_out figure at all")
    drop_rect_out(run_copy)
    replace_line(run_copy / SPEC / "rect" / "slow_cold" / "run.log", "vout = 1.31\n", "")
    replace_line(run_copy / SPEC / "rect" / "slow_cold" / "run.log", "vdd_margin_mv = 510.0\n", "")
    run = collect(run_copy)
    assert run.filled == ["rect_out", "rect_vdd"]
    assert run.values["rect_out"] == [("typ", 1.39, "configured"), ("fast_hot", 1.4, "configured")]
    text = datasheet.render(run, "run")
    assert "| rect_out | at least 1.2 | V | extracted | 1.39 | not measured | 1.4 | no figure at slow_cold |" in text
    assert "the figures of rect_out and rect_vdd are taken from the bench's log" in text
    assert "| -8.10 dBm at 347.5 mV peak | not measured | -5.60 dBm at 347.6 mV peak |" in text


def test_a_dropped_row_without_its_log_fails(run_copy):
    print("rect_out dropped from the values and rect's typ log gone")
    drop_rect_out(run_copy)
    (run_copy / SPEC / "rect" / "typ" / "run.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="run.log"):
        collect(run_copy)


TEMPS = {"name": "rect_out_temps", "figure": "rect.vout", "min": 1.2, "unit": "V", "at": {"temp": [0, 70]}}


def test_a_row_at_temperatures_names_each_run_as_signoff_does():
    print("runs of a row without and with an at key")
    assert datasheet.row_cases({"figure": "rect.vout"}, ("typ", "fast_hot")) == [("typ", "typ"),
                                                                                 ("fast_hot", "fast_hot")]
    assert datasheet.row_cases(TEMPS, ("typ", "slow_cold")) == [
        ("typ temp=0", "typ_temp_0"), ("typ temp=70", "typ_temp_70"),
        ("slow_cold temp=0", "slow_cold_temp_0"), ("slow_cold temp=70", "slow_cold_temp_70")]
    assert datasheet.row_cases(dict(TEMPS, at={"temp": 35.5}), ("typ",)) == [("typ temp=35.5", "typ_temp_35.5")]
    with pytest.raises(datasheet.DatasheetError, match="one at key"):
        datasheet.row_cases(dict(TEMPS, at={"temp": [0, 70], "vdd": 1.0}), ("typ",))


def test_the_core_row_at_temperatures_shows_both_values_of_each_corner(run_copy):
    print("rect_out_temps of the synthetic core run")
    text = datasheet.render(collect(run_copy), "run")
    assert ("| rect_out_temps (own) | at least 1.2 | V | extracted | 1.05 to 1.41 (2 values) | 1.25 to 1.38 "
            "(2 values) | 1.36 to 1.4 (2 values) | 1.05 at typ temp=0 | missed, pending |") in text


def test_a_dropped_row_at_temperatures_is_read_from_each_runs_log(run_copy):
    print("rect_out_temps dropped from the core's values, one run without vout")
    values = run_copy / "rect_core" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("rect_out_temps,")))
    logs = {"typ_temp_0": 1.31, "typ_temp_70": 1.22, "slow_cold_temp_0": None,
            "slow_cold_temp_70": 1.38, "fast_hot_temp_0": 1.36, "fast_hot_temp_70": 1.4}
    for folder, value in logs.items():
        path = run_copy / "rect_core" / "spec" / "rect" / folder / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text("pass 1: store 1.3 V\n" + (f"vout = {value}\n" if value is not None else ""))
    run = collect(run_copy)
    assert run.core_filled == ["rect_out_temps"]
    assert run.core_values["rect_out_temps"][:2] == [("typ temp=0", 1.31, "layout"),
                                                     ("typ temp=70", 1.22, "layout")]
    assert "slow_cold temp=0" not in [where for where, _, _ in run.core_values["rect_out_temps"]]
    line = row_line(datasheet.render(run, "run"), "rect_out_temps (own)")
    assert "| 1.22 to 1.31 (2 values) | 1.38 | 1.36 to 1.4 (2 values) | no figure at slow_cold temp=0 |" in line
    (run_copy / "rect_core" / "spec" / "rect" / "typ_temp_70" / "run.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="typ_temp_70"):
        collect(run_copy)


@pytest.mark.parametrize("cell, fails", [('name = "rect_core"\nextracted = "core.spice"', False),
                                         ('name = "rect_core"\nlayout = "core.gds"', True),
                                         ('name = "qdiode"\nextracted = "qd.spice"', True)])
def test_a_configuration_must_simulate_the_extracted_core(tmp_path, cell, fails):
    print(f"[[cell]] {cell!r}")
    path = tmp_path / "config.toml"
    path.write_text(f"[[cell]]\n{cell}\n")
    if fails:
        with pytest.raises(datasheet.DatasheetError, match="no extracted netlist"):
            datasheet.need_extracted_core(path)
    else:
        datasheet.need_extracted_core(path)


def test_a_report_without_the_core_area_fails(run_copy):
    print("core report without its area")
    path = run_copy / "rect_core" / "report.json"
    data = json.loads(path.read_text())
    del data["figures"]["rect_core.area_um2"]
    path.write_text(json.dumps(data))
    with pytest.raises(datasheet.DatasheetError, match="area_um2"):
        collect(run_copy)


def test_a_changed_match_fails(run_copy):
    print("match include changed after the run")
    replace_line(run_copy / "match.inc", "12.00 dB", "12.50 dB")
    with pytest.raises(datasheet.DatasheetError, match="not the file that the run read"):
        collect(run_copy)


def test_an_iq_figure_without_its_run_folder_fails(run_copy):
    print("quiescent figure at typ, iq's typ folder gone")
    shutil.rmtree(run_copy / SPEC / "iq" / "typ")
    with pytest.raises(datasheet.DatasheetError, match="run.log"):
        collect(run_copy)


def test_an_iq_run_left_unmeasured_is_not_measured(run_copy):
    print("iq ran at typ but printed nothing that signoff kept")
    replace_line(run_copy / SPEC / "values.csv", "quiescent,typ,180.0,nA,schematic\n", "")
    text = datasheet.render(collect(run_copy), "run")
    assert "| not measured | not run | 3900.0 nA at 1.4 V |" in text


def test_curves_link_each_plot(tmp_path):
    print("doc folder with every plot")
    for file, _, _ in datasheet.CURVES:
        (tmp_path / file).write_bytes(b"png")
    text = datasheet.curves_section(tmp_path, "the run of today")
    assert text.count("![") == len(datasheet.CURVES)
    assert "![Cold start into 1 nF at 350 mV peak, model](cold_start.png)" in text
    assert "Cold start into 1 nF at 350 mV peak, model (model bench of the run of today)." in text


def test_a_missing_plot_fails(tmp_path):
    print("doc folder without qd_iv.png")
    for file, _, _ in datasheet.CURVES:
        if file != "qd_iv.png":
            (tmp_path / file).write_bytes(b"png")
    with pytest.raises(datasheet.DatasheetError, match="qd_iv.png does not exist"):
        datasheet.curves_section(tmp_path, "run")
