"""Closed-form noise and mismatch relations, in SI units."""

import math

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19

GAMMA_STRONG = 2.0 / 3.0


# argument checks

def _positive(name, value):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{name} must be positive, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be positive, got {value!r}") from None
    if math.isnan(number) or number <= 0.0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    if math.isinf(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _band(f1, f2):
    f1 = _positive("f1", f1)
    f2 = _positive("f2", f2)
    if f2 <= f1:
        raise ValueError(f"f2 must be above f1, got f1={f1!r} and f2={f2!r}")
    return f1, f2


# white noise

def resistor_noise_psd(resistance, temperature=300.0):
    """Voltage noise density of a resistor, 4kTR in V^2/Hz."""
    resistance = _positive("resistance", resistance)
    temperature = _positive("temperature", temperature)
    return 4.0 * BOLTZMANN * temperature * resistance


def gamma_ekv(ic, n):
    """Channel noise factor at inversion coefficient ic and slope factor n.

    We weight the strong-inversion value by ic / (1 + ic): (n/2 + 2/3 ic) / (1 + ic).
    """
    ic = _positive("ic", ic)
    n = _positive("n", n)
    return (n / 2.0 + GAMMA_STRONG * ic) / (1.0 + ic)


def channel_thermal_noise_psd(gm, ic, n, temperature=300.0):
    """Drain current noise density 4kT gamma gm in A^2/Hz."""
    gm = _positive("gm", gm)
    temperature = _positive("temperature", temperature)
    return 4.0 * BOLTZMANN * temperature * gamma_ekv(ic, n) * gm


def shot_noise_psd(current):
    """Current noise density 2qI in A^2/Hz."""
    current = _positive("current", current)
    return 2.0 * ELEMENTARY_CHARGE * current


def integrated_white(psd, f1, f2):
    """Power of a flat density over f1 to f2."""
    psd = _positive("psd", psd)
    f1, f2 = _band(f1, f2)
    return psd * (f2 - f1)


# flicker noise

def flicker_drain_psd(kf, drain_current, cox, width, length, frequency,
                      current_exponent, exponent):
    """Drain current flicker density Kf ID^a / (Cox W L f^e) in A^2/Hz."""
    kf = _positive("kf", kf)
    drain_current = _positive("drain_current", drain_current)
    cox = _positive("cox", cox)
    width = _positive("width", width)
    length = _positive("length", length)
    frequency = _positive("frequency", frequency)
    current_exponent = _positive("current_exponent", current_exponent)
    exponent = _positive("exponent", exponent)
    return (kf * drain_current ** current_exponent
            / (cox * width * length * frequency ** exponent))


def flicker_gate_psd(k_vg, width, length, frequency, exponent):
    """Gate-referred flicker density K_vg / (W L f^e) in V^2/Hz.

    k_vg is the density at 1 Hz times W L, in V^2 m^2.
    """
    k_vg = _positive("k_vg", k_vg)
    width = _positive("width", width)
    length = _positive("length", length)
    frequency = _positive("frequency", frequency)
    exponent = _positive("exponent", exponent)
    return k_vg / (width * length * frequency ** exponent)


def flicker_corner(k_vg, gm, gamma, width, length, exponent,
                   temperature=300.0):
    """Frequency in Hz where gm^2 times the gate flicker density meets 4kT gamma gm."""
    k_vg = _positive("k_vg", k_vg)
    gm = _positive("gm", gm)
    gamma = _positive("gamma", gamma)
    width = _positive("width", width)
    length = _positive("length", length)
    exponent = _positive("exponent", exponent)
    temperature = _positive("temperature", temperature)
    white = 4.0 * BOLTZMANN * temperature * gamma * width * length
    return (k_vg * gm / white) ** (1.0 / exponent)


def integrated_flicker(k, f1, f2, exponent):
    """Power of the density k / f^e over f1 to f2.

    k is the density at 1 Hz.
    """
    k = _positive("k", k)
    f1, f2 = _band(f1, f2)
    exponent = _positive("exponent", exponent)

    # pure 1/f
    if exponent == 1.0:
        return k * math.log(f2 / f1)

    # We write (f2^x - f1^x) / x as f1^x expm1(x span) / x to avoid
    # cancellation when e is close to 1.
    offset = 1.0 - exponent
    span = math.log(f2 / f1)
    return k * f1 ** offset * math.expm1(offset * span) / offset


# mismatch

def pelgrom_sigma(avt, width, length):
    """Standard deviation of the threshold difference of a pair, in V.

    avt is in V m, so 5 mV um is 5e-9.
    """
    avt = _positive("avt", avt)
    width = _positive("width", width)
    length = _positive("length", length)
    return avt / math.sqrt(width * length)
