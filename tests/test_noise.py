import numpy as np
import pytest

# Densities here are far below pytest.approx's absolute floor of 1e-12, so every check is on a ratio.

from godtsc.fit import CLOCK_HZ, REFERENCE
from godtsc.noise import (BAND, PHASE1, K11, K12, K21, SUM_GAIN, NoiseError, PeriodModel, band_grid, band_rms, fold,
                          read_spectra, sampled_ktc)

SWEEP = np.logspace(0, 8, 401)
GRID = band_grid()
SIGMA = 100e-6


def density_of_white(sigma):
    return np.full_like(GRID, 2 * sigma**2 / CLOCK_HZ)


# band

def test_white_sequence_in_band():
    expected = SIGMA * np.sqrt(2 * (BAND[1] - BAND[0]) / CLOCK_HZ)
    assert BAND == (500.0, 2000.0)
    assert band_rms(GRID, density_of_white(SIGMA)) / expected == pytest.approx(1.0, rel=1e-9)
    assert expected / 34.64e-6 == pytest.approx(1.0, rel=1e-3)


# folding

def test_white_current_over_phase1():
    current = 1e-26
    folded = fold(SWEEP, np.full_like(SWEEP, current), GRID, window=PHASE1)
    assert folded / (current * PHASE1 / CLOCK_HZ) == pytest.approx(np.ones_like(GRID), rel=1e-3)

    # the same density as a white sequence of variance S*tau/2
    assert folded / density_of_white(np.sqrt(current * PHASE1 / 2)) == pytest.approx(np.ones_like(GRID), rel=1e-3)


def test_flicker_current_keeps_its_shape_under_the_window():
    # a 1/f current that stops well below the clock has no images in the band
    current = 1e-20 / SWEEP / (1 + (SWEEP / 3e3) ** 6)
    folded = fold(SWEEP, current, GRID, window=PHASE1)
    window = (np.sin(np.pi * GRID * PHASE1) / (np.pi * GRID)) ** 2
    expected = 1e-20 / GRID / (1 + (GRID / 3e3) ** 6) * window
    assert folded / expected == pytest.approx(np.ones_like(GRID), rel=2e-3)


def test_sampled_noise_of_known_correlation():
    # a first-order low-pass noise, sampled once a period, is a first-order sequence with
    # correlation rho = exp(-T/RC) from one sample to the next
    variance, time_constant = 1e-8, 20e-6
    spectrum = 4 * variance * time_constant / (1 + (2 * np.pi * SWEEP * time_constant) ** 2)
    rho = np.exp(-1 / (CLOCK_HZ * time_constant))
    delay = np.exp(-2j * np.pi * GRID / CLOCK_HZ)
    expected = 2 / CLOCK_HZ * variance * (1 - rho**2) / np.abs(1 - rho * delay) ** 2
    assert fold(SWEEP, spectrum, GRID) / expected == pytest.approx(np.ones_like(GRID), rel=2e-3)


def test_sampled_wideband_noise():
    # a 5 MHz low-pass noise, 3% of whose variance lies above the end of the sweep, is white once sampled
    variance, time_constant = 1e-8, 1 / (2 * np.pi * 5e6)
    spectrum = 4 * variance * time_constant / (1 + (2 * np.pi * SWEEP * time_constant) ** 2)
    assert fold(SWEEP, spectrum, GRID) / density_of_white(np.sqrt(variance)) == pytest.approx(np.ones_like(GRID), rel=2e-3)


def test_sampled_noise_must_roll_off():
    with pytest.raises(NoiseError, match="not rolled off"):
        fold(SWEEP, np.full_like(SWEEP, 1e-14), GRID)


def test_fold_needs_images():
    with pytest.raises(NoiseError, match="cannot be folded"):
        fold(np.logspace(0, 5, 51), np.full(51, 1e-26), GRID, window=PHASE1)


# per-period model

def test_signal_transfer_of_chosen_integers():
    model = PeriodModel()
    a1, a0 = model.denominator()
    assert a1 == pytest.approx(-1.82378, abs=1e-5)
    assert a0 == pytest.approx(0.88201, abs=1e-5)
    assert a1 == pytest.approx(REFERENCE[0], abs=1e-5)

    frequency = np.array([250.0, 992.0, 1000.0, 4000.0])
    z = np.exp(2j * np.pi * frequency / CLOCK_HZ)
    numerator = SUM_GAIN * K11
    assert numerator == pytest.approx(REFERENCE[2][0], rel=5e-3)
    assert model.response("input", frequency) == pytest.approx(numerator * (z**2 - 1) / (z**2 + a1 * z + a0), rel=1e-9)


