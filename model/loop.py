import bisect
import dataclasses

import numpy as np
import scipy.linalg
import scipy.signal

from .blocks import UNITS

# Inputs of the linear part, held constant between clock events
VM, VD, NOISE_U, NOISE_Y = range(4)
INPUTS = 4
SOURCE_STATES = 3  # A sin, A cos and the DC level of the input


# DATA-WEIGHTED AVERAGING

def dwa_select(code, pointer, units=UNITS):
    """Units chosen for one code, a run from the pointer that wraps, and the next pointer."""
    chosen = np.zeros(units, dtype=bool)
    chosen[[(pointer + step) % units for step in range(code)]] = True
    return chosen, (pointer + code) % units


def dwa_sequence(codes, pointer=0, units=UNITS):
    rows = []
    for code in codes:
        chosen, pointer = dwa_select(int(code), pointer, units)
        rows.append(chosen)
    return np.array(rows, dtype=bool).reshape(len(rows), units)


def dac_level(chosen, errors):
    return float(np.sum(np.where(chosen, 1.0, -1.0) * (1 + np.asarray(errors))) / len(errors))


# LINEAR PART

class _Builder:
    """State-space assembled block by block; a signal is a pair (state row, input row)."""

    def __init__(self, states):
        self.a = np.zeros((states, states))
        self.b = np.zeros((states, INPUTS))
        self.used = SOURCE_STATES

    def zero(self):
        return np.zeros(self.a.shape[0]), np.zeros(INPUTS)

    def input(self, column):
        signal = self.zero()
        signal[1][column] = 1.0
        return signal

    def block(self, a, b, c, d, source):
        size = a.shape[0]
        rows = slice(self.used, self.used + size)
        self.used += size
        self.a[rows, rows] += a
        self.a[rows, :] += np.outer(b[:, 0], source[0])
        self.b[rows, :] += np.outer(b[:, 0], source[1])
        out = self.zero()
        out[0][rows] = c[0]
        return out[0] + d[0, 0] * source[0], d[0, 0] * source[1]

    def lags(self, corners, source):
        for corner in corners:
            source = self.block(np.array([[-corner]]), np.array([[corner]]), np.ones((1, 1)), np.zeros((1, 1)), source)
        return source


def _scale(signal, factor):
    return signal[0] * factor, signal[1] * factor


def _add(*signals):
    return sum(s[0] for s in signals), sum(s[1] for s in signals)


def _zpk_ss(zpk, period):
    zeros = np.array(zpk.zeros, dtype=complex) * period
    poles = np.array(zpk.poles, dtype=complex) * period
    gain = zpk.gain * period ** (len(poles) - len(zeros))
    a, b, c, d = scipy.signal.zpk2ss(zeros, poles, gain)
    return np.real(a), np.real(b), np.real(c), np.real(d)


@dataclasses.dataclass
class System:
    """Continuous linear part in time normalised to the period."""

    a: np.ndarray
    b: np.ndarray
    outputs: dict  # name -> (state row, input row)


def build(blocks, gains=None, node=True):
    """The loop's linear part; gains (b, a1, a2, k0) override the summer's weights.

    The summing-node and preamp lags are realised once for every source, so that the weights
    enter only the output rows and never the state matrix. The summing node's own output y has
    a chain of its own, left out with node=False.
    """
    b, a1, a2, k0 = gains or (blocks.summer.b, blocks.summer.a1, blocks.summer.a2, blocks.summer.k0)
    period = blocks.period
    int1 = _zpk_ss(blocks.int1, period)
    int2 = _zpk_ss(blocks.int2, period)
    main_lags = np.array(blocks.main_dac_poles) * period
    direct_lags = np.array(blocks.direct_dac_poles) * period
    summer_lags = np.array(blocks.summer.poles) * period
    after = np.concatenate([summer_lags, np.array(blocks.preamp_poles) * period])
    states = (SOURCE_STATES + len(int1[0]) + len(int2[0]) + len(main_lags) + len(direct_lags)
              + 5 * len(after) + (len(summer_lags) if node else 0))
    builder = _Builder(states)

    u = builder.zero()
    u[0][0] = 1.0
    u[0][2] = 1.0
    u_noisy = _add(u, builder.input(NOISE_U))
    main = builder.lags(main_lags, builder.input(VM))
    direct = builder.lags(direct_lags, builder.input(VD))

    x1 = builder.block(*int1, _add(u_noisy, _scale(main, -blocks.int1_dac_gain)))
    x2 = builder.block(*int2, x1)
    weighted = ((b, u_noisy), (a1, x1), (a2, x2), (-k0, direct), (1.0, builder.input(NOISE_Y)))
    latch = _add(*(_scale(builder.lags(after, signal), weight) for weight, signal in weighted))
    outputs = {"x1": x1, "x2": x2, "latch": latch}
    if node:
        outputs["y"] = builder.lags(summer_lags, _add(*(_scale(signal, weight) for weight, signal in weighted)))
    assert builder.used == states

    return System(builder.a, builder.b, outputs)


