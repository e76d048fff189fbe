import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from godtsc import noise, trim
from godtsc.fit import CLOCK_HZ, REFERENCE, RecordError, shape

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import trim_step  # noqa: E402

# benches/ holds modules named like the package's, so the bench is loaded from its file
_spec = importlib.util.spec_from_file_location("fit_noise_bench", ROOT / "benches" / "fit_noise.py")
fit_noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fit_noise)

A1, A0, NUMERATOR = REFERENCE
OFFSET = 3e-3
WHITE = 372e-6

# fc of the 5 mV to 40 mV steps at ss_cold and code 31, as doc/trim_step.md recorded them on commit 4e3b375
CENTRES = {0.005: 1029.924, 0.010: 1029.849, 0.020: 1029.243, 0.040: 1026.154}


def reference_train(steps=trim.STEPS):
    drive = trim.step_train(steps)
    return (signal.lfilter(NUMERATOR, [1.0, A1, A0], drive) + OFFSET).reshape(steps, trim.RECORD)


# constants and timing

def test_reading_time():
    assert trim.RECORD == 72
    assert trim.STEP_V == pytest.approx(0.01)
    assert trim.reading_seconds(400) == pytest.approx(1.152, rel=1e-9)
    assert trim.reading_seconds() == pytest.approx(trim.STEPS * 72 / 25e3, rel=1e-9)
    assert trim.reading_seconds(640) == pytest.approx(1.8432, rel=1e-9)

    # the reading that production trim takes
    assert trim.reading_seconds() == pytest.approx(1.8432, rel=1e-9)


def test_step_train():
    drive = trim.step_train(4).reshape(4, trim.RECORD)
    assert set(np.unique(drive)) == {0.0, trim.STEP_V}
    np.testing.assert_array_equal(drive[0], trim.step_drive())
    np.testing.assert_array_equal(drive[1], trim.STEP_V - trim.step_drive())
    np.testing.assert_array_equal(drive[2], drive[0])

    # one edge a record, 8 samples in
    edges = np.nonzero(np.diff(trim.step_train(4)))[0] + 1
    np.testing.assert_array_equal(edges, np.arange(4) * trim.RECORD + trim.BEFORE)


# reading

def test_reading_of_reference():
    truth = shape(A1, A0, NUMERATOR)
    read = trim.read_code(reference_train())
    assert read.fc == pytest.approx(truth.fc, rel=1e-5)
    assert read.fit.q == pytest.approx(truth.q, rel=1e-4)
    assert read.fit.gain_db == pytest.approx(truth.gain_db, abs=1e-3)
    assert read.steps == trim.STEPS
    assert read.seconds == pytest.approx(trim.reading_seconds(), rel=1e-9)


def test_reading_at_halved_clock_reads_half():
    read = trim.read_code(reference_train(), clock=CLOCK_HZ / 2)
    assert read.fc == pytest.approx(shape(A1, A0, NUMERATOR).fc / 2, rel=1e-5)
    assert read.seconds == pytest.approx(2 * trim.reading_seconds(), rel=1e-9)


def test_reading_of_doubled_step_reads_6_db():
    # records of a 20 mV train read as 10 mV steps
    doubled = 2 * (reference_train() - OFFSET)
    assert trim.read_code(doubled).fit.gain_db == pytest.approx(shape(A1, A0, NUMERATOR).gain_db + 6.02, abs=0.01)


def test_reading_averages_white_noise():
    truth = shape(A1, A0, NUMERATOR).fc
    clean = reference_train()
    errors = []
    for seed in range(8):
        noisy = clean + np.random.default_rng(seed).normal(0.0, WHITE, clean.shape)
        errors.append(trim.read_code(noisy).fc / truth - 1.0)
    rms = 100 * np.sqrt(np.mean(np.square(errors)))
    assert 0.02 < rms < 0.2


def test_reading_of_a_train_that_starts_falling():
    # every record turned the wrong way reads the same fc, with the numerator's sign flipped
    read = trim.read_code(np.roll(reference_train(), 1, axis=0))
    assert read.fc == pytest.approx(shape(A1, A0, NUMERATOR).fc, rel=1e-5)
    assert read.fit.b2 == pytest.approx(-NUMERATOR[0], rel=1e-3)


