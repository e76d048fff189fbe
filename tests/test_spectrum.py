import numpy as np
import pytest
from scipy import signal

from godtsc.fit import CLOCK_HZ, REFERENCE, RecordError
from godtsc.spectrum import thd_dbc

A1, A0, NUMERATOR = REFERENCE
AMPLITUDE = 0.02
PERIODS = 350
n = np.arange(PERIODS)


def tone(order=1, share=1.0, phase=0.0):
    return share * AMPLITUDE * np.sin(2 * np.pi * order * 1000.0 * n / CLOCK_HZ + phase)


def through_reference(x):
    return signal.lfilter(NUMERATOR, [1.0, A1, A0], x) + 2e-3


def test_linear_tone_reads_clean():
    assert thd_dbc(through_reference(tone())) < -80.0


def test_window_at_tone_start_reads_transient():
    assert thd_dbc(through_reference(tone()), settle=0) == pytest.approx(-38.2, abs=0.5)


@pytest.mark.parametrize("share, expected", [(0.01, -40.0), (0.02, -33.98)])
def test_third_harmonic(share, expected):
    record = through_reference(tone()) + tone(3, share, 0.7)
    assert thd_dbc(record) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("second, third", [(0.01, 0.005), (0.005, 0.01)])
def test_harmonics_add_in_power(second, third):
    record = through_reference(tone()) + tone(2, second, 0.3) + tone(3, third, 1.1)
    assert thd_dbc(record) == pytest.approx(10 * np.log10(0.01**2 + 0.005**2), abs=0.1)


def test_highest_harmonic_below_nyquist_counts():
    record = through_reference(tone()) + tone(12, 0.01, 0.2)
    assert thd_dbc(record) == pytest.approx(-40.0, abs=0.5)


def test_truncated_record():
    with pytest.raises(RecordError, match="349 samples"):
        thd_dbc(through_reference(tone())[:-1])


def test_record_with_nan():
    record = through_reference(tone())
    record[200] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        thd_dbc(record)


def test_window_must_be_coherent():
    with pytest.raises(ValueError, match="whole number"):
        thd_dbc(through_reference(tone()), length=240)


def test_record_without_tone():
    with pytest.raises(RecordError, match="no tone"):
        thd_dbc(np.full(PERIODS, 0.95))
