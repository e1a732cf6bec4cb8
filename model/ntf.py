import dataclasses

import numpy as np
import scipy.optimize
import scipy.signal

from . import loop
from .blocks import UNITS

GRID = 2048


# SAMPLED LOOP

@dataclasses.dataclass
class Sampled:
    """The loop from the code to the latch input at the rising edges, in threshold steps per code step.

    x[n+1] = phi x[n] + new c[n] + old c[n-1], and row x[n] + feed c[n-1] is the latch input
    with its sign turned, so that the loop filter L(z) has a positive pulse response.
    """

    phi: np.ndarray
    new: np.ndarray
    old: np.ndarray
    row: np.ndarray
    feed: float


def quantizer_gain(blocks):
    """DAC step over the mean threshold spacing."""
    spacing = (blocks.thresholds[-1] - blocks.thresholds[0]) / (UNITS - 1)
    return (2 / UNITS) / spacing


def sampled(blocks, gains=None):
    system = loop.build(blocks, gains, node=False)
    states = slice(loop.SOURCE_STATES, None)
    a = system.a[states, states]
    b = system.b[states]
    period = loop.compose(a, b, blocks.main_delay_s * blocks.fs, blocks.direct_delay_s * blocks.fs)
    main_step = 2 / UNITS * np.mean(1 + np.array(blocks.main_units))
    direct_step = 2 / UNITS * np.mean(1 + np.array(blocks.direct_units))
    old = period.drive[:, 0] * main_step + period.drive[:, 2] * direct_step
    new = period.drive[:, 1] * main_step + period.drive[:, 3] * direct_step
    row, feed = system.outputs["latch"]
    scale = -quantizer_gain(blocks) / (2 / UNITS)
    return Sampled(
        period.phi, new, old, row[states] * scale,
        scale * (feed[loop.VM] * main_step + feed[loop.VD] * direct_step),
    )


def pulse_response(blocks, count=50, gains=None):
    """l[n] of L(z) = sum l[n] z^-n, the loop filter as the quantizer sees it, in LSB per LSB."""
    discrete = sampled(blocks, gains)
    response = np.zeros(count)
    state = np.zeros_like(discrete.new)
    for n in range(1, count):
        state = discrete.phi @ state + (discrete.new if n == 1 else discrete.old if n == 2 else 0)
        response[n] = discrete.row @ state + (discrete.feed if n == 1 else 0)
    return response


def loop_gain(blocks, omega, gains=None):
    """L(exp(j omega)) in closed form from the discretised loop, omega in radians per sample."""
    discrete = sampled(blocks, gains)
    return sampled_loop_gain(discrete, omega)


def sampled_loop_gain(discrete, omega):
    z = np.exp(1j * np.atleast_1d(omega))
    size = discrete.phi.shape[0]
    matrices = z[:, None, None] * np.eye(size) - discrete.phi
    drive = discrete.new[None, :] + discrete.old[None, :] / z[:, None]
    states = np.linalg.solve(matrices, drive[..., None])[..., 0]
    return states @ discrete.row + discrete.feed / z


def closed_loop_radius(discrete):
    """Largest pole radius of the loop closed through a quantizer of unit gain."""
    size = discrete.phi.shape[0]
    matrix = np.zeros((size + 1, size + 1))
    matrix[:size, :size] = discrete.phi - np.outer(discrete.new, discrete.row)
    matrix[:size, size] = discrete.old - discrete.new * discrete.feed
    matrix[size, :size] = -discrete.row
    matrix[size, size] = -discrete.feed
    return float(np.max(np.abs(np.linalg.eigvals(matrix))))


def stable(blocks, gains=None):
    return closed_loop_radius(sampled(blocks, gains)) < 1


def ntf(blocks, omega, gains=None):
    return 1 / (1 + loop_gain(blocks, omega, gains))


def peak_db(gain_at, grid=GRID):
    """Largest |gain_at(omega)| in dB over (0, pi], from a grid refined around its maximum."""
    omega = np.linspace(np.pi / grid, np.pi, grid)
    values = np.abs(gain_at(omega))
    index = int(np.argmax(values))
    if 0 < index < grid - 1:
        found = scipy.optimize.minimize_scalar(
            lambda w: -abs(gain_at(np.array([w]))[0]),
            bounds=(omega[index - 1], omega[index + 1]), method="bounded",
            options={"xatol": 1e-9},
        )
        peak = max(values[index], -found.fun)
    else:
        peak = values[index]
    return float(20 * np.log10(peak))


def ntf_peak_db(blocks, gains=None):
    """Peak NTF gain of the loop as built, from its own sampled response; infinite if the loop is unstable."""
    discrete = sampled(blocks, gains)
    if closed_loop_radius(discrete) >= 1:
        return float("inf")
    return peak_db(lambda omega: 1 / (1 + sampled_loop_gain(discrete, omega)))


def target_ntf(peak):
    """Denominator of the NTF (1 - z^-1)^2 / den with maximally flat poles and the given peak gain."""
    def excess(cutoff):
        _, den = scipy.signal.butter(2, cutoff, "highpass")
        return 4 / (den[0] - den[1] + den[2]) * den[0] - peak
    if not 1 < peak < 4:
        raise ValueError(f"NTF peak {peak} is outside 1 to 4")
    cutoff = scipy.optimize.brentq(excess, 1e-6, 0.999999)
    _, den = scipy.signal.butter(2, cutoff, "highpass")
    return den / den[0]


def target_pulse_response(den, count=50):
    """l[n] of 1/NTF - 1 for NTF = (1 - z^-1)^2 / den."""
    numerator = np.asarray(den, dtype=float) - np.array([1.0, -2.0, 1.0])
    impulse = np.zeros(count)
    impulse[0] = 1.0
    return scipy.signal.lfilter(numerator, [1.0, -2.0, 1.0], impulse)


# PATH DELAYS

def direct_delay_t(blocks):
    """First moment of the latch response to a direct DAC step, in periods after the deciding edge.

    The path is a chain of unity-gain lags after the switching, whose first moment is the sum of
    their time constants.
    """
    corners = blocks.direct_dac_poles + blocks.summer.poles + blocks.preamp_poles
    return blocks.direct_delay_s * blocks.fs + sum(blocks.fs / corner for corner in corners)


def main_delay_t(blocks, window=(1.5, 3.0), points=61):
    """Time intercept of the latch ramp after a main DAC step, in periods after the deciding edge.

    The ramp is fitted over the window with a line plus curvature, which the second integrator
    adds, and the root nearer the window is the intercept.
    """
    system = loop.build(blocks, node=False)
    delay = blocks.main_delay_s * blocks.fs
    if window[0] <= delay:
        raise ValueError(f"the fit window starts before the main DAC switches at {delay:.3f} T")
    row, feed = system.outputs["latch"]
    times = np.linspace(*window, points)
    latch = []
    for time in times:
        _, held = loop.discretise(system.a, system.b, time - delay)
        latch.append(row @ held[:, loop.VM] + feed[loop.VM])
    curvature, slope, offset = np.polyfit(times, latch, 2)
    roots = np.roots([curvature, slope, offset]) if abs(curvature) > 1e-12 * abs(slope) else np.array([-offset / slope])
    roots = [root.real for root in roots if abs(root.imag) < 1e-9 and 0 < root.real < window[0]]
    if not roots:
        raise ValueError("the main response is no ramp that starts after the deciding edge")
    return float(max(roots))


def path_delays(blocks):
    return {"direct_delay_t": direct_delay_t(blocks), "main_delay_t": main_delay_t(blocks)}
