import math

import numpy as np
import pytest
import scipy.signal

from model import linear
from model import loop_model as lm


# DETECTOR GAIN
def test_gain_of_a_gaussian_error_matches_the_closed_form():
    sigma = 4e-12
    error = np.random.default_rng(7).normal(0, sigma, 400000)
    found = linear.measured_gain(error, np.sign(error))
    assert found == pytest.approx(math.sqrt(2 / math.pi) / sigma, rel=0.01)
    assert linear.detector_gain(sigma) == pytest.approx(found, rel=0.01)
    # A factor of 2 in sigma must show
    assert linear.detector_gain(2 * sigma) == pytest.approx(found / 2, rel=0.01)


def test_gain_of_a_laplacian_error_is_lower_by_its_known_factor():
    # For a Laplacian error of rms sigma the mean of |e| is sigma / sqrt(2), so the gain is
    # 1 / (sqrt(2) sigma), sqrt(pi) / 2 of the Gaussian's at the same rms
    sigma = 4e-12
    error = np.random.default_rng(11).laplace(0, sigma / math.sqrt(2), 400000)
    found = linear.measured_gain(error, np.sign(error))
    assert found == pytest.approx(1 / (math.sqrt(2) * sigma), rel=0.01)
    assert found / linear.detector_gain(sigma) == pytest.approx(math.sqrt(math.pi) / 2, rel=0.01)


def test_gain_spread_shrinks_with_the_run():
    error = np.random.default_rng(5).normal(0, 3e-12, 1 << 18)
    long = linear.gain_spread(error, np.sign(error), 16)
    short = linear.gain_spread(error[:1 << 14], np.sign(error[:1 << 14]), 16)
    assert long < 0.005
    assert short / long == pytest.approx(4, rel=0.5)


def test_gain_of_a_swapped_detector_is_negative():
    error = np.random.default_rng(3).normal(0, 1e-12, 10000)
    assert linear.measured_gain(error, -np.sign(error)) < 0


def test_gain_needs_a_positive_error():
    for bad in (0.0, -1e-12, float("nan")):
        with pytest.raises(linear.LinearError):
            linear.detector_gain(bad)
    with pytest.raises(linear.LinearError):
        linear.measured_gain([1e-12, float("nan")], [1, -1])
    with pytest.raises(linear.LinearError):
        linear.measured_gain([1e-12, 2e-12], [1])
    # lead as 0 and 1 rather than -1 and +1
    with pytest.raises(linear.LinearError):
        linear.measured_gain([1e-12, -2e-12], [1, 0])
    with pytest.raises(linear.LinearError):
        linear.measured_gain([0.0, 0.0], [1, -1])
    for batches in (1, 3, True):
        with pytest.raises(linear.LinearError):
            linear.gain_spread([1e-12, -2e-12, 3e-12, 1e-12], [1, -1, 1, 1], batches)


def test_closed_form_reduces_to_each_limit():
    # Without reference noise 2/pi / K^2 = sigma_0 / K, and with reference noise alone K = sqrt(2/pi) / sigma_ref
    assert linear.closed_form_gain(1e-3, 0.0) == pytest.approx(2 / math.pi / 1e-3)
    assert linear.closed_form_gain(1e-12, 1e-3) == pytest.approx(math.sqrt(2 / math.pi) / 1e-3, rel=1e-6)
    for sigma_0, sigma_ref in ((1e-3, 1e-3), (1e-4, 3e-3)):
        gain = linear.closed_form_gain(sigma_0, sigma_ref)
        assert 2 / math.pi / gain ** 2 == pytest.approx(sigma_0 / gain + sigma_ref ** 2, rel=1e-9)


# JITTER INTEGRAL
def test_integral_of_a_20_db_per_decade_spectrum():
    # S = A / f^2 integrates to A (1/f1 - 1/f2), exactly for a power law between few points
    a = 1e-18
    f = np.array([1e3, 1e5, 1e6, 1e8])
    found = linear.integrate(f, a / f ** 2, 10e3, 50e6)
    assert found == pytest.approx(a * (1 / 10e3 - 1 / 50e6), rel=1e-9)
    flat = linear.integrate(f, np.full(4, 2.0), 10e3, 50e6)
    assert flat == pytest.approx(2.0 * (50e6 - 10e3), rel=1e-9)
    inverse = linear.integrate(f, 3.0 / f, 10e3, 50e6)
    assert inverse == pytest.approx(3.0 * math.log(50e6 / 10e3), rel=1e-9)


