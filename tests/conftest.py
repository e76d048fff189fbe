import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc.fit import CLOCK_HZ, Shape  # noqa: E402

PHASE1 = 2e-6

# integrator coefficients of the chosen finger counts, and c = 1/3
CIRCUIT = dict(k11=0.17622, k12=0.22028, k21=0.26433, c=1.0 / 3.0)


class Biquad:
    """Per-period model of the biquad whose held output tracks the sum with a first-order lag.

    In phase 1, U1 += k11 (x - V1) - k12 V2 and U2 += k21 V1, both as ramps. In
    phase 2, V1 and V2 take U1 and U2. The output hold tracks c (U1 + V1) with
    time constant lag during phase 1 and holds it for the rest of the period.
    """

    def __init__(self, k11, k12, k21, c, lag=0.0):
        decay = np.exp(-PHASE1 / lag) if lag > 0 else 0.0
        shortfall = lag / PHASE1 * (1.0 - decay)

        # state (U1, U2, y) after period n from the state after period n-1
        self.matrix = np.zeros((3, 3))
        self.matrix[0] = [1.0 - k11, -k12, 0.0]
        self.matrix[1] = [k21, 1.0, 0.0]
        self.matrix[2] = c * (1.0 - shortfall) * self.matrix[0] + [c * (1.0 + shortfall) - 2.0 * c * decay, 0.0, decay]
        self.drive = np.array([k11, 0.0, c * (1.0 - shortfall) * k11])

    def run(self, x, state=(0.0, 0.0, 0.0)):
        state = np.array(state, float)
        output = np.empty(len(x))
        for n, value in enumerate(x):
            state = self.matrix @ state + self.drive * value
            output[n] = state[2]
        return output

    def response(self, frequency):
        z = np.exp(2j * np.pi * frequency / CLOCK_HZ)
        return abs(z * np.linalg.solve(z * np.eye(3) - self.matrix, self.drive)[2])

    def shape(self):
        grid = np.linspace(1.0, CLOCK_HZ / 2 - 1.0, 5001)
        level = np.array([self.response(f) for f in grid])
        top = int(np.argmax(level))
        found = optimize.minimize_scalar(lambda f: -self.response(f), bounds=(grid[top - 1], grid[top + 1]),
                                         method="bounded", options={"xatol": 1e-7})
        peak = self.response(found.x)
        low = optimize.brentq(lambda f: self.response(f) - peak / np.sqrt(2), grid[0], found.x, xtol=1e-7)
        high = optimize.brentq(lambda f: self.response(f) - peak / np.sqrt(2), found.x, grid[-1], xtol=1e-7)
        return Shape(float(found.x), float(found.x / (high - low)), float(20 * np.log10(peak)))


@pytest.fixture
def step():
    """Input with 8 samples before a 10 mV step and 64 after."""
    return np.where(np.arange(72) >= 8, 0.01, 0.0)


@pytest.fixture
def circuit():
    return CIRCUIT
