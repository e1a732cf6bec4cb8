"""Block simulations of one corner, reduced to the model's block figures."""

import fcntl
import hashlib
import json
import re
import shutil
from pathlib import Path

import numpy as np
import scipy.optimize
import scipy.signal

import dc_code
import dc_code_post

BENCHES = Path(__file__).resolve().parent
FULL_SCALE = 0.8  # differential peak, V
UNITS = 7
PERIOD = 31.25e-9
JITTER_RMS = 5e-12
FIT_BAND = (200e3, 40e6)  # integrator fits, Hz; below, the open-loop replica couples x2 back into x1
POLE_BAND = (1e6, 300e6)  # summing node and preamplifier fits, Hz


# SIMULATIONS

SWITCH = re.compile(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$")


def _switched(header, on):
    text = Path(header).read_text()
    if not SWITCH.search(text):
        raise ValueError(f"{header}: no MC_MM_SWITCH line to set")
    return SWITCH.sub(f".param MC_MM_SWITCH={int(on)}", text)


def mismatch_header(header, folder, seed):
    """A copy of signoff's header with the kit's mismatch switched on and a fixed seed."""
    text = re.sub(r"(?im)^(\.option\s.*?)\bseed\s*=\s*\d+", rf"\1seed={seed}", _switched(header, True))
    if f"seed={seed}" not in text:
        text = text.rstrip("\n") + f"\n.option seed={seed}\n"
    path = Path(folder) / "mismatch_header.spice"
    path.write_text(text)
    return str(path)


def nominal_header(header, folder):
    """A copy of signoff's header with the kit's mismatch switched off, for a mismatch sample's nominal runs."""
    path = Path(folder) / "nominal_header.spice"
    path.write_text(_switched(header, False))
    return str(path)


# The nominal runs: their decks, the files that they leave, and the figures that are kept of them.
NOMINAL_DECKS = ("model_filter", "model_timing", "model_transitions")
NOMINAL_FILES = ("model_input.dat", "model_dac.dat", "model_noise.dat", "model_noise_parts.txt",
                 "model_timing.dat")
NOMINAL_FIGURES = {"model_filter": ("trim_code", "ugf_error_pct"),
                   "model_transitions": ("main_transition_error",)}


def nominal_key(header, netlist, values):
    """Which nominal runs a run of one signoff invocation shares: those of the same header (corner),
    cells and parameters. The header's comments and seed are left out, since with the kit's mismatch
    switched off the seed draws nothing. The decks are not part of the key: the store lives in the
    invocation's own output folder, which signoff empties first, so the decks cannot change within it."""
    lines = [line for line in Path(header).read_text().splitlines() if not line.lstrip().startswith("*")]
    text = re.sub(r"(?i)\bseed\s*=\s*\d+", "", "\n".join(lines))
    digest = hashlib.sha256()
    for part in (text, Path(netlist).read_text(), json.dumps(values, sort_keys=True)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def _nominal_runs(folder, run, store, key):
    """The nominal runs, or their record in store from a run of the same key; returns their figures.

    One process at a time holds the key's lock, so the first of a corner's samples simulates and
    the others read its record and copy its files."""
    if store is None:
        return {deck: run(f"{deck}.sp", deck) for deck in NOMINAL_DECKS}, False
    record = Path(store) / key
    record.parent.mkdir(parents=True, exist_ok=True)
    with open(record.parent / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = record / "figures.json"
        if kept.exists():
            for name in NOMINAL_FILES:
                shutil.copy(record / name, folder / name)
            return json.loads(kept.read_text()), True
        found = {deck: run(f"{deck}.sp", deck) for deck in NOMINAL_DECKS}
        record.mkdir(exist_ok=True)
        for name in NOMINAL_FILES:
            shutil.copy(folder / name, record / name)
        kept.write_text(json.dumps({deck: {name: dc_code.need(found[deck], name, deck)
                                           for name in NOMINAL_FIGURES.get(deck, ())}
                                    for deck in NOMINAL_DECKS}))
        return found, False


def simulate(folder, header, netlist, values, sample_header=None, store=None):
    """Every block run of the corner; returns the raw results and the CPU seconds they took.

    With a mismatch header, the DAC units and the comparators carry one mismatch sample. The
    integrators and the timing run stay nominal: the kit's mismatch at the slow corners can void a run
    (a BSIM parameter check fails), and the replica's open loops would carry the op-amps' offsets.
    With a store folder, the nominal runs are simulated once for every run of the same key
    (nominal_key) and read from the store by the others; raw["nominal_reused"] says which.
    """
    folder = Path(folder)
    cpu = 0.0

    raw = {}

    def run(deck, name, parameters=values, sample=False):
        nonlocal cpu
        text = dc_code.compose(BENCHES / deck, sample_header if sample else header, netlist, parameters)
        found, seconds = dc_code.run(text, name, folder)
        cpu += seconds
        raw[f"{name}_cpu_s"] = seconds
        return found

    nominal, reused = _nominal_runs(folder, run, store, nominal_key(header, netlist, values))
    raw["nominal_reused"] = int(reused)
    filter_figures = nominal["model_filter"]
    raw["trim_code"] = dc_code.need(filter_figures, "trim_code", "model_filter")
    raw["ugf_error_pct"] = dc_code.need(filter_figures, "ugf_error_pct", "model_filter")
    raw["input"] = read_columns(folder / "model_input.dat", 7)
    raw["dac"] = read_columns(folder / "model_dac.dat", 5)
    raw["noise"] = read_columns(folder / "model_noise.dat", 2)
    raw["opamp1_noise_share"] = opamp1_noise_share(read_noise_parts(folder / "model_noise_parts.txt"),
                                                   opamp1_devices(Path(netlist).read_text()))

    summer = run("model_summer.sp", "model_summer", sample=sample_header is not None)
    raw["direct_unit_ua"] = dc_code.need(summer, "direct_unit_ua", "model_summer")
    raw["ladder_mv"] = [dc_code.need(summer, f"threshold_mv_{k}", "model_summer") for k in range(UNITS)]
    raw["main_unit_ua"] = [dc_code.need(summer, f"main_unit_ua_{k}", "model_summer") for k in range(UNITS)]
    raw["summer"] = [read_columns(folder / f"summer_{source}", 5) for source in range(1, 5)]

    raw["timing"] = read_columns(folder / "model_timing.dat", 5)

    transitions = nominal["model_transitions"]
    raw["main_transition_error"] = dc_code.need(transitions, "main_transition_error", "model_transitions")

    if sample_header is not None:
        comparators = run("comparator_offset.sp", "comparator_offset", sample=True)
        raw["offset_mv"] = [dc_code.need(comparators, f"offset_mv_{k}", "comparator_offset") for k in range(UNITS)]
        raw["comparator_mv"] = [dc_code.need(comparators, f"threshold_mv_{k}", "comparator_offset") + offset
                                for k, offset in enumerate(raw["offset_mv"])]
    return raw, cpu


def read_columns(path, count):
    with open(path) as handle:
        handle.readline()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.ndim != 2 or rows.shape[1] != count or rows.shape[0] < 5:
        raise ValueError(f"{path}: expected at least 5 rows of {count} columns, found {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: values that are not finite")
    return rows


# FITS

def complex_column(rows, index):
    return rows[:, index] + 1j * rows[:, index + 1]


def fit_integrator(frequency, response, band=FIT_BAND):
    """k (1 + s/z) / ((s + p0)(s^2 + a s + b)) fitted to a measured integrator in log magnitude and phase.

    The zero is held by its inverse, so the fit may put it in either half-plane or drop it.
    Returns scipy's zeros, poles and gain, in rad/s.
    """
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if keep.sum() < 10:
        raise ValueError("too few points in the integrator fit band")
    s = 2j * np.pi * frequency[keep]
    measured = response[keep]
    scale = 2 * np.pi * 1e7

    # An op-amp railed at its operating point leaves a passive path with almost no phase, which no
    # integrator fits. It is named here instead of being left to the optimiser.
    phase = np.degrees(np.angle(measured[0]))
    if not -135 < phase < -45:
        raise ValueError(f"no integration at {frequency[keep][0]:.3g} Hz: phase {phase:.1f} deg, "
                         f"gain {abs(measured[0]):.3g}")

    def model(parameters, s):
        gain, leak, a, b, inverse_zero = parameters
        x = s / scale
        return (np.exp(gain) * (1 + x * inverse_zero)
                / ((x + np.exp(leak)) * (x * x + np.exp(a) * x + np.exp(b))))

    def residual(parameters):
        ratio = np.log(model(parameters, s) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    middle = np.argmin(np.abs(frequency[keep] - 1e6))
    unity = abs(measured[middle]) * frequency[keep][middle] / 1e7
    start = np.array([np.log(unity * 400), np.log(1e-3), np.log(2 * 20), np.log(400), 0.0])
    # A response without poles above the band drives the pair's parameters off, so the fit is judged by
    # its error and its leak, not by the optimiser's own verdict.
    fit = scipy.optimize.least_squares(residual, start, method="lm", max_nfev=4000)
    error = np.max(np.abs(residual(fit.x)))
    if not np.all(np.isfinite(fit.x)) or error > 0.05:
        raise ValueError(f"integrator fit failed: worst log error {error:.3g}")
    gain, leak, a, b, inverse_zero = fit.x
    if np.exp(leak) * scale > 2 * np.pi * band[0]:
        raise ValueError(f"no integrator: its leak pole lies above {band[0]:.3g} Hz")
    poles = [-np.exp(leak) * scale, *(np.roots([1, np.exp(a), np.exp(b)]) * scale)]
    zeros, k = [], np.exp(gain) * scale ** 3
    if abs(inverse_zero) > 1e-6:
        zeros = [-scale / inverse_zero]
        k *= inverse_zero / scale

    # A pole that ran off far above the band is a unity factor there: drop it, keeping the gain below it.
    far = 1e3 * 2 * np.pi * band[1]
    for pole in [pole for pole in poles if np.isreal(pole) and abs(pole) > far]:
        poles.remove(pole)
        k /= -float(np.real(pole))
    poles = [complex(pole) if np.iscomplex(pole) else float(np.real(pole)) for pole in poles]

    # the zeros, poles and gain as the model reads them, against the measurement
    _, check = scipy.signal.freqs_zpk(zeros, poles, k, 2 * np.pi * frequency[keep])
    error = np.max(np.abs(np.log(check / measured)))
    if error > 0.05:
        raise ValueError(f"integrator fit does not reproduce the measurement: worst log error {error:.3g}")
    return zeros, poles, float(k), float(error)


def fit_lag(frequency, response, band=POLE_BAND):
    """One real pole g / (1 + s/p) fitted to a low-pass response; returns g and p in rad/s."""
    keep = (frequency >= band[0]) & (frequency <= band[1])
    omega = 2 * np.pi * frequency[keep]
    measured = response[keep]

    def residual(parameters):
        gain, pole = parameters
        ratio = np.log(gain / (1 + 1j * omega / np.exp(pole)) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    start = np.array([abs(measured[0]), np.log(2 * np.pi * 300e6)])
    fit = scipy.optimize.least_squares(residual, start, method="lm")
    error = np.max(np.abs(residual(fit.x)[: omega.size]))
    if not fit.success or error > 0.1:
        raise ValueError(f"lag fit failed: worst log error {error:.3g}")
    return float(fit.x[0]), float(np.exp(fit.x[1]))


def low_frequency(frequency, response, limit=200e3):
    """Mean of a flat response below limit; fails if it is not flat there."""
    keep = frequency <= limit
    values = response[keep]
    if values.size == 0 or np.ptp(np.abs(values)) > 0.01 * np.mean(np.abs(values)):
        raise ValueError("the low-frequency response is not flat")
    return np.mean(values)


def inverted(name, value, expect_inverted):
    """The magnitude of a gain, after checking that its sign is the loop's."""
    angle = np.degrees(np.angle(value))
    if expect_inverted:
        angle = (angle + 360) % 360 - 180
    if abs(angle) > 10:
        raise ValueError(f"{name}: phase {np.degrees(np.angle(value)):.1f} deg, not the loop's sign")
    return float(abs(value))


def step_centroid(time, current, edge):
    """First moment of a current step after edge: the delay of an ideal step with the same area."""
    before = current[(time > edge - 2e-9) & (time < edge - 0.5e-9)]
    after = current[time > time[-1] - 1e-9]
    if before.size == 0 or after.size == 0:
        raise ValueError("the timing run does not cover the step")
    start, final = np.mean(before), np.mean(after)
    if abs(final - start) < 1e-6:
        raise ValueError("the DAC current did not step")
    keep = time > edge - 1e-9
    remaining = 1 - (current[keep] - start) / (final - start)
    return time[keep][0] + float(np.trapezoid(remaining, time[keep]))


def timing(rows):
    time, clock, comparator_clock, main, direct = rows.T
    level = 0.5 * (clock.min() + clock.max())
    rises = dc_code_post.crossings(time, clock, level, rising=True)
    falls = dc_code_post.crossings(time, clock, level, rising=False)
    samples = dc_code_post.crossings(time, comparator_clock, level, rising=False)
    if not np.all(np.isfinite(rows)) or rises.size < 1:
        raise ValueError("the timing run has no rising clock edge")
    rise = rises[0]
    falls, samples = falls[falls > rise], samples[samples > rise]
    if falls.size < 1 or samples.size < 1:
        raise ValueError("the timing run has no falling edge or comparator clock after its rising edge")
    fall = falls[0]
    sample = samples[0] - rise
    return {
        "sample_s": sample,
        "main_delay_s": step_centroid(time, main, fall) - rise - sample,
        "direct_delay_s": step_centroid(time, direct, fall) - rise - sample,
    }


def noise_fit(frequency, density):
    """White level and 1/f corner of an input-referred noise density in V^2/Hz."""
    design = np.column_stack([np.ones_like(frequency), 1 / frequency])
    (white, flicker), *_ = np.linalg.lstsq(design, density, rcond=None)
    if white <= 0:
        raise ValueError("input noise fit gave no white level")
    return float(white), float(max(flicker, 0.0) / white)


# OPAMP1'S NOISE SHARE

NOISE_TOTAL = re.compile(r"^inoise_total\s*=\s*(\S+)$")
NOISE_MOSFET = re.compile(r"^inoise_total\.m\.(\S+)\.msky130_fd_pr__\w+\s*=\s*(\S+)$")
NOISE_RESISTOR = re.compile(r"^inoise_total_r\.(\S+)\.r\w+\s*=\s*(\S+)$")
NOISE_TOP_RESISTOR = re.compile(r"^inoise_total_(r\w+)\s*=\s*(\S+)$")
NOISE_SOURCE = re.compile(r"_(thermal|1overf)\s*=")
CORE = "xcore"
OPAMP1_PORTS = {"aop", "aon", "ib", "vcmo"}  # the core's pins that only opamp1 uses


def read_noise_parts(path):
    """Total input-referred noise and each device's part of it, from ngspice's integrated noise listing.

    Returns the total and a list of (instance path, rms volts), one entry for each transistor and
    each resistor element. The parts must add up in power to the total, so that a device kind
    that the listing names differently cannot drop out unseen.
    """
    total, parts = None, []
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if match := NOISE_TOTAL.match(line):
            total = float(match.group(1))
        elif NOISE_SOURCE.search(line):
            continue
        elif match := NOISE_MOSFET.match(line) or NOISE_RESISTOR.match(line) or NOISE_TOP_RESISTOR.match(line):
            parts.append((match.group(1).lower(), float(match.group(2))))
    if total is None or not parts:
        raise ValueError(f"{path}: no total input noise or no device parts")
    values = np.array([rms for _, rms in parts])
    if not np.all(np.isfinite(values)) or total <= 0:
        raise ValueError(f"{path}: noise values that are not finite and positive")
    if abs(np.sum(values ** 2) / total ** 2 - 1) > 1e-6:
        raise ValueError(f"{path}: the device parts add up to {np.sqrt(np.sum(values ** 2)):.4g} V, "
                         f"not the total {total:.4g} V")
    return total, parts


def opamp1_devices(netlist):
    """Instance names inside the core that belong to opamp1.

    A core drawn as schematics holds opamp1 as one instance. An extracted core is flat: there a device
    belongs to opamp1 when it touches one of opamp1's own pins or an internal net named after it, or
    when it shares an internal net with such a device (the unnamed nets between resistor segments).
    """
    match = re.search(r"(?ims)^\.subckt\s+integrator1_dac\s+(.*?)^\.ends", netlist)
    if not match:
        raise ValueError("the netlist has no integrator1_dac")
    lines = match.group(1).replace("\n+", " ").splitlines()
    ports = set(lines[0].lower().split())
    devices = {}
    for line in lines[1:]:
        words = line.lower().split()
        if not words or words[0][0] != "x":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        subckt = nets.pop()
        if subckt == "opamp1":
            return {words[0]}
        devices[words[0]] = set(nets)

    owners = {name for name, nets in devices.items()
              if nets & OPAMP1_PORTS or any(net.startswith("xamp_") for net in nets)}
    if not owners:
        raise ValueError("no device of the core touches opamp1's pins")
    grown = True
    while grown:
        internal = set().union(*(devices[name] for name in owners)) - ports
        more = {name for name, nets in devices.items() if name not in owners and nets & internal}
        owners |= more
        grown = bool(more)
    return owners


def opamp1_noise_share(noise, owners):
    """Fraction of the input-referred noise power that opamp1's own devices make."""
    total, parts = noise
    mine = 0.0
    for path, rms in parts:
        names = path.split(".")
        if len(names) > 1 and names[0] == CORE and names[1] in owners:
            mine += rms ** 2
    if mine == 0:
        raise ValueError("no noise part belongs to opamp1")
    return float(mine / total ** 2)


# BLOCK FIGURES

def figures(raw, mismatch):
    """The model's flat block figures, and the side figures that the bench prints."""
    flat = {"fs": 1 / PERIOD, "full_scale_v": FULL_SCALE, "jitter_rms_s": JITTER_RMS, "summing_noise_psd": 0.0}
    side = {"trim_code": raw["trim_code"], "ugf_error_pct": raw["ugf_error_pct"]}
    side.update({name: value for name, value in raw.items() if name.endswith("_cpu_s")})
    side["nominal_reused"] = raw.get("nominal_reused", 0)
    # each comparator's offset in the mismatch sample, so that a run of samples prints their spread
    side.update({f"offset_mv_{k}": value for k, value in enumerate(raw.get("offset_mv", []))})

    # integrators
    frequency = raw["input"][:, 0]
    x1 = complex_column(raw["input"], 1)
    x2 = complex_column(raw["input"], 3)
    u = complex_column(raw["input"], 5)
    # x2 over x1 from the DAC run, where the input does not reach x2 through the summer
    h1, h2 = x1 / u, complex_column(raw["dac"], 3) / complex_column(raw["dac"], 1)
    for name, response in (("int1", h1), ("int2", h2)):
        try:
            zeros, poles, gain, error = fit_integrator(frequency, response)
        except ValueError as failure:
            raise ValueError(f"{name}: {failure}") from None
        flat[f"{name}_gain"] = gain
        flat[f"{name}_zero_count"] = len(zeros)
        for index, zero in enumerate(zeros):
            flat[f"{name}_zero{index}"] = float(np.real(zero))
        flat[f"{name}_pole_count"] = len(poles)
        for index, pole in enumerate(poles):
            flat[f"{name}_pole{index}"] = float(np.real(pole))
            if np.imag(pole) != 0:
                flat[f"{name}_pole{index}_im"] = float(np.imag(pole))
        side[f"{name}_fit_error"] = error

    # main DAC against the input, at the measured unit currents
    units = np.array(raw["main_unit_ua"]) * 1e-6
    if np.any(units <= 0):
        raise ValueError("a main DAC unit current is not positive")
    dac_x1 = complex_column(raw["dac"], 1)
    ratio = low_frequency(frequency, dac_x1 / x1)
    flat["int1_dac_gain"] = inverted("main DAC path", ratio, True) * UNITS * units.mean() / FULL_SCALE
    for k in range(UNITS):
        flat[f"main_unit{k}"] = float(units[k] / units.mean() - 1)
    side["main_unit_ua"] = float(units.mean() * 1e6)

    # summing node
    ladder = np.array(raw["comparator_mv"] if mismatch else raw["ladder_mv"]) * 1e-3
    spacing = np.mean(np.diff(np.array(raw["ladder_mv"]) * 1e-3))
    if spacing <= 0:
        raise ValueError("the ladder thresholds do not rise")
    scale = 3.5 * spacing
    node_frequency = raw["summer"][0][:, 0]
    gains = {}
    for name, rows, sign in zip(("u", "x1", "x2", "direct"), raw["summer"], (False, False, False, True)):
        gains[name] = inverted(f"summer {name}", low_frequency(node_frequency, complex_column(rows, 1)), sign)
    flat["summer_b"] = gains["u"] * FULL_SCALE / scale
    flat["summer_a1"] = gains["x1"] * FULL_SCALE / scale
    flat["summer_a2"] = gains["x2"] * FULL_SCALE / scale
    flat["summer_k0"] = gains["direct"] * UNITS * raw["direct_unit_ua"] * 1e-6 / scale
    node = complex_column(raw["summer"][0], 1)
    latch = complex_column(raw["summer"][0], 3)
    _, node_pole = fit_lag(node_frequency, node)
    _, preamp_pole = fit_lag(node_frequency, -latch / node)
    flat["summer_pole_count"], flat["summer_pole0"] = 1, node_pole
    flat["preamp_pole_count"], flat["preamp_pole0"] = 1, preamp_pole
    for k in range(UNITS):
        flat[f"threshold{k}"] = float(ladder[k] / scale)
        flat[f"direct_unit{k}"] = 0.0
    side["node_scale_v"] = scale

    # main DAC transitions: the charge that a unit adds at each transition, whichever the direction
    if not abs(raw["main_transition_error"]) < 1e-2:
        raise ValueError(f"main_transition_error {raw['main_transition_error']:.4g} is not a small fraction")
    flat["main_transition_error"] = float(raw["main_transition_error"])
    side["main_transition_error"] = float(raw["main_transition_error"])

    # timing
    delays = timing(raw["timing"])
    flat["main_delay_s"] = delays["main_delay_s"]
    flat["direct_delay_s"] = delays["direct_delay_s"]
    flat["main_dac_pole_count"] = 0
    flat["direct_dac_pole_count"] = 0
    side["sample_t"] = delays["sample_s"] / PERIOD

    # input-referred noise of integrator1
    noise_frequency, output_noise = raw["noise"].T
    gain = np.abs(np.interp(noise_frequency, frequency, np.abs(h1)))
    white, corner = noise_fit(noise_frequency, (output_noise / gain) ** 2)
    flat["input_noise_psd"] = white
    flat["input_noise_corner_hz"] = corner
    side["input_noise_nv"] = float(np.sqrt(white) * 1e9)
    share = float(raw["opamp1_noise_share"])
    if not 0 < share < 1:
        raise ValueError(f"opamp1's noise share {share:.4g} is not a fraction")
    side["opamp1_noise_share"] = share
    return flat, side
