"""Idealised SAPCT loop: two RC integrators, resonator, Rs delay zero and a delayed NRZ DAC."""
from dataclasses import dataclass, replace

import numpy as np
import scipy.linalg


@dataclass(frozen=True)
class Coefficients:
    """Loop coefficients normalised to the clock, K = 1/(Fs R C), signals in volts differential."""

    input: float = 0.170
    dac1: float = 0.170
    coupling: float = 0.246
    dac2: float = 0.078
    resonator: float = 3.27e-3
    delay_zero: float = 0.103
    loop_delay: float = 0.10
    full_scale: float = 0.8

    def scaled(self, k):
        """Every RC product moved by the same process and temperature factor."""
        return replace(self, input=self.input * k, dac1=self.dac1 * k, coupling=self.coupling * k,
                       dac2=self.dac2 * k, resonator=self.resonator * k, delay_zero=self.delay_zero / k)


def state_matrices(c):
    """State x1 and y (the C2 voltage) with inputs u and v.

    dx1/dt = input u - dac1 v - resonator x2
    dy/dt  = coupling x1 - dac2 v
    x2     = y + delay_zero (coupling x1 - dac2 v)
    """
    a = np.array([[-c.resonator * c.delay_zero * c.coupling, -c.resonator],
                  [c.coupling, 0.0]])
    b = np.array([[c.input, -c.dac1 + c.resonator * c.delay_zero * c.dac2],
                  [0.0, -c.dac2]])
    return a, b


def discretise(a, b, span):
    """Exact step of the linear system over span clock periods with inputs held."""
    block = np.zeros((4, 4))
    block[:2, :2], block[:2, 2:] = a, b
    step = scipy.linalg.expm(block * span)
    return step[:2, :2], step[:2, 2:]


def simulate(c, inputs):
    """Run the loop on one input sample a cycle (volts differential); returns bits, x1 and x2 at each edge."""
    a, b = state_matrices(c)
    early = discretise(a, b, c.loop_delay)
    late = discretise(a, b, 1 - c.loop_delay)
    state = np.zeros(2)
    feedback = c.full_scale
    count = len(inputs)
    bits, x1, x2 = np.empty(count), np.empty(count), np.empty(count)
    for n, u in enumerate(inputs):
        x1[n] = state[0]
        x2[n] = state[1] + c.delay_zero * (c.coupling * state[0] - c.dac2 * feedback)
        bits[n] = 1.0 if x2[n] > 0 else -1.0
        state = early[0] @ state + early[1] @ np.array([u, feedback])
        feedback = c.full_scale * bits[n]
        state = late[0] @ state + late[1] @ np.array([u, feedback])
    return bits, x1, x2


def tone(count, cycles_per_sample, dbfs, full_scale=0.8, phase=0.0):
    """A sine at the given level in dB of full scale, one sample a clock cycle."""
    amplitude = full_scale * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles_per_sample * np.arange(count) + phase)