def test_integral_refuses_a_bad_spectrum():
    f = np.array([1e3, 1e5, 1e8])
    with pytest.raises(linear.LinearError):
        linear.integrate(f, np.array([1.0, -1.0, 1.0]), 1e4, 1e6)
    with pytest.raises(linear.LinearError):
        linear.integrate(f[::-1], np.ones(3), 1e4, 1e6)
    with pytest.raises(linear.LinearError):
        linear.integrate(f, np.ones(3), 1e2, 1e6)
    with pytest.raises(linear.LinearError):
        linear.integrate(f, np.array([1.0, float("nan"), 1.0]), 1e4, 1e6)
    with pytest.raises(linear.LinearError):
        linear.integrate([], [], 1e4, 1e6)
    with pytest.raises(linear.LinearError):
        linear.integrate(f, np.ones(3), 1e6, 1e4)
    with pytest.raises(linear.LinearError):
        linear.integrate(f, np.ones(3), 1e4, float("nan"))


# LOOPS WITH CLOSED FORMS
PERIOD = 1e-8


def proportional_loop(product, delay=1, **noise):
    """A loop whose detector gain of 1/s gives L = product z^-(D-1) / (z - 1)."""
    return linear.Loop(PERIOD, product, 0.0, 1.0, delay=delay, **noise)


@pytest.mark.parametrize("product", [0.1, 0.4, 1.2])
@pytest.mark.parametrize("delay", [1, 2, 3])
def test_margin_and_crossover_of_a_first_order_loop(product, delay):
    # |L| = k / (2 sin(w T / 2)) crosses unity at w T = 2 asin(k / 2), where the phase is
    # -90 deg - (D - 1/2) w T, so every further cycle of latency costs w T more
    model = proportional_loop(product, delay)
    crossing = 2 * math.asin(product / 2)
    margin, crossover = model.margin(1.0)
    assert crossover == pytest.approx(crossing / (2 * math.pi * PERIOD), rel=1e-6)
    assert margin == pytest.approx(90 - math.degrees((delay - 0.5) * crossing), abs=1e-6)
    assert model.bandwidth(1.0) == pytest.approx(product / (2 * math.pi * PERIOD), rel=1e-12)


@pytest.mark.parametrize("product", [0.1, 0.5, 0.8])
def test_closed_loop_bandwidth_of_a_first_order_loop(product):
    # T = k / (z - 1 + k) is at half power where cos(w T) = (1 + (1 - k)^2 - 2 k^2) / (2 (1 - k))
    model = proportional_loop(product)
    pole = 1 - product
    half_power = math.acos((1 + pole ** 2 - 2 * product ** 2) / (2 * pole)) / (2 * math.pi * PERIOD)
    assert model.closed_loop_bandwidth(1.0) == pytest.approx(half_power, rel=1e-6)
    assert model.gain_limit() == pytest.approx(2 / product, rel=1e-9)


def test_doubling_the_gain_of_a_first_order_loop():
    single, double = proportional_loop(0.1), proportional_loop(0.2)
    assert double.margin(1.0)[1] / single.margin(1.0)[1] == pytest.approx(math.asin(0.1) / math.asin(0.05), rel=1e-6)
    assert double.bandwidth(1.0) == pytest.approx(2 * single.bandwidth(1.0), rel=1e-12)
    assert double.closed_loop_bandwidth(1.0) > 2 * single.closed_loop_bandwidth(1.0)
    # Doubling the detector gain is the same loop
    assert single.margin(2.0) == pytest.approx(double.margin(1.0), rel=1e-9)


def test_open_loop_is_equation_3_27_with_the_settling():
    model = linear.Loop(PERIOD, 0.19, 0.012, 4.4e-12, delay=2, settling=0.07)
    gain = 2.8e11
    f = np.geomspace(1e3, 0.5 / PERIOD, 50)
    z1 = np.exp(-2j * np.pi * f * PERIOD)
    equation = (gain * (0.19 + 0.012 / (1 - z1)) * 4.4e-12 * z1 ** 2 * (0.93 + 0.07 * z1) / (1 - z1))
    # The polynomials lose (2 pi f T)^2 of their precision near the double pole at z = 1
    found = linear.response(model.open_loop(gain), f)
    assert np.allclose(found, equation, rtol=1e-6, atol=0)
    sensitivity = linear.response(model.sensitivity(gain), f)
    complementary = linear.response(model.complementary(gain), f)
    assert np.allclose(sensitivity, 1 / (1 + equation), rtol=1e-6, atol=0)
    assert np.allclose(complementary, equation / (1 + equation), rtol=1e-6, atol=0)


