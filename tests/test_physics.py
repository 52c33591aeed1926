import functools
import math

import pytest

from domlet import physics

K = physics.BOLTZMANN

# pytest.approx also accepts anything within 1e-12 absolute, which would pass
# every density here. We turn that off and hold to relative error alone.
approx = functools.partial(pytest.approx, abs=0.0)


# worked values

def test_resistor_1k_at_300k():
    density = math.sqrt(physics.resistor_noise_psd(1e3, 300.0))
    assert density == approx(4.07e-9, rel=1e-3)


@pytest.mark.parametrize("width, sigma", [(10e-6, 1.58e-3), (40e-6, 0.79e-3)])
def test_pelgrom_5mv_um(width, sigma):
    assert physics.pelgrom_sigma(5e-9, width, 1e-6) == approx(sigma, rel=1e-2)


def test_shot_noise_1ma():
    # 2 q (1 mA) = 3.204e-22 A^2/Hz
    assert physics.shot_noise_psd(1e-3) == approx(3.204e-22, rel=1e-3)


def test_integrated_white():
    assert physics.integrated_white(1e-16, 10.0, 1010.0) == approx(1e-13, rel=1e-12)


# channel noise factor

def test_gamma_strong_inversion():
    assert physics.gamma_ekv(1e4, 1.3) == approx(2.0 / 3.0, rel=1e-2)


def test_gamma_weak_inversion():
    assert physics.gamma_ekv(1e-4, 1.3) == approx(0.65, rel=1e-2)


def test_gamma_moderate_inversion():
    # (0.65 + 2/3) / 2 at ic = 1
    assert physics.gamma_ekv(1.0, 1.3) == approx(0.6583, rel=1e-3)


def test_channel_noise_strong_inversion():
    # 4 (1.380649e-23) (300) (2/3) (1 mS) = 1.1045e-23 A^2/Hz
    psd = physics.channel_thermal_noise_psd(1e-3, 1e4, 1.3, 300.0)
    assert psd == approx(1.1045e-23, rel=1e-2)


def test_channel_noise_scales_with_temperature():
    hot = physics.channel_thermal_noise_psd(1e-3, 1e4, 1.3, 400.0)
    assert hot == approx(1.1045e-23 * 4.0 / 3.0, rel=1e-2)


# flicker densities

def test_flicker_drain_hand_value():
    # 2e-25 (10 uA) / (8e-3 F/m^2) (10 um^2) (10 Hz) = 2.5e-18 A^2/Hz
    psd = physics.flicker_drain_psd(2e-25, 1e-5, 8e-3, 10e-6, 1e-6, 10.0, 1.0, 1.0)
    assert psd == approx(2.5e-18, rel=1e-9)


def test_flicker_drain_uses_both_exponents():
    # (10 uA)^2 and 10^1.1 = 12.589 give 2e-25 1e-10 / (8e-14 12.589) = 1.986e-23
    psd = physics.flicker_drain_psd(2e-25, 1e-5, 8e-3, 10e-6, 1e-6, 10.0, 2.0, 1.1)
    assert psd == approx(1.986e-23, rel=1e-3)


def test_flicker_gate_hand_value():
    # 1e-23 / (10 um^2) / 100^1.1, with 100^1.1 = 158.49, is 6.310e-15 V^2/Hz
    psd = physics.flicker_gate_psd(1e-23, 10e-6, 1e-6, 100.0, 1.1)
    assert psd == approx(6.310e-15, rel=1e-3)


# flicker corner

def test_flicker_corner_hand_value():
    # 4kT (2/3) W L = 1.1045e-20 (1e-11) = 1.1045e-31 at 300 K
    # 1e-23 (1 mS) / 1.1045e-31 = 9.054e4 Hz
    corner = physics.flicker_corner(1e-23, 1e-3, 2.0 / 3.0, 10e-6, 1e-6, 1.0)
    assert corner == approx(9.054e4, rel=1e-3)


def test_flicker_corner_exponent():
    # (9.054e4)^(1/0.9) = exp(11.4134 / 0.9) = 3.218e5 Hz
    corner = physics.flicker_corner(1e-23, 1e-3, 2.0 / 3.0, 10e-6, 1e-6, 0.9)
    assert corner == approx(3.218e5, rel=1e-3)


