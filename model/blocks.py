import dataclasses
import numbers
import re

import numpy as np

UNITS = 7
IDEAL_FS = 32e6
IDEAL_FULL_SCALE_V = 0.8
IDEAL_K0 = 0.35667
IDEAL_C1 = 0.76896
IDEAL_C2 = 0.22248


# VALIDATION

def _number(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: {value!r} is not a number")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name}: {value} is not finite")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name}: {value} must be positive")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise ValueError(f"{name}: {value} must not be negative")
    return value


def _sequence(name, values, count=None):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ValueError(f"{name}: {values!r} is not a list")
    if count is not None and len(values) != count:
        raise ValueError(f"{name}: {len(values)} values, {count} expected")
    return values


def _corners(name, values):
    """Real poles given as positive corner frequencies in rad/s."""
    return tuple(_positive(f"{name}[{index}]", value) for index, value in enumerate(_sequence(name, values)))


def _complex(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Complex):
        raise ValueError(f"{name}: {value!r} is not a number")
    value = complex(value)
    if not (np.isfinite(value.real) and np.isfinite(value.imag)):
        raise ValueError(f"{name}: {value} is not finite")
    return value


def _conjugate_pairs(name, values):
    rest = sorted((value for value in values if value.imag != 0), key=lambda value: (value.real, abs(value.imag)))
    upper = [value for value in rest if value.imag > 0]
    lower = [value for value in rest if value.imag < 0]
    if len(upper) != len(lower) or any(abs(a - b.conjugate()) > 1e-9 * abs(a) for a, b in zip(upper, lower)):
        raise ValueError(f"{name}: complex values must come in conjugate pairs")


# BLOCK FIGURES

@dataclasses.dataclass(frozen=True)
class Zpk:
    """A transfer k (s - z1)... / (s - p1)... in rad/s, as scipy.signal writes it."""

    zeros: tuple
    poles: tuple
    gain: float

    def checked(self, name):
        zeros = tuple(_complex(f"{name}.zeros[{i}]", z) for i, z in enumerate(_sequence(f"{name}.zeros", self.zeros)))
        poles = tuple(_complex(f"{name}.poles[{i}]", p) for i, p in enumerate(_sequence(f"{name}.poles", self.poles)))
        if not poles:
            raise ValueError(f"{name}.poles: an integrator needs at least one pole")
        if len(zeros) > len(poles):
            raise ValueError(f"{name}: more zeros than poles")
        for index, pole in enumerate(poles):
            if pole.real > 0:
                raise ValueError(f"{name}.poles[{index}]: {pole} lies in the right half-plane")
        _conjugate_pairs(f"{name}.zeros", zeros)
        _conjugate_pairs(f"{name}.poles", poles)
        gain = _number(f"{name}.gain", self.gain)
        # A right-half-plane zero makes k negative; the gain below the poles must stay positive.
        low = gain * np.prod([-z for z in zeros]) / np.prod([-p for p in poles if p != 0])
        if gain == 0 or low.real <= 0:
            raise ValueError(f"{name}.gain: {gain} gives no positive gain below the poles")
        return Zpk(zeros, poles, gain)


@dataclasses.dataclass(frozen=True)
class Summer:
    """Weights of the summing node and its own poles (corner frequencies in rad/s)."""

    b: float
    a1: float
    a2: float
    k0: float
    poles: tuple = ()

    def checked(self, name):
        return Summer(
            b=_positive(f"{name}.b", self.b),
            a1=_positive(f"{name}.a1", self.a1),
            a2=_positive(f"{name}.a2", self.a2),
            k0=_not_negative(f"{name}.k0", self.k0),
            poles=_corners(f"{name}.poles", self.poles),
        )