def test_noise_of_a_first_order_loop_by_source():
    # With T = k / (z - 1 + k) the sums of squares of the responses are k / (2 - k) through T
    # and 2 / (2 - k) through S = 1 - T, so white reference jitter sigma leaves sigma^2 k / (2 - k)
    # and a white shaper step s leaves s^2 2 / (2 - k) over the whole band
    product, sigma, shaper = 0.5, 1e-12, 0.3
    model = proportional_loop(product, reference=sigma, shaper=shaper)
    found = model.jitter(1.0, 1.0, 0.5 / PERIOD)
    assert found["reference"] == pytest.approx(sigma * math.sqrt(product / (2 - product)), rel=1e-4)
    assert found["shaper"] == pytest.approx(shaper * math.sqrt(2 / (2 - product)), rel=1e-4)
    assert set(found) == {"detector", "shaper", "reference"}


def test_white_oscillator_noise_above_the_bandwidth_passes_whole():
    # Two flat sources of unequal size, far above a 1.6 kHz loop, keep their own names and sizes
    f = np.array([1e3, 1e10])
    ring, dac = 4e-30, 1e-30
    model = proportional_loop(1e-4, sources={"ring": (f, np.full(2, ring)), "dac": (f, np.full(2, dac))})
    found = model.jitter(1.0, 1e6, 50e6)
    assert found["ring"] == pytest.approx(math.sqrt(ring * 49e6), rel=1e-3)
    assert found["dac"] == pytest.approx(math.sqrt(dac * 49e6), rel=1e-3)


def test_solved_gain_of_a_first_order_loop_with_quantisation_alone():
    # sigma^2 = (1 - 2/pi) / K^2 * k / (2 - k) with K = sqrt(2/pi) / sigma and k = K Kp step
    # has the one root k = 4 / pi
    step = 1e-12
    model = linear.Loop(PERIOD, 1.0, 0.0, step, delay=1)
    sigma, gain = model.solve()
    assert gain * step == pytest.approx(4 / math.pi, rel=1e-4)
    assert gain == pytest.approx(linear.detector_gain(sigma), rel=1e-12)


def test_a_loop_past_its_limits_gives_no_figure():
    # Beyond k = 2 the loop gain stays above unity up to half the rate, and at k = 1 the closed loop
    # is still at unity there
    with pytest.raises(linear.LinearError):
        proportional_loop(3.0).margin(1.0)
    with pytest.raises(linear.LinearError):
        proportional_loop(1.0).closed_loop_bandwidth(1.0)
    assert not proportional_loop(3.0).stable(1.0)


def test_a_garbled_loop_is_refused():
    f = np.array([1e3, 1e6, 1e9])
    good = dict(period=PERIOD, proportional=0.19, integral=0.012, code_step=4.4e-12)
    for name, bad in (("period", 0.0), ("period", -PERIOD), ("code_step", float("nan")), ("proportional", -0.19),
                      ("integral", float("inf")), ("reference", -1e-12), ("shaper", float("nan")), ("delay", 0),
                      ("delay", 2.0), ("settling", 1.5), ("settling", -0.1)):
        with pytest.raises(linear.LinearError):
            linear.Loop(**dict(good, **{name: bad}))
    with pytest.raises(linear.LinearError):
        linear.Loop(**dict(good, proportional=0.0, integral=0.0))
    for frequency, density in ((f, np.array([1.0, float("nan"), 1.0])), (f, -np.ones(3)), (f[::-1], np.ones(3)),
                               (f, np.ones(2)), (np.array([]), np.array([]))):
        with pytest.raises(linear.LinearError):
            linear.Loop(**good, sources={"ring": (frequency, density)})
    model = linear.Loop(**good, sources={"ring": (f, np.ones(3) * 1e-30)})
    for gain in (0.0, -2.8e11, float("nan")):
        with pytest.raises(linear.LinearError):
            model.margin(gain)
    for low, high in ((1e4, 1e8), (0.0, 1e6), (1e6, 1e4), (1e4, float("nan"))):
        with pytest.raises(linear.LinearError):
            model.jitter(2.8e11, low, high)


