"""The loop as its equations, integrated exactly between the DAC edges of each clock.

Time is in clocks and every level in units of the full-scale peak:

    x1' = w1 (u - d)
    x2' = w2 (x1 + b2 u)
    y   = b3 u + c1 x1 + c2 x2 - k0 d
    v   = Q8(y sampled at each clock, after an optional front-end pole of p clocks)

d and the k0 path take the new level tau clocks after the sample (NRZ).
"""
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

LEVELS = 8


def coefficients(tau, w1=0.75, w2=1.0, b2=-0.1):
    """Loop coefficients that give NTF = (1 - z^-1)^2 for a delay of tau clocks."""
    c1 = (1.5 + tau) / w1
    c2 = 1 / (w1 * w2)
    k0 = 2 - (1.5 + tau) * (1 - tau) - (1 - tau) ** 2 / 2
    return {"w1": w1, "w2": w2, "c1": c1, "c2": c2, "k0": k0, "b2": b2, "b3": 1 + k0 + c1 * b2, "tau": tau}


def nominal_thresholds():
    return np.array([2 * (k - 3) / (LEVELS - 1) for k in range(LEVELS - 1)])


def quantize(y, thresholds):
    count = int(np.sum(y > thresholds))
    return (2 * count - (LEVELS - 1)) / (LEVELS - 1)


@dataclass
class Loop:
    w1: float = 0.75
    w2: float = 1.0
    c1: float = 2.75
    c2: float = 4 / 3
    k0: float = 1.0
    b2: float = -0.1
    b3: float = 1.725
    tau: float = 0.56
    pole: float = 0.0
    thresholds: np.ndarray = field(default_factory=nominal_thresholds)
    substeps: int = 8

    def _system(self):
        # state x1, x2, front-end output; inputs u, du/dt, d (held) in an augmented matrix
        a = np.zeros((6, 6))
        a[0, 3], a[0, 5] = self.w1, -self.w1
        a[1, 0], a[1, 3] = self.w2, self.w2 * self.b2
        if self.pole > 0:
            gain = 1 / self.pole
            a[2, 0], a[2, 1], a[2, 2] = gain * self.c1, gain * self.c2, -gain
            a[2, 3], a[2, 5] = gain * self.b3, -gain * self.k0
        a[3, 4] = 1
        return a

    def run(self, stimulus, clocks):
        """Simulate `clocks` clocks of u(t) = stimulus(t); return the levels and the integrator peaks."""
        if not 0 < self.tau < 1:
            raise ValueError(f"tau = {self.tau} must lie inside one clock")
        a = self._system()
        segments = [self.tau, 1 - self.tau]
        steps = [expm(a * length / self.substeps) for length in segments]

        state = np.zeros(3)
        held = 0.0
        levels = np.empty(clocks)
        peak1 = peak2 = 0.0
        for n in range(clocks):
            u_now = stimulus(n)
            front = state[2] if self.pole > 0 else (self.b3 * u_now + self.c1 * state[0] + self.c2 * state[1]
                                                   - self.k0 * held)
            level = quantize(front, self.thresholds)
            levels[n] = level

            start = float(n)
            for segment, (length, step) in enumerate(zip(segments, steps)):
                if segment == 1:
                    held = level
                dt = length / self.substeps
                for k in range(self.substeps):
                    t0 = start + k * dt
                    u0, u1 = stimulus(t0), stimulus(t0 + dt)
                    full = np.concatenate([state, [u0, (u1 - u0) / dt, held]])
                    state = (step @ full)[:3]
                    peak1 = max(peak1, abs(state[0]))
                    peak2 = max(peak2, abs(state[1]))
                start += length
        return levels, peak1, peak2


def sine(amplitude, frequency, clock, phase=0.0):
    """u(t) in full-scale units for t in clocks."""
    return lambda t: amplitude * np.sin(2 * np.pi * frequency / clock * t + phase)