def test_reading_refuses_a_missing_record():
    records = reference_train()
    with pytest.raises(RecordError, match="records"):
        trim.read_code(records[:-1])
    with pytest.raises(RecordError, match="records"):
        trim.read_code(np.vstack([records, records[:2]]))
    with pytest.raises(RecordError, match="records"):
        trim.read_code(records[:, :-1])
    with pytest.raises(ValueError, match="even"):
        trim.read_code(records[:-1], steps=trim.STEPS - 1)


@pytest.mark.parametrize("garble", ["not finite", "no step", "reversed", "out of order"])
def test_reading_refuses_a_garbled_record(garble):
    records = reference_train()
    if garble == "not finite":
        records[17, 30] = np.nan
        expected = "record 17"
    elif garble == "no step":
        records[17] = OFFSET
        expected = "record 17"
    elif garble == "reversed":
        records[17] = records[16]
        expected = "record 17"
    else:
        # record 300 lost and the train read on to its end, so every later record is turned the wrong way
        records = np.vstack([records[:300], records[301:], reference_train(trim.STEPS + 2)[-1:]])
        expected = "record"
    with pytest.raises(RecordError, match=expected):
        trim.read_code(records)


# step size

def test_largest_true_step():
    assert trim.largest_true_step(CENTRES) == pytest.approx(0.010)
    assert trim.largest_true_step(dict(reversed(CENTRES.items()))) == pytest.approx(0.010)

    # a step that reads high by as much is refused as well
    high = CENTRES | {0.020: 1029.924 * 1.0006}
    assert trim.largest_true_step(high) == pytest.approx(0.010)
    within = CENTRES | {0.020: 1029.924 * 1.0004}
    assert trim.largest_true_step(within) == pytest.approx(0.020)

    # a step beyond one that misses is not taken
    gap = {0.005: 1000.0, 0.010: 999.0, 0.020: 1000.1}
    assert trim.largest_true_step(gap) == pytest.approx(0.005)


def test_largest_true_step_refuses_bad_input():
    with pytest.raises(ValueError, match="reference"):
        trim.largest_true_step({0.010: 1029.8, 0.020: 1029.2})
    with pytest.raises(ValueError):
        trim.largest_true_step({0.005: 1029.9, 0.010: float("nan")})
    with pytest.raises(ValueError):
        trim.largest_true_step({0.005: 1029.9, 0.010: -1.0})