# LOOP AGAINST THE TIME-DOMAIN MODEL'S LINEARISATION
def test_margin_and_bandwidth_agree_with_linear_loop_at_d_2():
    parameters = lm.Parameters(kdco=0.43e6, settling=0.9e-9)
    sigma = 5e-12
    reference = lm.linear_loop(parameters, sigma)
    model = linear.from_parameters(parameters, delay=2)
    gain = linear.detector_gain(sigma)
    margin, crossover = model.margin(gain)
    assert model.bandwidth(gain) == pytest.approx(reference.bandwidth, rel=1e-9)
    assert margin == pytest.approx(reference.phase_margin, abs=0.2)
    assert crossover == pytest.approx(reference.crossover, rel=0.01)


# Gains at which the review worked its cases, 0.375 and 0.0117 code
REVIEW_GAINS = {"gain_p": 1536, "gain_i": 48}


def test_a_later_decision_lowers_the_margin():
    parameters = lm.Parameters(kdco=0.43e6, settling=0.9e-9, **REVIEW_GAINS)
    gain = linear.detector_gain(5e-12)
    two, crossover = linear.from_parameters(parameters, delay=2).margin(gain)
    three, later = linear.from_parameters(parameters, delay=3).margin(gain)
    assert three < two - 10
    # At a fixed detector gain the extra cycle leaves the magnitude alone, so it costs
    # exactly its phase at the same crossover
    assert later == pytest.approx(crossover, rel=1e-6)
    assert two - three == pytest.approx(360 * crossover * lm.REF_PERIOD, rel=1e-4)
    settled = linear.from_parameters(lm.Parameters(kdco=0.43e6, settling=0.0, **REVIEW_GAINS), delay=2).margin(gain)[0]
    assert settled > two


def bandwidth_ratio(phase_noise_dbc):
    f = np.array([1e3, 1e10])
    timing = 10 ** (phase_noise_dbc / 10) * (1e6 / 1e9) ** 2 / (2 * math.pi ** 2) / f ** 2
    base = lm.Parameters(kdco=0.43e6, settling=0.9e-9, **REVIEW_GAINS)
    double = lm.Parameters(kdco=0.43e6, settling=0.9e-9, gain_p=2 * base.gain_p, gain_i=2 * base.gain_i)
    found = []
    for parameters in (base, double):
        model = linear.from_parameters(parameters, sources={"ring": (f, timing)}, shaper=0.29)
        found.append(model.bandwidth(model.solve()[1]))
    return found[1] / found[0]


def test_doubling_the_gains_moves_the_bandwidth_as_equation_3_23_predicts():
    # Design review case 3. Where ring noise sets the detector's error (-85 dBc/Hz at
    # 1 MHz) the bandwidth goes nearly with the square of the gains; where quantisation
    # sets it (-110 dBc/Hz) it hardly moves.
    assert 2 <= bandwidth_ratio(-85) <= 4
    assert 0.8 <= bandwidth_ratio(-110) <= 1.3


def test_solved_error_agrees_with_its_own_gain():
    noise = {"ring": (np.array([1e3, 1e10]), 1e-24 / np.array([1e3, 1e10]) ** 2)}
    model = linear.from_parameters(lm.Parameters(kdco=0.43e6), sources=noise, shaper=0.29, reference=0.5e-12)
    sigma, gain = model.solve()
    assert gain == pytest.approx(linear.detector_gain(sigma))
    assert math.sqrt(model.error_variance(gain)) == pytest.approx(sigma, rel=1e-6)


# DISTURBANCE OF THE TIME-DOMAIN RUN
def test_disturbance_of_a_white_walk_is_white_with_its_variance():
    # A walk of sigma a cycle is A / f^2 with sigma^2 = 2 pi^2 A T; the 20 folds leave it 1 % low
    sigma, period = 1.2e-12, 1e-8
    f = np.array([1e3, 1e10])
    model = linear.Loop(period, 0.1, 0.01, 1e-15, oscillator=(f, sigma ** 2 / (2 * math.pi ** 2 * period) / f ** 2))
    steps = model.disturbance(1 << 16, 3)
    assert np.std(steps) == pytest.approx(sigma, rel=0.02)
    # One-sided, a white step of sigma is 2 sigma^2 T flat up to half the rate
    f, density = scipy.signal.welch(steps, fs=1 / period, nperseg=1 << 10)
    assert np.mean(density[1:-1]) == pytest.approx(2 * sigma ** 2 * period, rel=0.03)
    assert np.mean(density[1:100]) == pytest.approx(np.mean(density[-100:-1]), rel=0.1)
    assert abs(np.corrcoef(steps[1:], steps[:-1])[0, 1]) < 0.02
    assert np.array_equal(steps, model.disturbance(1 << 16, 3))
    assert not np.array_equal(steps, model.disturbance(1 << 16, 4))