def test_flicker_meets_white_at_corner():
    gm, gamma, width, length, exponent = 2e-4, 0.7, 4e-6, 2e-6, 1.15
    corner = physics.flicker_corner(3e-24, gm, gamma, width, length, exponent, 350.0)
    flicker = gm ** 2 * physics.flicker_gate_psd(3e-24, width, length, corner, exponent)
    assert flicker == approx(4 * K * 350.0 * gamma * gm, rel=1e-9)


# integrated flicker

def test_integrated_flicker_pure_1_over_f():
    # ln(1e4) = 9.21, where log10 would give 4.00
    assert physics.integrated_flicker(1.0, 1.0, 1e4, 1.0) == approx(9.21, rel=1e-2)


def test_integrated_flicker_steep():
    # (1 - 1e4^-0.2) / 0.2 = (1 - 0.15849) / 0.2 = 4.2076
    assert physics.integrated_flicker(1.0, 1.0, 1e4, 1.2) == approx(4.2076, rel=1e-3)


def test_integrated_flicker_shallow():
    # (1e4^0.12 - 1) / 0.12 = (3.01995 - 1) / 0.12 = 16.833
    assert physics.integrated_flicker(2.0, 1.0, 1e4, 0.88) == approx(33.666, rel=1e-3)


def test_integrated_flicker_band_above_1hz():
    # (10^-0.2 - 1e4^-0.2) / 0.2 = (0.63096 - 0.15849) / 0.2 = 2.3623
    assert physics.integrated_flicker(1.0, 10.0, 1e4, 1.2) == approx(2.3623, rel=1e-3)


@pytest.mark.parametrize("f1", [1.0, 2.0, 0.01])
@pytest.mark.parametrize("offset", [-1e-9, 1e-9])
def test_integrated_flicker_near_1(f1, offset):
    exact = physics.integrated_flicker(1.0, f1, 1e4, 1.0)
    near = physics.integrated_flicker(1.0, f1, 1e4, 1.0 + offset)
    assert near == approx(exact, rel=1e-6)


# argument checks

VALID = {
    physics.resistor_noise_psd: dict(resistance=1e3, temperature=300.0),
    physics.gamma_ekv: dict(ic=1.0, n=1.3),
    physics.channel_thermal_noise_psd: dict(gm=1e-3, ic=1.0, n=1.3, temperature=300.0),
    physics.shot_noise_psd: dict(current=1e-6),
    physics.integrated_white: dict(psd=1e-16, f1=1.0, f2=10.0),
    physics.flicker_drain_psd: dict(
        kf=1e-25, drain_current=1e-5, cox=8e-3, width=1e-6, length=1e-6,
        frequency=10.0, current_exponent=1.0, exponent=1.0),
    physics.flicker_gate_psd: dict(k_vg=1e-23, width=1e-6, length=1e-6, frequency=10.0, exponent=1.0),
    physics.flicker_corner: dict(
        k_vg=1e-23, gm=1e-3, gamma=0.7, width=1e-6, length=1e-6, exponent=1.0, temperature=300.0),
    physics.integrated_flicker: dict(k=1e-12, f1=1.0, f2=10.0, exponent=1.0),
    physics.pelgrom_sigma: dict(avt=5e-9, width=1e-6, length=1e-6),
}

CASES = [(function, name) for function, arguments in VALID.items() for name in arguments]


@pytest.mark.parametrize("function", list(VALID), ids=lambda function: function.__name__)
def test_valid_arguments_pass(function):
    assert function(**VALID[function]) > 0


@pytest.mark.parametrize("bad", [0, 0.0, -1.0, None, math.nan], ids=["zero", "zero_float", "negative", "none", "nan"])
@pytest.mark.parametrize("function, name", CASES, ids=[f"{function.__name__}-{name}" for function, name in CASES])
def test_bad_argument_named(function, name, bad):
    arguments = dict(VALID[function], **{name: bad})
    with pytest.raises(ValueError, match=rf"^{name} must be positive"):
        function(**arguments)


def test_infinite_argument_named():
    with pytest.raises(ValueError, match="^resistance must be finite"):
        physics.resistor_noise_psd(math.inf)


@pytest.mark.parametrize("function", [physics.integrated_white, physics.integrated_flicker],
                         ids=lambda function: function.__name__)
@pytest.mark.parametrize("f1, f2", [(10.0, 1.0), (5.0, 5.0)], ids=["reversed", "equal"])
def test_band_refused(function, f1, f2):
    arguments = dict(VALID[function], f1=f1, f2=f2)
    with pytest.raises(ValueError, match="f2 must be above f1") as error:
        function(**arguments)
    assert "f1=" in str(error.value) and "f2=" in str(error.value)