@dataclasses.dataclass(frozen=True)
class Blocks:
    """Measured figures of one corner, in physical units.

    Pole lists other than int1 and int2 hold positive corner frequencies in rad/s, each a
    unity-gain first-order lag. int1 and int2 map normalised input to normalised output.
    Thresholds are at the latch input in normalised units, comparator offsets included.
    Delays run from the deciding rising edge to the DAC switching.

    ngspice has no periodic noise analysis, so the noise figures are estimates from .noise.
    input_noise_psd is one-sided, differential, in V^2/Hz referred to the input, with its 1/f
    corner in Hz. summing_noise_psd is one-sided in V^2/Hz at the summing node, referred to the
    input's full scale.

    main_transition_error is the charge that a main DAC unit adds to the p side at each of its
    transitions, whichever the direction, in full-scale DAC periods (the charge over 7 I_u T). A
    unit whose rising and falling transitions are mirror images adds none; a skew between its
    switch drives adds the same charge at both, which the loop passes on unshaped, in proportion
    to the number of units that change at each edge.
    """

    fs: float
    full_scale_v: float
    int1: Zpk
    int1_dac_gain: float
    int2: Zpk
    summer: Summer
    preamp_poles: tuple
    thresholds: tuple
    main_units: tuple
    direct_units: tuple
    main_delay_s: float
    direct_delay_s: float
    main_dac_poles: tuple
    direct_dac_poles: tuple
    jitter_rms_s: float
    input_noise_psd: float
    input_noise_corner_hz: float
    summing_noise_psd: float = 0.0
    main_transition_error: float = 0.0

    def __post_init__(self):
        checked = {
            "fs": _positive("fs", self.fs),
            "full_scale_v": _positive("full_scale_v", self.full_scale_v),
            "int1_dac_gain": _positive("int1_dac_gain", self.int1_dac_gain),
            "preamp_poles": _corners("preamp_poles", self.preamp_poles),
            "main_dac_poles": _corners("main_dac_poles", self.main_dac_poles),
            "direct_dac_poles": _corners("direct_dac_poles", self.direct_dac_poles),
            "jitter_rms_s": _not_negative("jitter_rms_s", self.jitter_rms_s),
            "input_noise_psd": _not_negative("input_noise_psd", self.input_noise_psd),
            "input_noise_corner_hz": _not_negative("input_noise_corner_hz", self.input_noise_corner_hz),
            "summing_noise_psd": _not_negative("summing_noise_psd", self.summing_noise_psd),
            "main_transition_error": _number("main_transition_error", self.main_transition_error),
        }
        for name in ("int1", "int2"):
            value = getattr(self, name)
            if not isinstance(value, Zpk):
                raise ValueError(f"{name}: {value!r} is not a Zpk")
            checked[name] = value.checked(name)
        if not isinstance(self.summer, Summer):
            raise ValueError(f"summer: {self.summer!r} is not a Summer")
        checked["summer"] = self.summer.checked("summer")

        thresholds = _sequence("thresholds", self.thresholds, UNITS)
        checked["thresholds"] = tuple(_number(f"thresholds[{i}]", t) for i, t in enumerate(thresholds))
        if np.any(np.diff(checked["thresholds"]) <= 0):
            raise ValueError("thresholds: must rise from the lowest comparator to the highest")
        for name in ("main_units", "direct_units"):
            units = _sequence(name, getattr(self, name), UNITS)
            checked[name] = tuple(_number(f"{name}[{i}]", e) for i, e in enumerate(units))
            if min(checked[name]) <= -1:
                raise ValueError(f"{name}: a unit error of -1 or less leaves no current")

        period = 1 / checked["fs"]
        for name in ("main_delay_s", "direct_delay_s"):
            delay = _positive(name, getattr(self, name))
            if delay >= period:
                raise ValueError(f"{name}: {delay:.4g} s is not within the period of {period:.4g} s")
            checked[name] = delay

        for name, value in checked.items():
            object.__setattr__(self, name, value)

    @property
    def period(self):
        return 1 / self.fs

    def later(self, extra_t):
        """The same corner with both DACs switching extra_t periods later."""
        return dataclasses.replace(
            self,
            main_delay_s=self.main_delay_s + extra_t * self.period,
            direct_delay_s=self.direct_delay_s + extra_t * self.period,
        )


def ideal(fs=IDEAL_FS, full_scale_v=IDEAL_FULL_SCALE_V):
    period = 1 / fs
    w = 1 / period
    return Blocks(
        fs=fs,
        full_scale_v=full_scale_v,
        int1=Zpk((), (0.0,), w),
        int1_dac_gain=1.0,
        int2=Zpk((), (0.0,), w),
        summer=Summer(b=1 + IDEAL_K0, a1=IDEAL_C1, a2=IDEAL_C2, k0=IDEAL_K0),
        preamp_poles=(),
        thresholds=tuple(2 * i / UNITS for i in range(-3, 4)),
        main_units=(0.0,) * UNITS,
        direct_units=(0.0,) * UNITS,
        main_delay_s=period / 2,
        direct_delay_s=period / 2,
        main_dac_poles=(),
        direct_dac_poles=(),
        jitter_rms_s=0.0,
        input_noise_psd=0.0,
        input_noise_corner_hz=0.0,
        summing_noise_psd=0.0,
    )


# FLAT DICTIONARY
# Lists carry a count key so that a missing entry fails. Complex roots give the imaginary part
# under NAME_im, which may be left out for a real root. OPTIONAL scalars may be left out, as in
# figures recorded before the model carried them, and then read as 0.

SCALARS = (
    "fs", "full_scale_v", "int1_gain", "int1_dac_gain", "int2_gain",
    "summer_b", "summer_a1", "summer_a2", "summer_k0",
    "main_delay_s", "direct_delay_s", "jitter_rms_s",
    "input_noise_psd", "input_noise_corner_hz", "summing_noise_psd",
)
OPTIONAL = ("main_transition_error",)
ROOT_LISTS = ("int1_pole", "int1_zero", "int2_pole", "int2_zero")
CORNER_LISTS = ("summer_pole", "preamp_pole", "main_dac_pole", "direct_dac_pole")
FIXED_LISTS = ("threshold", "main_unit", "direct_unit")