def test_disturbance_of_reference_jitter_is_its_first_difference():
    model = linear.Loop(1e-8, 0.1, 0.01, 1e-15, reference=0.5e-12)
    steps = model.disturbance(1 << 16, 3)
    assert np.std(steps) == pytest.approx(math.sqrt(2) * 0.5e-12, rel=0.02)
    assert np.corrcoef(steps[1:], steps[:-1])[0, 1] == pytest.approx(-0.5, abs=0.02)
    assert abs(np.sum(steps)) < 1e-11


def test_disturbance_of_a_flicker_spectrum_keeps_its_shape():
    # Timing noise falling at 30 dB a decade gives steps whose density falls at 10 dB a decade
    period = 1e-8
    f = np.array([1e2, 1e10])
    model = linear.Loop(period, 0.1, 0.01, 1e-15, oscillator=(f, 1e-20 / f ** 3))
    steps = model.disturbance(1 << 16, 1)
    f, density = scipy.signal.welch(steps, fs=1 / period, nperseg=1 << 12)
    low = np.mean(density[(f >= 0.1e6) & (f < 0.2e6)])
    high = np.mean(density[(f >= 1e6) & (f < 2e6)])
    assert 10 * np.log10(low / high) == pytest.approx(10, abs=1.0)


def test_disturbance_refuses_too_few_cycles():
    model = linear.Loop(1e-8, 0.1, 0.01, 1e-15, reference=0.5e-12)
    for cycles in (8, 1e5, True):
        with pytest.raises(linear.LinearError):
            model.disturbance(cycles, 1)


def test_stability_limit_of_a_proportional_loop():
    # 1 + g z^-D / (1 - z^-1) = 0 meets the unit circle at g = 2 sin(pi / (2 (2D - 1)));
    # equation 3.29's pi / (2D) lies below it, on the safe side.
    for delay in (1, 2, 3, 4):
        limit = 2 * math.sin(math.pi / (2 * (2 * delay - 1)))
        model = linear.Loop(1e-8, 1.0, 0.0, 1.0, delay=delay)
        assert model.stable(0.98 * limit)
        assert not model.stable(1.02 * limit)
        assert model.gain_limit() == pytest.approx(limit, rel=1e-9)
        assert math.pi / (2 * delay) < limit


# A PUBLISHED LOOP
def test_case_3_jitter_parameter_and_latency():
    # Mixed-Signal Circuit Design Driven by Analysis (UCLA thesis), section 3.7.3, case 3: T_ref 3.6 ns,
    # N 40, K_P = beta K_V = 2 pi 10 MHz/V, K_W 1.3e3 rad^2 Hz, V_FS 0.5 V, reference
    # noise 3e-3 rad. The text gives the jitter parameter as 0.52e-3 to 0.54e-3 rad, a
    # loop without peaking at the least delay, and one driven towards instability by two
    # more cycles of delay.
    published = linear.ThesisLoop(period=3.6e-9, ratio=40, beta=1.0, alpha=1 / 512,
                                  vco_gain=2 * math.pi * 10e6 * 0.5, noise_index=1.3e3, reference_noise=3e-3)
    assert 0.52e-3 <= published.sigma_0 <= 0.54e-3
    gain = published.closed_form_gain()
    radians = 2 * math.pi / published.period
    f = np.geomspace(1e5, 0.5 / published.period, 4000)

    published.delay = 1
    model = published.loop()
    loop_gain = linear.response(model.open_loop(gain * radians), f)
    assert model.stable(gain * radians)
    assert np.max(np.abs(loop_gain / (1 + loop_gain))) < 10 ** (1 / 20)
    assert model.bandwidth(gain * radians) == pytest.approx(published.bandwidth(gain), rel=1e-9)

    # Equation 3.29 and the sampled loop agree that D = 3 is past the limit
    published.delay = 3
    loop_product = gain * published.beta * published.vco_gain * published.period / published.ratio
    assert loop_product > math.pi / (2 * 3)
    assert not published.loop().stable(gain * radians)
