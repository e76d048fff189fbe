import numpy as np
import pytest
from scipy import signal

from godtsc import ladder
from godtsc.fit import FitError, RecordError

# ideal H(z) of the finger counts of tsc_ladder4, worked out by hand from its state equations
DENOMINATOR = [1.0, -3.73567, 5.346751, -3.471101, 0.86341]
GAIN = 3 * ladder.FINGER * 3 * ladder.FINGER / 3


def record(scale=1.0, noise=0.0, seed=1, after=ladder.SAMPLES):
    numerator, denominator = ladder.ideal(scale)
    drive = ladder.drive(ladder.LEAST_BEFORE, after, 0.02)
    rng = np.random.default_rng(seed)
    start = rng.normal(0.0, 1e-3, ladder.ORDER)
    output = signal.lfilter(numerator, denominator, drive, zi=start)[0] - 0.004
    return output + rng.normal(0.0, noise, drive.size), drive


def test_ideal_coefficients():
    numerator, denominator = ladder.ideal()
    np.testing.assert_allclose(denominator, DENOMINATOR, atol=2e-6)

    # c k11 k31 (z - 1)^2 (z + 1)
    np.testing.assert_allclose(numerator[1:], GAIN * np.array([1.0, -1.0, -1.0, 1.0]), rtol=1e-5)
    assert abs(numerator[0]) < 1e-12


def test_ideal_band():
    found = ladder.ideal_band()
    assert found.centre == pytest.approx(1004.25, abs=0.05)
    assert found.gain_db == pytest.approx(0.508, abs=0.002)
    assert found.peak_db == pytest.approx(1.041, abs=0.002)
    assert found.selectivity_db == pytest.approx(36.61, abs=0.01)


def test_scale_moves_centre():
    assert ladder.ideal_band(1.25).centre == pytest.approx(1282.27, abs=0.05)
    assert ladder.ideal_band(0.75).centre == pytest.approx(744.65, abs=0.05)
    assert ladder.scale_for(1282.27) == pytest.approx(1.25, abs=1e-4)


def test_fit_recovers_known_ladder():
    output, drive = record()
    fitted = ladder.fit_record(output, drive)
    np.testing.assert_allclose(fitted.denominator, DENOMINATOR, atol=5e-6)
    np.testing.assert_allclose(fitted.numerator[1:], GAIN * np.array([1.0, -1.0, -1.0, 1.0]), rtol=1e-4)
    assert fitted.offset == pytest.approx(-0.004, abs=1e-7)
    assert fitted.band.centre == pytest.approx(1004.25, abs=0.05)


@pytest.mark.parametrize("scale", [0.75, 1.25])
def test_fit_follows_scale(scale):
    output, drive = record(scale, noise=0.5e-6)
    fitted = ladder.fit_record(output, drive)
    assert fitted.band.centre == pytest.approx(ladder.ideal_band(scale).centre, rel=2e-3)
    assert fitted.band.gain_db == pytest.approx(ladder.ideal_band(scale).gain_db, abs=0.05)


def test_band_tells_swapped_coefficients_apart():
    numerator, denominator = ladder.ideal()
    swapped = denominator.copy()
    swapped[[2, 3]] = swapped[[3, 2]]
    try:
        centre = ladder.band(numerator, swapped).centre
    except FitError:
        centre = None
    assert centre is None or abs(centre - 1004.25) > 50.0


def test_band_reads_halved_clock():
    numerator, denominator = ladder.ideal()
    assert ladder.band(numerator, denominator, clock=12.5e3).centre == pytest.approx(502.12, abs=0.05)


def test_truncated_record_fails():
    output, drive = record(after=20)
    with pytest.raises(RecordError):
        ladder.fit_record(output, drive)


def test_garbled_record_fails():
    output, drive = record()
    output[10] = np.nan
    with pytest.raises(RecordError):
        ladder.fit_record(output, drive)
    with pytest.raises(RecordError):
        ladder.fit_record(output[:-1], drive)


def test_record_without_rest_fails():
    output, drive = record()
    with pytest.raises(RecordError):
        ladder.fit_record(output[2:], drive[2:])


def test_coefficient_file(tmp_path):
    numerator, denominator = ladder.ideal()
    good = tmp_path / "coefficients.txt"
    good.write_text("# width a1 a2 a3 a4 b0 b1 b2 b3 b4\n8 " + " ".join(f"{v:.10g}" for v in
                                                                       list(denominator[1:]) + list(numerator)) + "\n")
    rows = ladder.read_coefficients(good)
    np.testing.assert_allclose(rows[8][0], denominator)
    np.testing.assert_allclose(rows[8][1], numerator, atol=1e-15)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("8 -3.7 5.3 -3.4\n")
    with pytest.raises(RecordError):
        ladder.read_coefficients(garbled)
    garbled.write_text("8 -3.7 five 5.3 -3.4 0.8 0 1 1 1\n")
    with pytest.raises(RecordError):
        ladder.read_coefficients(garbled)
    with pytest.raises(OSError):
        ladder.read_coefficients(tmp_path / "missing.txt")


def test_shape_of_ideal_ladder_is_flat():
    assert abs(ladder.shape_error_db(*ladder.ideal(1.1))) < 1e-3


@pytest.mark.parametrize("slip, least", [(dict(n12=6), -1.2), (dict(n11=4), 2.3)])
def test_shape_catches_finger_slips(slip, least):
    numerator, denominator = signal.ss2tf(*ladder.state_space(1.0, fingers=dict(ladder.FINGERS, **slip)))
    error = ladder.shape_error_db(numerator[0], denominator)
    assert abs(error) > 0.9
    assert np.sign(error) == np.sign(least)
    assert abs(error - least) < 0.3