def source_matrix(omega):
    """Oscillator of the input, omega in radians per period."""
    a = np.zeros((SOURCE_STATES, SOURCE_STATES))
    a[0, 1] = omega
    a[1, 0] = -omega
    return a


def discretise(a, b, length):
    """Exact state transition and held-input matrix over a segment of the given length in periods."""
    size, inputs = b.shape
    augmented = np.zeros((size + inputs, size + inputs))
    augmented[:size, :size] = a
    augmented[:size, size:] = b
    step = scipy.linalg.expm(augmented * length)
    return step[:size, :size], step[:size, size:]


@dataclasses.dataclass
class Period:
    """One clock period composed from its segments: x[n+1] = phi x[n] + drive @ w[n].

    w holds the main DAC's old and new levels, the direct DAC's old and new levels, the two
    noise inputs, and the two jitter impulses (old - new) times the edge's shift in periods.
    """

    phi: np.ndarray
    drive: np.ndarray


def compose(a, b, main_delay, direct_delay):
    """One period from its events; either DAC may switch first, since the inputs superpose."""
    phi, held = discretise(a, b, 1.0)
    levels, impulses = [], []
    for column, delay in ((VM, main_delay), (VD, direct_delay)):
        _, held_before = discretise(a, b, delay)
        after, held_after = discretise(a, b, 1.0 - delay)
        levels += [after @ held_before[:, column], held_after[:, column]]
        # A late edge by dt leaves the old level on for dt more, an impulse b (old - new) dt
        # at the edge, exact to first order in dt / T
        impulses.append(after @ b[:, column])
    return Period(phi, np.column_stack(levels + [held[:, NOISE_U], held[:, NOISE_Y]] + impulses))


# SIMULATION

@dataclasses.dataclass
class Run:
    codes: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    y: np.ndarray
    latch: np.ndarray
    pointers: np.ndarray  # DWA pointer before each code


def _noise(rng, count, psd, corner_hz, fs):
    """Noise held over each period with the given one-sided PSD at low frequency.

    A held white sequence of variance s2 has a one-sided PSD of 2 s2 T well below fs, and the
    hold's droop in a 250 kHz band is below 0.01 dB. The 1/f part is shaped over the record.
    """
    if psd == 0:
        return np.zeros(count)
    white = rng.standard_normal(count) * np.sqrt(psd * fs / 2)
    if corner_hz == 0:
        return white
    spectrum = np.fft.rfft(white)
    frequency = np.fft.rfftfreq(count, 1 / fs)
    shape = np.ones_like(frequency)
    shape[1:] = np.sqrt(1 + corner_hz / frequency[1:])
    return np.fft.irfft(spectrum * shape, count)


