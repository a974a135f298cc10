"""Detector model fit and switching levels."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import detector_fit  # noqa: E402

CASES = Path(__file__).parent / "cases" / "detector"
SCRIPT = ROOT / "model" / "detector_fit.py"


def measured(release, hysteresis, iq=176.5e-9, ron=720.0, vton=0.5, store_high=1.1, store_low=0.92):
    """Figures of a sweep whose header follows the triode law with threshold vton."""
    return {"code": 9, "trim_release": 1.004, "release": release, "disconnect": release - hysteresis,
            "hysteresis": hysteresis, "iq": iq, "ron": ron, "store_high": store_high,
            "ron_low": ron * (store_high - vton) / (store_low - vton), "store_low": store_low}


# fit

def test_fit_places_disconnect_one_hysteresis_below_release():
    print("fit: release 1.0003 V, hysteresis 164.3 mV")
    parameters = detector_fit.fit(measured(1.0003, 0.1643, iq=176.5e-9, ron=720.0))
    assert parameters["vrelease"] == pytest.approx(1.0003, abs=1e-9)
    assert parameters["vdisconnect"] == pytest.approx(0.8360, abs=1e-9)
    assert parameters["iq"] == pytest.approx(176.5e-9, rel=1e-9)
    assert parameters["ron"] == pytest.approx(720.0, rel=1e-9)

    print("fit: release 1.059 V, hysteresis 162 mV")
    parameters = detector_fit.fit(measured(1.059, 0.162, iq=3.92e-6, ron=450.0))
    assert parameters["vrelease"] == pytest.approx(1.059, abs=1e-9)
    assert parameters["vdisconnect"] == pytest.approx(0.897, abs=1e-9)
    assert parameters["iq"] == pytest.approx(3.92e-6, rel=1e-9)
    assert parameters["ron"] == pytest.approx(450.0, rel=1e-9)


def test_fit_finds_the_header_threshold_from_two_levels():
    for vton in (0.45, 0.62):
        print(f"fit: header threshold {vton} V, 720 Ohm at 1.1 V")
        parameters = detector_fit.fit(measured(1.0003, 0.1643, ron=720.0, vton=vton))
        assert parameters["vton"] == pytest.approx(vton, abs=1e-9)
        assert parameters["vron"] == pytest.approx(1.1, abs=1e-12)
        assert parameters["ron"] == pytest.approx(720.0, rel=1e-12)


def test_fit_rejects_a_header_that_does_not_follow_its_gate_drive():
    print("fit: the low level's resistance below the high level's must be refused")
    figures = measured(1.0003, 0.1643, ron=720.0)
    figures["ron_low"], figures["ron"] = figures["ron"], figures["ron_low"]
    with pytest.raises(ValueError):
        detector_fit.fit(figures)
    print("fit: a threshold below 0 V must be refused")
    figures = measured(1.0003, 0.1643, ron=720.0)
    figures["ron_low"] = 1.05 * figures["ron"]
    with pytest.raises(ValueError):
        detector_fit.fit(figures)
    print("fit: the low point above the high point must be refused")
    figures = measured(1.0003, 0.1643, ron=720.0)
    figures["store_low"] = 1.15
    with pytest.raises(ValueError):
        detector_fit.fit(figures)


def test_fit_rejects_a_hysteresis_of_the_wrong_sign_or_size():
    for hysteresis in (-0.164, 0.0, 1.2):
        print(f"fit: hysteresis {hysteresis} V must be refused")
        with pytest.raises(ValueError):
            detector_fit.fit(measured(1.0, hysteresis))
    with pytest.raises(ValueError):
        detector_fit.fit(measured(1.0, 0.164, iq=-176.5e-9))
    with pytest.raises(ValueError):
        detector_fit.fit(measured(1.0, 0.164, ron=-720.0))


def test_instance_line_names_every_parameter():
    parameters = detector_fit.fit(measured(1.0003, 0.1643, iq=176.5e-9, ron=720.0))
    line = detector_fit.instance_line(parameters)
    print(f"instance: {line}")
    words = dict(word.split("=") for word in line.split())
    assert float(words["vrelease"]) == pytest.approx(1.0003, rel=1e-6)
    assert float(words["vdisconnect"]) == pytest.approx(0.836, rel=1e-6)
    assert float(words["iq"]) == pytest.approx(176.5e-9, rel=1e-6)
    assert float(words["ron"]) == pytest.approx(720.0, rel=1e-6)
    assert set(words) == {"vrelease", "vdisconnect", "iq", "ron", "vron", "vton", "goff", "rdis", "tau", "gain"}
    del parameters["iq"]
    with pytest.raises(KeyError):
        detector_fit.instance_line(parameters)


# printed figures

def test_sweep_figures_are_read_with_their_units():
    print("parse: sweep.log")
    figures = detector_fit.parse_log((CASES / "sweep.log").read_text())
    assert figures["code"] == 9
    assert figures["release"] == pytest.approx(1.02, abs=1e-9)
    assert figures["disconnect"] == pytest.approx(0.84, abs=1e-9)
    assert figures["hysteresis"] == pytest.approx(0.18, abs=1e-9)
    assert figures["iq"] == pytest.approx(200e-9, rel=1e-9)
    assert figures["ron"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["store_high"] == pytest.approx(1.189, abs=1e-9)
    assert figures["ron_low"] == pytest.approx(1990.0, rel=1e-6)
    assert figures["store_low"] == pytest.approx(0.92, abs=1e-9)


@pytest.mark.parametrize("case", ["garbled", "missing", "failed_measure", "moved_vref", "outside_window",
                                  "not_released", "twice", "timestep", "off_at_low", "missing_low"])
def test_a_bad_sweep_fails(case):
    print(f"parse: {case}.log must fail")
    with pytest.raises(detector_fit.SweepError):
        detector_fit.parse_log((CASES / f"{case}.log").read_text())


def test_script_prints_figures_and_fails_on_a_garbled_log(tmp_path):
    good = tmp_path / "good"
    (good / "detector").mkdir(parents=True)
    shutil.copy(CASES / "sweep.log", good / "detector" / "detector.log")
    print("script: --reuse on sweep.log")
    result = subprocess.run([sys.executable, str(SCRIPT), str(good), "--reuse"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "release = 1.020000" in result.stdout
    assert "hysteresis = 0.180000" in result.stdout
    assert "vdisconnect=0.84 " in (good / "detector.params").read_text()

    bad = tmp_path / "bad"
    (bad / "detector").mkdir(parents=True)
    shutil.copy(CASES / "garbled.log", bad / "detector" / "detector.log")
    print("script: --reuse on garbled.log must exit non-zero")
    result = subprocess.run([sys.executable, str(SCRIPT), str(bad), "--reuse"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "det_disconnect" in result.stderr


# model in ngspice

RAMP = """\
* Detector model on a slow STORE ramp
Vstore store 0 PWL(0 0.7 40m 1.1 80m 0.7)
N1 store vload 0 detector {parameters}
.model detector detector
Cload vload 0 100p
Rload vload 0 100k
.control
pre_osdi {osdi}
set num_threads=1
tran 1u 80m 0 10u
let half = v(store) * 0.5
meas tran v_on find v(store) when v(vload)=half rise=1
meas tran v_off find v(store) when v(vload)=half fall=1
meas tran i_off find i(vstore) at=10m
meas tran v_store_on find v(store) at=40m
meas tran v_load_on find v(vload) at=40m
meas tran i_on find i(vstore) at=40m
meas tran v_store_mid find v(store) at=60m
meas tran v_load_mid find v(vload) at=60m
let iq_off = -i_off
let ron_on = (v_store_on - v_load_on) / (v_load_on / 100k)
let ron_mid = (v_store_mid - v_load_mid) / (v_load_mid / 100k)
print v_on v_off iq_off ron_on ron_mid
.endc
.end
"""


def figure(text, name):
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            return float(words[1])
    raise AssertionError(f"ngspice printed no {name}")


@pytest.mark.parametrize("release, hysteresis, iq, ron", [(1.0003, 0.1643, 176.5e-9, 720.0),
                                                          (0.95, 0.12, 3.92e-6, 5e3)])
def test_model_switches_at_its_levels(tmp_path, release, hysteresis, iq, ron):
    assert shutil.which("openvaf"), "openvaf is not installed"
    assert shutil.which("ngspice"), "ngspice is not installed"

    print("model: compiling detector.va")
    osdi = tmp_path / "detector.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "detector.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    parameters = detector_fit.fit(measured(release, hysteresis, iq=iq, ron=ron))
    deck = tmp_path / "ramp.sp"
    deck.write_text(RAMP.format(parameters=detector_fit.instance_line(parameters), osdi=osdi))
    print(f"model: STORE 0.7 to 1.1 to 0.7 V at 10 mV/ms, release {release} V, hysteresis {hysteresis} V")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr

    v_on = figure(result.stdout, "v_on")
    v_off = figure(result.stdout, "v_off")
    print(f"model: on at {v_on:.5f} V, off at {v_off:.5f} V")
    assert v_on == pytest.approx(parameters["vrelease"], abs=2e-3)
    assert v_off == pytest.approx(parameters["vdisconnect"], abs=2e-3)

    # Below release the source feeds the quiescent current alone, since the
    # discharge holds the rail at VSS.
    assert figure(result.stdout, "iq_off") == pytest.approx(iq, rel=0.01)
    assert figure(result.stdout, "ron_on") == pytest.approx(ron, rel=0.01)

    # at 0.9 V on the falling ramp the header follows its gate drive
    expected = ron * (1.1 - parameters["vton"]) / (0.9 - parameters["vton"])
    print(f"model: {figure(result.stdout, 'ron_mid'):.1f} Ohm at 0.9 V, {expected:.1f} Ohm expected")
    assert figure(result.stdout, "ron_mid") == pytest.approx(expected, rel=0.01)