def to_flat(blocks):
    flat = {
        "fs": blocks.fs,
        "full_scale_v": blocks.full_scale_v,
        "int1_gain": blocks.int1.gain,
        "int1_dac_gain": blocks.int1_dac_gain,
        "int2_gain": blocks.int2.gain,
        "summer_b": blocks.summer.b,
        "summer_a1": blocks.summer.a1,
        "summer_a2": blocks.summer.a2,
        "summer_k0": blocks.summer.k0,
        "main_delay_s": blocks.main_delay_s,
        "direct_delay_s": blocks.direct_delay_s,
        "jitter_rms_s": blocks.jitter_rms_s,
        "input_noise_psd": blocks.input_noise_psd,
        "input_noise_corner_hz": blocks.input_noise_corner_hz,
        "summing_noise_psd": blocks.summing_noise_psd,
        "main_transition_error": blocks.main_transition_error,
    }
    roots = {
        "int1_pole": blocks.int1.poles, "int1_zero": blocks.int1.zeros,
        "int2_pole": blocks.int2.poles, "int2_zero": blocks.int2.zeros,
    }
    for prefix, values in roots.items():
        flat[f"{prefix}_count"] = len(values)
        for index, value in enumerate(values):
            flat[f"{prefix}{index}"] = value.real
            if value.imag:
                flat[f"{prefix}{index}_im"] = value.imag
    corners = {
        "summer_pole": blocks.summer.poles, "preamp_pole": blocks.preamp_poles,
        "main_dac_pole": blocks.main_dac_poles, "direct_dac_pole": blocks.direct_dac_poles,
    }
    for prefix, values in corners.items():
        flat[f"{prefix}_count"] = len(values)
        flat.update({f"{prefix}{index}": value for index, value in enumerate(values)})
    fixed = {"threshold": blocks.thresholds, "main_unit": blocks.main_units, "direct_unit": blocks.direct_units}
    for prefix, values in fixed.items():
        flat.update({f"{prefix}{index}": value for index, value in enumerate(values)})
    return flat


def from_flat(flat):
    """Blocks from a flat dict of numbers, as to_flat writes it; any unknown or missing key fails."""
    remaining = dict(flat)

    def take(key):
        if key not in remaining:
            raise ValueError(f"{key}: missing")
        return _number(key, remaining.pop(key))

    def count(prefix):
        value = take(f"{prefix}_count")
        if value != int(value) or value < 0:
            raise ValueError(f"{prefix}_count: {value} is not a count")
        return int(value)

    def roots(prefix):
        values = []
        for index in range(count(prefix)):
            real = take(f"{prefix}{index}")
            imag = take(f"{prefix}{index}_im") if f"{prefix}{index}_im" in remaining else 0.0
            values.append(complex(real, imag))
        return tuple(values)

    scalars = {key: take(key) for key in SCALARS}
    scalars.update({key: take(key) if key in remaining else 0.0 for key in OPTIONAL})
    lists = {prefix: roots(prefix) for prefix in ROOT_LISTS}
    lists.update({prefix: tuple(take(f"{prefix}{i}") for i in range(count(prefix))) for prefix in CORNER_LISTS})
    lists.update({prefix: tuple(take(f"{prefix}{i}") for i in range(UNITS)) for prefix in FIXED_LISTS})
    if remaining:
        raise ValueError(f"{sorted(remaining)[0]}: unknown key")

    return Blocks(
        fs=scalars["fs"],
        full_scale_v=scalars["full_scale_v"],
        int1=Zpk(lists["int1_zero"], lists["int1_pole"], scalars["int1_gain"]),
        int1_dac_gain=scalars["int1_dac_gain"],
        int2=Zpk(lists["int2_zero"], lists["int2_pole"], scalars["int2_gain"]),
        summer=Summer(
            b=scalars["summer_b"], a1=scalars["summer_a1"], a2=scalars["summer_a2"],
            k0=scalars["summer_k0"], poles=lists["summer_pole"],
        ),
        preamp_poles=lists["preamp_pole"],
        thresholds=lists["threshold"],
        main_units=lists["main_unit"],
        direct_units=lists["direct_unit"],
        main_delay_s=scalars["main_delay_s"],
        direct_delay_s=scalars["direct_delay_s"],
        main_dac_poles=lists["main_dac_pole"],
        direct_dac_poles=lists["direct_dac_pole"],
        jitter_rms_s=scalars["jitter_rms_s"],
        input_noise_psd=scalars["input_noise_psd"],
        input_noise_corner_hz=scalars["input_noise_corner_hz"],
        summing_noise_psd=scalars["summing_noise_psd"],
        main_transition_error=scalars["main_transition_error"],
    )


_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*[=\s]\s*(\S+)\s*$")


def read_flat(path):
    """A flat dict from a file of 'name = value' lines; blank lines and # comments are skipped."""
    flat = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            match = _LINE.match(text)
            if not match:
                raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}")
            name, value = match.groups()
            if name in flat:
                raise ValueError(f"{path}:{number}: {name} given twice")
            try:
                flat[name] = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} = {value!r} is not a number") from None
    return flat


def write_flat(blocks):
    return "".join(f"{key} = {value!r}\n" for key, value in to_flat(blocks).items())
