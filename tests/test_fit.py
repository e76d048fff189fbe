import numpy as np
import pytest
from scipy import signal

from conftest import Biquad
from godtsc.fit import CLOCK_HZ, REFERENCE, FitError, RecordError, equation_error, fit_step, shape

A1, A0, NUMERATOR = REFERENCE
B = NUMERATOR[0]
OFFSET = 3e-3
NOISE = 150e-6


def reference_record(x, offset=OFFSET):
    return signal.lfilter(NUMERATOR, [1.0, A1, A0], x) + offset


def matches_reference(a1, a0, b2, b0, clock=CLOCK_HZ):
    """The coefficients within 0.1% of the reference, and its centre within 0.1%."""
    coefficients = np.array([a1, a0, b2, -b0])
    if not np.all(np.abs(coefficients / [A1, A0, B, B] - 1.0) <= 1e-3):
        return False
    try:
        return abs(shape(a1, a0, (b2, 0.0, b0), clock).fc / 1000.0 - 1.0) <= 1e-3
    except FitError:
        return False


# reference

def test_reference_shape():
    read = shape(A1, A0, NUMERATOR)
    assert read.fc == pytest.approx(1000.0, abs=0.5)
    assert read.q == pytest.approx(2.02, abs=0.005)
    assert read.gain_db == pytest.approx(0.0, abs=0.005)


def test_fit_recovers_reference(step):
    fitted = fit_step(reference_record(step), step)
    assert fitted.a1 == pytest.approx(A1, rel=1e-3)
    assert fitted.a0 == pytest.approx(A0, rel=1e-3)
    assert fitted.b2 == pytest.approx(B, rel=1e-3)
    assert fitted.b1 == pytest.approx(0.0, abs=1e-3 * B)
    assert fitted.b0 == pytest.approx(-B, rel=1e-3)
    assert fitted.offset == pytest.approx(OFFSET, rel=1e-3)
    assert matches_reference(fitted.a1, fitted.a0, fitted.b2, fitted.b0)


@pytest.mark.parametrize("mutation", ["doubled numerator", "flipped a1", "swapped denominator", "halved clock"])
def test_known_answer_is_tight(mutation):
    a1, a0, b2, b0, clock = A1, A0, B, -B, CLOCK_HZ
    if mutation == "doubled numerator":
        b2, b0 = 2 * b2, 2 * b0
    elif mutation == "flipped a1":
        a1 = -a1
    elif mutation == "swapped denominator":
        a1, a0 = a0, a1
    else:
        clock = CLOCK_HZ / 2
    assert matches_reference(A1, A0, B, -B)
    assert not matches_reference(a1, a0, b2, b0, clock)


def test_fit_frees_initial_state(step):
    # the record opens in the middle of a ring-down from an earlier disturbance
    ringing = signal.lfilter(NUMERATOR, [1.0, A1, A0], step, zi=[4e-3, -2e-3])[0] + OFFSET
    fitted = fit_step(ringing, step)
    assert fitted.fc == pytest.approx(shape(A1, A0, NUMERATOR).fc, rel=1e-4)
    assert fitted.q == pytest.approx(shape(A1, A0, NUMERATOR).q, rel=1e-3)


def test_fit_of_circuit_integers(step, circuit):
    truth = Biquad(**circuit).shape()
    fitted = fit_step(Biquad(**circuit).run(step) + OFFSET, step)
    assert truth.fc == pytest.approx(992.3, abs=0.1)
    assert fitted.fc == pytest.approx(truth.fc, rel=1e-4)
    assert fitted.q == pytest.approx(truth.q, rel=1e-3)
    assert fitted.gain_db == pytest.approx(truth.gain_db, abs=0.01)


# output lag: the second-order model cannot hold the lag's own pole, which
# costs about 0.4% of fc at 1.2 us and nothing measurable at 0.3 us
@pytest.mark.parametrize("lag, fc_rel, q_rel, gain_db", [(0.3e-6, 1e-4, 1e-3, 0.01), (1.2e-6, 5e-3, 5e-3, 0.05)])
def test_fit_reads_lagged_output(step, circuit, lag, fc_rel, q_rel, gain_db):
    model = Biquad(**circuit, lag=lag)
    truth = model.shape()
    fitted = fit_step(model.run(step) + OFFSET, step)
    assert fitted.fc == pytest.approx(truth.fc, rel=fc_rel)
    assert fitted.q == pytest.approx(truth.q, rel=q_rel)
    assert fitted.gain_db == pytest.approx(truth.gain_db, abs=gain_db)


def test_fixed_numerator_misreads_lag(step, circuit):
    # the fault that the free numerator mends: Q near 2.9 and +1.9 dB at 1.2 us
    model = Biquad(**circuit, lag=1.2e-6)
    y = model.run(step)
    rows = np.arange(8, 72)
    design = np.column_stack([-y[rows - 1], -y[rows - 2], step[rows] - step[rows - 2]])
    a1, a0, b = np.linalg.lstsq(design, y[rows], rcond=None)[0]
    fixed = shape(a1, a0, (b, 0.0, -b))
    truth = model.shape()
    assert truth.q == pytest.approx(2.0, abs=0.02)
    assert fixed.q > 2.7
    assert fixed.gain_db > 1.5


# noise

def test_fit_with_noise_averaged_steps(step):
    # 16 repeated steps: the rms fc error over 20 seeds is about 0.2%
    errors = []
    for seed in range(20):
        noise = np.random.default_rng(seed).normal(0.0, NOISE, (16, step.size))
        errors.append(fit_step(reference_record(step) + noise, step).fc / 1000.0 - 1.0)
    errors = np.array(errors)
    assert np.sqrt(np.mean(errors**2)) < 0.0025
    assert np.max(np.abs(errors)) < 0.006


def test_equation_error_is_biased_by_noise(step):
    output_error, plain = [], []
    for seed in range(20):
        record = reference_record(step) + np.random.default_rng(100 + seed).normal(0.0, NOISE, step.size)
        output_error.append(fit_step(record, step).fc / 1000.0 - 1.0)
        plain.append(equation_error(record, step).fc / 1000.0 - 1.0)
    assert abs(np.mean(output_error)) < 0.005
    assert np.mean(plain) > 0.15
    assert np.min(plain) > 0.05


# bad records

def test_truncated_record(step):
    record = reference_record(step)
    with pytest.raises(RecordError, match="63 samples after the step"):
        fit_step(record[:-1], step[:-1], length=64)


def test_short_record_is_fitted_whole(step):
    # a transistor step run holds 40 samples after the step
    short = step[:48]
    fitted = fit_step(reference_record(short), short)
    assert fitted.fc == pytest.approx(1000.0, rel=5e-4)
    with pytest.raises(RecordError, match="40 samples after the step"):
        fit_step(reference_record(short), short, length=64)


def test_record_and_input_of_unequal_length(step):
    with pytest.raises(RecordError, match="do not match"):
        fit_step(reference_record(step)[:-1], step)


def test_record_without_step():
    with pytest.raises(RecordError, match="no step"):
        fit_step(np.zeros(72), np.zeros(72))


def test_record_without_samples_before_step(step):
    with pytest.raises(RecordError, match="before the step"):
        fit_step(reference_record(step[5:]), step[5:])


def test_record_with_nan(step):
    record = reference_record(step)
    record[20] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        fit_step(record, step)


def test_response_without_resonance():
    with pytest.raises(FitError):
        shape(-0.5, 0.0, (0.5, 0.0, 0.0))