def simulate(blocks, samples, amplitude=0.0, frequency=0.0, dc=0.0, phase=0.0, seed=1):
    """Run the modulator for a number of periods from rest.

    The input is dc + amplitude sin(2 pi frequency t + phase), normalised to full scale, with
    t = 0 at the first rising edge. Returns the code at each rising edge and the node values
    sampled there.
    """
    system = build(blocks)
    omega = 2 * np.pi * frequency / blocks.fs
    a = system.a.copy()
    a[:SOURCE_STATES, :SOURCE_STATES] = source_matrix(omega)
    period = compose(a, system.b, blocks.main_delay_s * blocks.fs, blocks.direct_delay_s * blocks.fs)

    rng = np.random.default_rng(seed)
    scale = blocks.full_scale_v ** 2
    noise_u = _noise(rng, samples, blocks.input_noise_psd / scale, blocks.input_noise_corner_hz, blocks.fs)
    noise_y = _noise(rng, samples, blocks.summing_noise_psd / scale, 0.0, blocks.fs)
    jitter = rng.standard_normal(samples) * blocks.jitter_rms_s * blocks.fs

    # DAC levels for every pointer and code, and the thermometer's direct levels
    main_levels = np.zeros((UNITS, UNITS + 1))
    next_pointer = np.zeros((UNITS, UNITS + 1), dtype=int)
    for pointer in range(UNITS):
        for code in range(UNITS + 1):
            chosen, next_pointer[pointer, code] = dwa_select(code, pointer)
            main_levels[pointer, code] = dac_level(chosen, blocks.main_units)
    direct_levels = np.array([dac_level(np.arange(UNITS) < code, blocks.direct_units) for code in range(UNITS + 1)])
    direct_levels = np.broadcast_to(direct_levels, main_levels.shape)

    # Each decision's share of the next state, of the one after, of its jitter impulse and of the
    # latch value one period later, tabled by pointer and code
    drive = period.drive
    latch_row, latch_feed = system.outputs["latch"]
    new = main_levels[..., None] * drive[:, 1] + direct_levels[..., None] * drive[:, 3]
    old = main_levels[..., None] * drive[:, 0] + direct_levels[..., None] * drive[:, 2]
    impulse = main_levels[..., None] * drive[:, 6] + direct_levels[..., None] * drive[:, 7]
    held = main_levels * latch_feed[VM] + direct_levels * latch_feed[VD]
    noise_drive = np.outer(noise_u, drive[:, 4]) + np.outer(noise_y, drive[:, 5])
    latch_noise = noise_u * latch_feed[NOISE_U] + noise_y * latch_feed[NOISE_Y]
    new, old, impulse = list(map(list, new)), list(map(list, old)), list(map(list, impulse))
    held, next_pointer = held.tolist(), next_pointer.tolist()
    jittered = blocks.jitter_rms_s > 0

    # Units chosen by each pointer and code as a bit mask, for the count of units that change at an
    # edge, each of which adds the transition charge at the switching instant
    masks = [[sum(1 << unit for unit in np.flatnonzero(dwa_select(code, pointer)[0])) for code in range(UNITS + 1)]
             for pointer in range(UNITS)]
    transition = blocks.main_transition_error * drive[:, 6]
    skewed = blocks.main_transition_error != 0
    previous_mask = 0

    state = np.zeros(a.shape[0])
    state[:SOURCE_STATES] = [amplitude * np.sin(phase), amplitude * np.cos(phase), dc]
    phi = period.phi
    thresholds = list(blocks.thresholds)
    history = np.zeros((samples, a.shape[0]))
    latch = np.zeros(samples)
    codes = np.zeros(samples, dtype=int)
    pointers = np.zeros(samples, dtype=int)
    pointer = 0
    previous_old = np.zeros(a.shape[0])
    previous_impulse = np.zeros(a.shape[0])
    previous_held = 0.0

    # LOOP
    for n in range(samples):
        value = float(latch_row @ state) + previous_held + latch_noise[n]
        code = bisect.bisect_left(thresholds, value)
        history[n] = state
        latch[n] = value
        codes[n] = code
        pointers[n] = pointer
        state = phi @ state + new[pointer][code] + previous_old + noise_drive[n]
        if jittered:
            state += (previous_impulse - impulse[pointer][code]) * jitter[n]
            previous_impulse = impulse[pointer][code]
        if skewed:
            mask = masks[pointer][code]
            state += transition * bin(mask ^ previous_mask).count("1")
            previous_mask = mask
        previous_old = old[pointer][code]
        previous_held = held[pointer][code]
        pointer = next_pointer[pointer][code]

    # Node values at the rising edges, with the DAC levels held from the previous period
    inputs = np.zeros((samples, INPUTS))
    inputs[1:, VM] = main_levels[pointers[:-1], codes[:-1]]
    inputs[1:, VD] = direct_levels[pointers[:-1], codes[:-1]]
    inputs[:, NOISE_U] = noise_u
    inputs[:, NOISE_Y] = noise_y
    nodes = {name: history @ row + inputs @ feed for name, (row, feed) in system.outputs.items()}
    return Run(codes, nodes["x1"], nodes["x2"], nodes["y"], latch, pointers)


def levels(codes):
    """DAC levels of the codes in normalised units, -1 to 1."""
    return (2 * np.asarray(codes, dtype=float) - UNITS) / UNITS
