# ----------------------------------------------------------------------------
# twoport.py  S-parameters, stability and noise figure
# ----------------------------------------------------------------------------

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(ValueError):
    pass


# ============================================================================
# S-matrix from two driven AC runs
# ============================================================================

def s_matrix(frequency, forward, reverse, source=2.0):
    """S-matrix from port voltages with port 1 driven (forward) and port 2 driven (reverse).

    Each run drives one port from an open-circuit voltage source through its
    reference resistance and terminates the other, so the incident wave at
    the driven port is source / 2.
    """
    frequency = np.asarray(frequency, dtype=float)
    v1f, v2f = (np.asarray(v, dtype=complex) for v in forward)
    v1r, v2r = (np.asarray(v, dtype=complex) for v in reverse)
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasureError("a frequency sweep of two or more points is needed")
    if any(v.shape != frequency.shape for v in (v1f, v2f, v1r, v2r)):
        raise MeasureError("port voltages and frequencies differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    incident = source / 2.0
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = v1f / incident - 1.0
    s[:, 1, 0] = v2f / incident
    s[:, 0, 1] = v1r / incident
    s[:, 1, 1] = v2r / incident - 1.0
    return s


def network(frequency, s, z0=50.0, name="gotrim"):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0, name=name)


def write_touchstone(path, frequency, s, z0=50.0):
    path = str(path)
    stem = path[:-4] if path.lower().endswith(".s2p") else path
    network(frequency, s, z0).write_touchstone(stem)
    return stem + ".s2p"


# ============================================================================
# Figures
# ============================================================================

def db(values):
    return 20.0 * np.log10(np.abs(values))


def at(frequency, values, where):
    """Complex value at one frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= where <= frequency[-1]:
        raise MeasureError(f"{where:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    x = np.log(frequency)
    values = np.asarray(values, dtype=complex)
    return complex(np.interp(np.log(where), x, values.real) + 1j * np.interp(np.log(where), x, values.imag))


def band(frequency, low, high):
    frequency = np.asarray(frequency, dtype=float)
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:g} to {high:g} Hz is not inside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    chosen = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if chosen.sum() < 2:
        raise MeasureError(f"fewer than two points between {low:g} and {high:g} Hz")
    return chosen


def worst_db(frequency, values, low, high):
    """Greatest magnitude in dB over a band, and the frequency where it lies."""
    chosen = band(frequency, low, high)
    levels = db(np.asarray(values)[chosen])
    index = int(np.argmax(levels))
    return float(levels[index]), float(np.asarray(frequency)[chosen][index])


def bandwidth(frequency, s21, reference=100e6, drop=3.0):
    """First frequency above the reference where |S21| falls drop dB below its level there."""
    frequency = np.asarray(frequency, dtype=float)
    level = db(at(frequency, s21, reference))
    gains = db(s21)
    above = np.nonzero(frequency > reference)[0]
    for index in above:
        if gains[index] <= level - drop:
            if index == 0:
                return float(frequency[0])
            x0, x1 = np.log(frequency[index - 1]), np.log(frequency[index])
            y0, y1 = gains[index - 1], gains[index]
            return float(np.exp(x0 + (level - drop - y0) * (x1 - x0) / (y1 - y0)))
    raise MeasureError(f"S21 stays within {drop:g} dB of its {reference:g} Hz level up to {frequency[-1]:g} Hz")


def stability(s):
    """Rollett K and |Delta| at each frequency."""
    s = np.asarray(s, dtype=complex)
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    loop = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(loop == 0):
        raise MeasureError("S12 x S21 is zero, so K is undefined")
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def least(frequency, values, low, high):
    chosen = band(frequency, low, high)
    picked = np.asarray(values, dtype=float)[chosen]
    index = int(np.argmin(picked))
    return float(picked[index]), float(np.asarray(frequency)[chosen][index])


def greatest(frequency, values, low, high):
    chosen = band(frequency, low, high)
    picked = np.asarray(values, dtype=float)[chosen]
    index = int(np.argmax(picked))
    return float(picked[index]), float(np.asarray(frequency)[chosen][index])


def noise_figure(input_noise, source_ohm, temp_c):
    """Noise figure in dB from ngspice's input-referred noise density (V^2/Hz).

    The source resistor is simulated at the circuit's temperature, so its
    own noise is taken out and the standard 290 K source put back in.
    """
    density = np.asarray(input_noise, dtype=float)
    if np.any(density <= 0) or source_ohm <= 0:
        raise MeasureError("noise densities and the source resistance must be positive")
    own = 4 * BOLTZMANN * (temp_c + 273.15) * source_ohm
    standard = 4 * BOLTZMANN * T0 * source_ohm
    if np.any(density < own * (1 - 1e-6)):
        raise MeasureError("input noise lies below the source resistor's own noise")
    return 10 * np.log10(1 + (density - own) / standard)


def step_figures(time, response, stimulus, tail_from=None, settle_pct=1.0, creep_limit_pct=5.0, min_gain=0.1):
    """Overshoot of the fast poles and the slow creep of a step response.

    The plateau is a straight line fitted to the tail of the window, where
    the fast poles have settled and only the slow creep of the open global
    loop remains. Overshoot is the peak of the response above that line, in
    percent of the line's level at the peak. The response is referred to the
    sign of the stimulus, so an inverting block fails, as do a response
    under min_gain of the stimulus and one that is still moving in the tail.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.size < 10 or response.shape != time.shape:
        raise MeasureError("the step response needs ten or more points, one for each time")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("step times must rise")
    if not np.all(np.isfinite(response)):
        raise MeasureError("the step response holds values that are not finite")
    if stimulus == 0 or not np.isfinite(stimulus):
        raise MeasureError("the stimulus step must be finite and not zero")
    if tail_from is None:
        tail_from = time[0] + 0.5 * (time[-1] - time[0])
    tail = time >= tail_from
    if tail.sum() < 5 or tail_from <= time[0]:
        raise MeasureError(f"fewer than five points after {tail_from:g} s to fit the plateau")

    # plateau of the fast poles
    referred = response * np.sign(stimulus)
    slope, offset = np.polyfit(time[tail], referred[tail], 1)
    plateau = slope * time + offset
    level = plateau[tail][0]
    gain = level / abs(stimulus)
    if gain <= -min_gain:
        raise MeasureError(f"the response is inverted (plateau {gain:.3g} times the step)")
    if gain < min_gain:
        raise MeasureError(f"no response (plateau {gain:.3g} times the step, under {min_gain:g})")
    ripple = float(np.max(np.abs(referred[tail] - plateau[tail]))) / level * 100
    if ripple > settle_pct:
        raise MeasureError(f"the response has not settled: {ripple:.3g}% off its plateau in the tail, over {settle_pct:g}%")
    creep = slope * (time[-1] - tail_from) / level * 100
    if abs(creep) > creep_limit_pct:
        raise MeasureError(f"the plateau moves {creep:.3g}% across the tail, over {creep_limit_pct:g}%")

    # peak above the plateau
    excess = referred - plateau
    peak = int(np.argmax(excess))
    return {"overshoot_pct": float(excess[peak] / plateau[peak] * 100),
            "creep_pct_per_ns": float(slope * 1e-9 / level * 100),
            "step_gain": float(gain)}