def step_log(path, skip=None, garble=None):
    lines = ["5 mV: fc 1029.924 Hz, Q 2.0247, gain +0.0007 dB"]
    for millivolts, fc in zip(trim_step.STEPS_MV, CENTRES.values()):
        for name, value in (("fc", fc), ("q", 2.05), ("gain", 0.1), ("residual", 0.5)):
            figure = f"{name}_{millivolts}mv"
            if figure != skip:
                lines.append(f"{figure} = {'abc' if figure == garble else value}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_step_record(tmp_path, monkeypatch):
    steps = trim_step.read_figures(step_log(tmp_path / "command.log"))
    assert [steps[millivolts]["fc"] for millivolts in trim_step.STEPS_MV] == list(CENTRES.values())

    monkeypatch.setattr(trim_step, "RECORD", tmp_path / "trim_step.md")
    assert trim_step.write_record(steps, "run line") == pytest.approx(0.010)
    text = (tmp_path / "trim_step.md").read_text()
    assert text.startswith("<!-- generated by tools/trim_step.py")
    assert "| 20 | 1029.243 | -0.0661 |" in text
    assert "The chosen step is 10 mV." in text


@pytest.mark.parametrize("fault", ["no log", "missing", "garbled"])
def test_step_record_refuses_a_bad_log(tmp_path, fault):
    log = tmp_path / "command.log"
    if fault == "missing":
        step_log(log, skip="fc_20mv")
    elif fault == "garbled":
        step_log(log, garble="fc_40mv")
    with pytest.raises(SystemExit, match="no log" if fault == "no log" else "fc_"):
        trim_step.read_figures(log)


def test_step_within_the_record():
    record = ROOT / "doc" / "trim_step.md"
    assert record.is_file()
    found = re.findall(r"The chosen step is ([0-9.]+) mV\.", record.read_text())
    assert len(found) == 1
    assert trim.STEP_V <= float(found[0]) / 1e3 + 1e-12


# noise drawn at the injection points

def test_period_transfer_matches_the_model():
    model = noise.PeriodModel()
    grid = np.array([10.0, 500.0, 1000.0, 2000.0, 9000.0])
    delay = np.exp(-2j * np.pi * grid / CLOCK_HZ)
    for point in noise.POINTS:
        numerator, denominator = noise.period_transfer(point, model)
        values = np.polyval(numerator[::-1], delay) / np.polyval(denominator[::-1], delay)
        np.testing.assert_allclose(values, model.response(point, grid), rtol=1e-9)
    numerator, denominator = noise.period_transfer("out", model)
    np.testing.assert_allclose(numerator, denominator)


def test_period_transfer_refuses_an_unknown_point():
    with pytest.raises(noise.NoiseError):
        noise.period_transfer("u3")


def test_white_band_rms():
    assert noise.white_band_rms("out", 100e-6) / 34.64e-6 == pytest.approx(1.0, rel=1e-3)
    assert noise.white_band_rms("u1", 40.1e-6) / 50.5e-6 == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("point", ["out", "u1", "v2"])
def test_drawn_noise_variance(point):
    sigma = 100e-6
    drawn = noise.draw({point: sigma}, 200_000, np.random.default_rng(1))

    # variance over the whole Nyquist band from the model's own response
    grid = np.linspace(0.0, CLOCK_HZ / 2, 20001)
    gain = np.abs(noise.PeriodModel().response(point, grid)) ** 2
    expected = sigma**2 * np.trapezoid(gain, grid) / (CLOCK_HZ / 2)
    assert np.var(drawn) / expected == pytest.approx(1.0, rel=0.03)


def test_draw_refuses_bad_levels():
    generator = np.random.default_rng(0)
    with pytest.raises(noise.NoiseError):
        noise.draw({"u3": 1e-6}, 100, generator)
    with pytest.raises(noise.NoiseError):
        noise.draw({"out": -1e-6}, 100, generator)
    with pytest.raises(noise.NoiseError):
        noise.draw({"out": float("nan")}, 100, generator)


# bench

def test_bench_levels():
    levels = fit_noise.levels(noise.POINTS)
    assert levels["out"] * 1e6 == pytest.approx(np.sqrt(361.9**2 + 36.6**2 + 77.3**2), rel=1e-6)
    assert levels["v1"] * 1e6 == pytest.approx(np.hypot(93.2, 36.7), rel=1e-6)


@pytest.mark.parametrize("row", [0, 6])
def test_bench_refuses_a_mistyped_level(monkeypatch, row):
    sources = list(fit_noise.SOURCES)
    source, point, period_uv, band_uv = sources[row]
    sources[row] = (source, point, 2 * period_uv, band_uv)
    monkeypatch.setattr(fit_noise, "SOURCES", tuple(sources))
    with pytest.raises(ValueError, match=source):
        fit_noise.levels(noise.POINTS)


def test_bench_prints_its_figures(monkeypatch, capsys):
    monkeypatch.setattr(fit_noise, "READINGS", 3)
    monkeypatch.setattr(fit_noise, "PART_READINGS", 1)
    fit_noise.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"fit_noise_fc_rms_pct", "fit_noise_fc_worst_pct", "fit_noise_fc_mean_pct",
                            "fit_noise_code_s"}
    assert all(np.isfinite(float(value)) for value in figures.values())
    assert float(figures["fit_noise_code_s"]) == pytest.approx(trim.reading_seconds(), rel=1e-3)
    assert 0.0 < float(figures["fit_noise_fc_rms_pct"]) <= float(figures["fit_noise_fc_worst_pct"])