def direct_response(point, frequency, periods=4000):
    """Impulse at one injection point through the per-period equations, run period by period."""
    u1 = u2 = v1 = v2 = 0.0
    output = np.empty(periods)
    for n in range(periods):
        kick = dict.fromkeys(("input", "u1", "u2", "v1", "v2", "out"), 0.0)
        kick[point] = 1.0 if n == 0 else 0.0
        u1, u2 = u1 + K11 * (kick["input"] - v1) - K12 * v2 + kick["u1"], u2 + K21 * v1 + kick["u2"]
        output[n] = SUM_GAIN * (u1 + v1) + kick["out"]
        v1, v2 = u1 + kick["v1"], u2 + kick["v2"]
    delay = np.exp(-2j * np.pi * np.outer(frequency, np.arange(periods)) / CLOCK_HZ)
    return delay @ output


@pytest.mark.parametrize("point", ["input", "u1", "u2", "v1", "v2", "out"])
def test_injection_transfers(point):
    frequency = np.array([500.0, 1000.0, 1500.0, 2000.0])
    assert PeriodModel().response(point, frequency) == pytest.approx(direct_response(point, frequency), rel=1e-6)


def test_charge_noise_through_pure_integrator():
    # With no coefficients U1 just sums its charges, and the output c (U1[n] + U1[n-1]) with c = 1
    # gives H = (1 + 1/z) / (1 - 1/z), whose square is cot^2(pi f / fclk).
    current = 4e-26
    folded = fold(SWEEP, np.full_like(SWEEP, current), GRID, window=PHASE1) / 10e-12**2
    response = PeriodModel(k11=0.0, k12=0.0, k21=0.0, c=1.0).response("u1", GRID)
    measured = band_rms(GRID, np.abs(response) ** 2 * folded)

    variance = current * PHASE1 / 2 / 10e-12**2
    low, high = np.pi * np.array(BAND) / CLOCK_HZ
    expected = np.sqrt(2 * variance / np.pi * (1 / np.tan(low) - 1 / np.tan(high) - (high - low)))
    assert measured / expected == pytest.approx(1.0, rel=2e-3)


def test_ktc():
    assert np.sqrt(sampled_ktc(27.0, 1e-12)) / 64.36e-6 == pytest.approx(1.0, rel=1e-3)


# spectra files

NAMES = ["frequency", "frequency", "inoise_spectrum", "onoise.m.xa.xb0.msky130_fd_pr__nfet_01v8",
         "onoise.m.xa.xb0.msky130_fd_pr__nfet_01v8.id", "onoise.m.xc.xd.msky130_fd_pr__pfet_01v8",
         "onoise.m.xc.xd.msky130_fd_pr__pfet_01v8.id", "onoise_spectrum"]


def write_spectra(path, names=NAMES, rows=None):
    if rows is None:
        rows = [[frequency, frequency, 1e-6, 3e-9, 3e-9, 4e-9, 4e-9, 5e-9] for frequency in (1.0, 10.0, 100.0)]
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spectra_read(tmp_path):
    spectra = read_spectra(write_spectra(tmp_path / "noise.txt"))
    assert sorted(spectra.devices) == ["xa.xb0.msky130_fd_pr__nfet_01v8", "xc.xd.msky130_fd_pr__pfet_01v8"]
    assert spectra.frequency.tolist() == [1.0, 10.0, 100.0]
    assert spectra.power(["xc."]) / 16e-18 == pytest.approx([1.0] * 3, rel=1e-6)
    assert spectra.power(["xa.", "xc."]) / spectra.total**2 == pytest.approx([1.0] * 3, rel=1e-6)


def test_spectra_group_without_device(tmp_path):
    with pytest.raises(NoiseError, match="no device"):
        read_spectra(write_spectra(tmp_path / "noise.txt")).power(["xsw."])


def test_spectra_missing(tmp_path):
    with pytest.raises(NoiseError, match="no noise file"):
        read_spectra(tmp_path / "noise.txt")


def test_spectra_garbled(tmp_path):
    path = write_spectra(tmp_path / "noise.txt")
    path.write_text(path.read_text().replace("1.00000000e+01", "nan(ind)", 1))
    with pytest.raises(NoiseError, match="not numbers"):
        read_spectra(path)


def test_spectra_truncated(tmp_path):
    path = write_spectra(tmp_path / "noise.txt")
    path.write_text(path.read_text()[:-40])
    with pytest.raises(NoiseError, match="another length"):
        read_spectra(path)


def test_spectra_without_total(tmp_path):
    with pytest.raises(NoiseError, match="onoise_spectrum"):
        read_spectra(write_spectra(tmp_path / "noise.txt", names=NAMES[:-1] + ["v(out)"]))


def test_spectra_that_do_not_add_up(tmp_path):
    rows = [[frequency, frequency, 1e-6, 3e-9, 3e-9, 4e-9, 4e-9, 7e-9] for frequency in (1.0, 10.0, 100.0)]
    with pytest.raises(NoiseError, match="do not add up"):
        read_spectra(write_spectra(tmp_path / "noise.txt", rows=rows))