# ============================================================================
# Application coupling
# ============================================================================

def coupled_match(gamma, frequency, capacitance, z0=50.0):
    """Reflection seen through a series coupling capacitor ahead of a port of reflection gamma."""
    gamma = np.asarray(gamma, dtype=complex)
    if np.any(np.abs(gamma) >= 1):
        raise MeasureError("a port reflection of magnitude 1 or more has no finite impedance")
    if capacitance <= 0 or frequency <= 0:
        raise MeasureError("the coupling capacitance and the frequency must be positive")
    impedance = z0 * (1 + gamma) / (1 - gamma) - 1j / (2 * np.pi * frequency * capacitance)
    return (impedance - z0) / (impedance + z0)


def worst_phase_db(magnitude, frequency, capacitance, z0=50.0, phases=3600):
    """Worst reflection in dB through the coupling capacitor over every phase of the port's own."""
    angle = np.linspace(0, 2 * np.pi, phases, endpoint=False)
    return float(np.max(db(coupled_match(magnitude * np.exp(1j * angle), frequency, capacitance, z0))))


def least_coupling(magnitude, frequency, limit_db, z0=50.0, iterations=60):
    """Least series capacitance that keeps the reflection under limit_db at any phase."""
    if magnitude > 0 and 20 * np.log10(magnitude) >= limit_db:
        raise MeasureError(f"the port itself reflects {20 * np.log10(magnitude):.2f} dB, over {limit_db:g} dB")
    low, high = 1e-15, 1.0
    if worst_phase_db(magnitude, frequency, high, z0) > limit_db:
        raise MeasureError(f"no coupling capacitor keeps {limit_db:g} dB at {frequency:g} Hz")
    for _ in range(iterations):
        middle = np.sqrt(low * high)
        if worst_phase_db(magnitude, frequency, middle, z0) > limit_db:
            low = middle
        else:
            high = middle
    return high


E12 = (1.0, 1.2, 1.5, 1.8, 2.2, 2.7, 3.3, 3.9, 4.7, 5.6, 6.8, 8.2)


def standard_above(value):
    """Next E12 value at or above value."""
    if value <= 0:
        raise MeasureError("a standard value needs a positive value")
    decade = 10 ** np.floor(np.log10(value))
    for step in E12 + (10.0,):
        if step * decade >= value * (1 - 1e-9):
            return step * decade
    raise MeasureError(f"no E12 value above {value:g}")


# ============================================================================
# Settling
# ============================================================================

def settle_time(time, value, final, tolerance, after):
    """Time after 'after' at which value last leaves final +- tolerance; fails if it is still out at the end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape or time.size < 2:
        raise MeasureError("settling needs one value for each time")
    if not time[0] <= after < time[-1]:
        raise MeasureError(f"{after:g} s lies outside the waveform")
    outside = np.nonzero((time >= after) & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"still {abs(value[-1] - final) * 1e3:.3g} mV from {final:.4g} at the end of the run")
    # cross the band between the last point outside and the next one inside
    error0, error1 = abs(value[last] - final), abs(value[last + 1] - final)
    fraction = (error0 - tolerance) / (error0 - error1) if error0 != error1 else 0.0
    return float(time[last] + fraction * (time[last + 1] - time[last]) - after)
