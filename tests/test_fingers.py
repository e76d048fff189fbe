import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import fingers  # noqa: E402


def log_text(current, skip=None):
    """A run log with every copy of every form; current(device, form, copy) gives each value in nA."""
    lines = ["Circuit: * fingers", "No. of Data Rows : 1"]
    for device in fingers.DEVICES:
        for form in fingers.FORMS:
            for copy in range(1, fingers.COPIES + 1):
                if (device, form, copy) != skip:
                    lines.append(f"{device}_{form}_na_{copy} = {current(device, form, copy):.10e}")
    return "\n".join(lines) + "\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def plain(device, form, copy):
    return {"a": 20.0, "b": 20.12, "c": 20.0, "cell": 20.0}[form]


def test_read_log_gives_every_copy_in_order(tmp_path):
    currents = fingers.read_log(write(tmp_path, "run.log", log_text(lambda device, form, copy: copy + 0.5)))
    assert currents["tail4", "cell"] == [copy + 0.5 for copy in range(1, fingers.COPIES + 1)]
    assert len(currents) == len(fingers.DEVICES) * len(fingers.FORMS)


def test_read_log_fails_on_a_missing_copy(tmp_path):
    with pytest.raises(ValueError, match="copies"):
        fingers.read_log(write(tmp_path, "run.log", log_text(plain, skip=("dac", "c", 7))))


def test_read_log_fails_on_a_garbled_value(tmp_path):
    text = log_text(plain).replace("tail11_b_na_3 = 2.0120000000e+01", "tail11_b_na_3 = 2.01.2e+01")
    with pytest.raises(ValueError, match="not a number"):
        fingers.read_log(write(tmp_path, "run.log", text))


def test_read_log_fails_on_an_empty_log(tmp_path):
    with pytest.raises(ValueError):
        fingers.read_log(write(tmp_path, "run.log", "Error: no such subcircuit\n"))


def test_current_errors_against_the_separate_fingers():
    currents = fingers.nominal(fingers.read_log_text(log_text(plain)), "tt")
    errors = fingers.current_errors(currents)
    assert errors["dac"]["b"] == pytest.approx(0.6)
    assert errors["tail11"]["c"] == pytest.approx(0.0)


def test_nominal_run_with_differing_copies_fails():
    def drawn(device, form, copy):
        return 20.0 + 0.01 * copy
    with pytest.raises(ValueError, match="differ"):
        fingers.nominal(fingers.read_log_text(log_text(drawn)), "ss_cold")


@pytest.mark.parametrize("offset, missed", [(0.003, True), (-0.003, True), (0.001, False), (-0.001, False)])
def test_current_bound_in_both_directions(offset, missed):
    def current(device, form, copy):
        return 20.0 * (1 + offset) if (device, form) == ("tail4", "cell") else 20.0
    errors = {"ff_hot": fingers.current_errors(fingers.nominal(fingers.read_log_text(log_text(current)), "ff_hot"))}
    sigma = {device: {form: {"all": 1.0} for form in fingers.FORMS} for device in fingers.DEVICES}
    lines = fingers.misses(errors, sigma)
    assert bool(lines) == missed
    assert all(line.startswith("current: tail4") for line in lines)


def samples_with_spread(scale_of_form):
    """Thirty samples whose copies alternate +-1 nA about 100 nA, scaled by form: sigma known exactly."""
    samples = {}
    for sample in range(1, 31):
        def current(device, form, copy):
            sign = 1 if (copy + sample) % 2 else -1
            return 100.0 + sign * scale_of_form.get(form, 1.0) * (1 + 0.001 * copy)
        samples[sample] = fingers.read_log_text(log_text(current))
    return samples


def test_sigma_known_answer():
    found = fingers.sigmas(samples_with_spread({"b": 0.67}), "tt")
    draws = [1 + 0.001 * copy for copy in range(1, 11)]
    rms = (sum(value * value for value in draws) / len(draws)) ** 0.5
    assert found["dac"]["a"]["all"] == pytest.approx(rms * (300 / 299) ** 0.5, rel=1e-9)
    assert fingers.ratio_pct(found["dac"], "b") == pytest.approx(-33.0, abs=0.1)
    assert fingers.ratio_pct(found["tail4"], "c") == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("scale, missed", [(1.2, True), (0.8, True), (1.1, False), (0.9, False)])
def test_sigma_bound_in_both_directions(scale, missed):
    found = fingers.sigmas(samples_with_spread({"c": scale}), "tt")
    lines = fingers.misses({}, found)
    assert bool(lines) == missed
    assert all(line.startswith("sigma:") and "finger-true" in line for line in lines)


def test_copies_that_share_a_draw_fail():
    samples = {sample: fingers.read_log_text(log_text(lambda device, form, copy: 100.0 + sample)) for sample in (1, 2)}
    with pytest.raises(ValueError, match="share a draw"):
        fingers.sigmas(samples, "tt")


def test_one_sample_is_not_a_sigma():
    with pytest.raises(ValueError, match="two or more"):
        fingers.sigmas({1: fingers.read_log_text(log_text(lambda device, form, copy: 100.0 + copy))}, "tt")
