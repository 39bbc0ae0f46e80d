import math

import pytest

from arlem import fit
from arlem.report import MeasurementError

TRUE = {
    "kin": 6.6e5, "kin2": 1.3e3, "kin3": -1.1e3, "charge": 0.26, "err": (-400.0, 30.0, 0.0, -50.0),
    "charge_square": 1.5e-4, "charge_x1": -8e-4, "kin_x1x1": 3000.0, "kin2_x1": -300.0,
    "sym": (2e-4, 1e-4, -3e-4), "asym": (1e-4, -2e-4, 5e-5, 1e-4), "push4": 0.0, "push5": 0.0, "c1": 6e-12, "gbw": 8e7, "beta": 0.85, "slew": 3.5e6,
    "w2": 1.5e6, "cubic": -0.1, "rz": 0.95, "tzero": 8e-9, "gain_db": 40.0, "threshold": -1.25e-4,
    "noise_uv": 28.9,
}


def poly(coefficients, x, first=0):
    return sum(c * x ** (k + first) for k, c in enumerate(coefficients))


def dump_line(vin, bit, nodac, x1start, p, scale=1.0):
    # x1end enters through the window's middle, so iterate to the fixed point
    x1end = x1start
    for _ in range(60):
        middle = (x1start + x1end) / 2
        drive = p["kin"] * vin + p["kin2"] * vin ** 2 + p["kin3"] * vin ** 3
        drive += middle * (p["kin_x1x1"] * middle * vin + p["kin2_x1"] * vin ** 2)
        change = (drive + poly(p["err"], middle)) * fit.WINDOW
        if not nodac:
            sign = 1.0 if bit == 0 else -1.0
            charge = p["charge"] + p["charge_square"] * vin ** 2 + p["charge_x1"] * middle * vin
            change += sign * (charge + poly(p["sym"], middle, 1)) + poly(p["asym"], middle)
            change += sign * p["push4"] * (sign * middle) ** 4 + sign * p["push5"] * (sign * middle) ** 5
        x1end = x1start + scale * change
    return f"fit_dump vin={vin} bit={bit} nodac={nodac} x1start={x1start!r} x1end={x1end!r}"


def step_lines(p):
    # the model's linear ota: x1 = j (t - tau (1 - exp(-t/tau))), vg = j / gbw (1 - exp(-t/tau))
    tau = 1 / (p["beta"] * p["gbw"])
    lines = []
    for current in (0.5e-6, 5e-6, 20e-6):
        rate = min(2 * current / p["c1"], p["slew"])
        fields = [f"istep={current!r} x1b=0.001 vgb=-1e-5"]
        for time_ns in (120, 200):
            t = time_ns * 1e-9
            x1 = 0.001 + rate * (t - tau * (1 - math.exp(-t / tau)))
            fields.append(f"x1t{time_ns}={x1!r}")
        vg = -1e-5 + rate / p["gbw"] * (1 - math.exp(-200e-9 / tau))
        fields.append(f"vgt200={vg!r}")
        lines.append("fit_step " + " ".join(fields))
    return lines


HELD = ((-0.7, 0, -0.3), (-0.35, 1, -0.3), (0.35, 0, -0.3), (0.7, 1, -0.3),
        (-0.7, 0, 0.3), (-0.35, 1, 0.3), (0.35, 0, 0.3), (0.7, 1, 0.3))


def frontend_lines(p, scale=1.0, inputs=(-0.7, -0.525, -0.35, -0.175, 0.175, 0.35, 0.525, 0.7), held=HELD):
    lines = []
    # the state sweep drives x1 outward from 0.35 V at most, as the deck does
    for bit, sense in ((0, 1), (1, -1)):
        for x in (-0.6, -0.4, -0.2, 0.0, 0.2, 0.35):
            lines.append(dump_line(0.0, bit, 0, sense * x, p, scale))
        for vin in inputs:
            lines.append(dump_line(vin, bit, 0, 0.0, p, scale))
    for vin, bit, x in held:
        lines.append(dump_line(vin, bit, 0, x, p, scale))
    for x in (-0.6, -0.3, 0.0, 0.3, 0.6):
        lines.append(dump_line(0.0, 0, 1, x, p, scale))
    return lines + step_lines(p)


def gmc_lines(p):
    gain = 10 ** (p["gain_db"] / 20)
    leak = p["w2"] / gain
    lines, y, previous = [], 0.0, 0.0
    for x in (0.05, -0.05, 0.2, -0.2, 0.4, -0.4):
        g = x * (1 + p["cubic"] * x * x)
        # integrate the ramp with its leak in small steps
        vc2 = y - p["rz"] * previous * (1 + p["cubic"] * previous ** 2)
        samples, t, dt, branch = {}, 0.0, 1e-10, p["rz"] * previous * (1 + p["cubic"] * previous ** 2)
        while t < 190e-9 + dt / 2:
            branch += (p["rz"] * g - branch) * (1 - math.exp(-dt / p["tzero"]))
            vc2 += (p["w2"] * g - leak * (vc2 + branch)) * dt
            t += dt
            for mark in (10e-9, 100e-9, 190e-9):
                if abs(t - mark) < dt / 2:
                    samples[mark] = vc2 + branch
        lines.append(f"fit_gmc x1={x} ybefore={y!r} y10={samples[10e-9]!r} y100={samples[100e-9]!r} "
                     f"y190={samples[190e-9]!r}")
        y = samples[190e-9] + p["w2"] * g * 10e-9
        previous = x
    lines.append("fit_gmc_swing early=1.28 high=1.29")
    return lines


def comparator_lines(p, sense=1):
    # the fit deck reads the bit high above the threshold, the first strobe from the latch's power-up
    lines = []
    lines.append("fit_comparator vdd=1.8 step=125e-6 first=-4e-3")
    for n in range(64):
        high = sense * (-4e-3 + 125e-6 * (n + 0.5) - p["threshold"]) > 0 or n == 0
        lines.append(f"fit_strobe n={n} q={1.8 if high else 0.0}")
    return lines


def fitted(p, scale=1.0):
    return fit.fit(frontend_lines(p, scale), gmc_lines(p), comparator_lines(p), [f"dc_gain_db = {p['gain_db']}"],
                   [f"input_uvrms = {p['noise_uv']}"])


def test_known_answer():
    p = fitted(TRUE)
    assert p["kin"] == pytest.approx(TRUE["kin"], rel=1e-6)
    assert p["kin2"] == pytest.approx(TRUE["kin2"], rel=1e-4)
    assert p["kin3"] == pytest.approx(TRUE["kin3"], rel=1e-4)
    assert p["input_span"] == 0.7
    assert p["charge_square"] == pytest.approx(TRUE["charge_square"], rel=1e-4)
    assert p["charge_x1"] == pytest.approx(TRUE["charge_x1"], rel=1e-4)
    assert p["kin_x1x1"] == pytest.approx(TRUE["kin_x1x1"], rel=1e-3)
    assert p["kin2_x1"] == pytest.approx(TRUE["kin2_x1"], rel=1e-3)
    assert p["fit_residual_uv"] < 1e-3
    assert p["fit_residual_linear_uv"] > 10
    for name in fit.CROSS_TERMS:
        assert p[f"fit_residual_without_{name}_uv"] > 0.1
    assert p["charge"] == pytest.approx(TRUE["charge"], rel=1e-6)
    for k in range(4):
        assert p[f"err{k}"] == pytest.approx(TRUE["err"][k], abs=1e-3)
        assert p[f"asym{k}"] == pytest.approx(TRUE["asym"][k], abs=1e-8)
    for k in range(1, 4):
        assert p[f"sym{k}"] == pytest.approx(TRUE["sym"][k - 1], abs=1e-8)
    # the step is read 200 ns after its edge, about nine of the model's time constants
    assert p["gbw"] == pytest.approx(TRUE["gbw"], rel=1e-3)
    assert p["beta"] == pytest.approx(TRUE["beta"], rel=1e-3)
    assert p["slew"] == pytest.approx(TRUE["slew"], rel=1e-3)
    assert p["c1_pf"] == pytest.approx(6.0, rel=1e-3)
    assert p["w2"] == pytest.approx(TRUE["w2"], rel=2e-3)
    assert p["cubic"] == pytest.approx(TRUE["cubic"], rel=2e-2)
    assert p["rz"] == pytest.approx(TRUE["rz"], rel=2e-2)
    assert p["tzero"] == pytest.approx(TRUE["tzero"], rel=5e-2)
    assert p["leak"] == pytest.approx(TRUE["w2"] / 100, rel=2e-3)
    assert p["knee"] == pytest.approx(math.sqrt(1 / (3 * 0.1)), rel=2e-2)
    assert p["ylimit"] == 1.29
    assert p["span"] == pytest.approx(0.35 + 0.13, abs=0.02)
    assert p["threshold"] == pytest.approx(TRUE["threshold"], abs=1e-12)
    assert p["full_scale"] == pytest.approx(0.26 / (6.6e5 * fit.PERIOD), rel=1e-6)
    # 28.9 uV in 10 kHz of a 2.56 MHz rate is 28.9 uV times sqrt(128)
    assert p["sigma"] == pytest.approx(28.9e-6 * math.sqrt(128), rel=1e-9)


UNCROSSED = dict(TRUE, charge_square=0.0, charge_x1=0.0, kin_x1x1=0.0, kin2_x1=0.0)


def uncrossed(p):
    # charge terms in V, rate terms in V/s, against 0.26 V and 6.6e5 V/s per V
    return (abs(p["charge_square"]) < 1e-12 and abs(p["charge_x1"]) < 1e-12 and abs(p["kin_x1x1"]) < 1e-3
            and abs(p["kin2_x1"]) < 1e-3)


def test_a_linear_input_gets_no_square_or_cube():
    p = fitted(dict(UNCROSSED, kin2=0.0, kin3=0.0))
    assert abs(p["kin2"]) < 1e-6 * TRUE["kin"] and abs(p["kin3"]) < 1e-6 * TRUE["kin"]
    assert p["fit_residual_linear_uv"] == pytest.approx(p["fit_residual_uv"], abs=1e-3)


def test_the_bit_times_the_input_square_is_recovered():
    alone = dict(UNCROSSED, charge_square=2e-4)
    p = fitted(alone)
    assert p["charge_square"] == pytest.approx(2e-4, rel=1e-4)
    assert abs(p["charge_x1"]) < 1e-12 and abs(p["kin_x1x1"]) < 1e-3 and abs(p["kin2_x1"]) < 1e-3
    assert p["kin3"] == pytest.approx(TRUE["kin3"], rel=1e-4)
    assert p["fit_residual_uv"] < 1e-3
    # the push terms take up a little of it, because the input sweep's x1 follows the input
    assert p["fit_residual_without_charge_square_uv"] > 1
    assert p["fit_residual_uncrossed_uv"] > 10


PUSHED = dict(TRUE, push4=-0.02, push5=-0.03)


def test_the_push_toward_the_rail_is_recovered():
    p = fitted(PUSHED)
    assert p["push4"] == pytest.approx(-0.02, rel=1e-4)
    assert p["push5"] == pytest.approx(-0.03, rel=1e-4)
    for name in ("kin", "kin2", "kin3", "charge", "charge_square", "charge_x1"):
        assert p[name] == pytest.approx(TRUE[name], rel=1e-3)
    for k in range(1, 4):
        assert p[f"sym{k}"] == pytest.approx(TRUE["sym"][k - 1], abs=1e-7)
    assert p["fit_residual_uv"] < 1e-3
    assert p["fit_residual_unpushed_uv"] > 10


def test_no_push_gets_none():
    p = fitted(TRUE)
    assert abs(p["push4"]) < 1e-9 and abs(p["push5"]) < 1e-9
    assert p["fit_residual_unpushed_uv"] == pytest.approx(p["fit_residual_uv"], abs=1e-3)


def test_no_cross_term_gets_none():
    p = fitted(UNCROSSED)
    assert uncrossed(p)
    assert p["fit_residual_uncrossed_uv"] == pytest.approx(p["fit_residual_uv"], abs=1e-3)


def test_x1_times_the_input_square_is_not_taken_for_the_bit():
    # from zero x1 the input sweep's middle of x1 follows the bit, so x1 times the input's square looks like the bit's
    p = fitted(dict(UNCROSSED, kin2_x1=2000.0))
    assert p["kin2_x1"] == pytest.approx(2000.0, rel=1e-3)
    assert abs(p["charge_square"]) < 1e-12 and abs(p["charge_x1"]) < 1e-12 and abs(p["kin_x1x1"]) < 1e-3


def test_a_bow_in_x1_stays_with_x1():
    # the input sweep moves x1 along with the input, so a cube of x1 in the dump must not leak into the input's
    bowed = dict(UNCROSSED, kin2=0.0, kin3=0.0, asym=(1e-4, -2e-4, 5e-4, 3e-3), sym=(2e-4, 1e-3, -3e-3))
    p = fitted(bowed)
    assert abs(p["kin2"]) < 1e-6 * TRUE["kin"] and abs(p["kin3"]) < 1e-6 * TRUE["kin"]
    assert uncrossed(p)
    assert p["asym3"] == pytest.approx(3e-3, abs=1e-8)
    assert p["sym3"] == pytest.approx(-3e-3, abs=1e-8)


def test_an_input_sweep_from_zero_x1_alone_fails():
    lines = frontend_lines(TRUE, held=HELD[:4])
    with pytest.raises(fit.FitError, match="cross terms"):
        fit.fit(lines, gmc_lines(TRUE), comparator_lines(TRUE), ["dc_gain_db = 40"], ["input_uvrms = 28.9"])
    lines = frontend_lines(TRUE, held=())
    with pytest.raises(fit.FitError, match="cross terms"):
        fit.fit(lines, gmc_lines(TRUE), comparator_lines(TRUE), ["dc_gain_db = 40"], ["input_uvrms = 28.9"])


def test_too_few_input_levels_for_a_cubic_fail():
    lines = frontend_lines(TRUE, inputs=(-0.7, -0.35, 0.35, 0.7))
    with pytest.raises(fit.FitError, match="input's cubic"):
        fit.fit(lines, gmc_lines(TRUE), comparator_lines(TRUE), ["dc_gain_db = 40"], ["input_uvrms = 28.9"])


def test_twice_the_charge_and_input_rate_keep_full_scale():
    doubled = dict(TRUE, kin=2 * TRUE["kin"], charge=2 * TRUE["charge"])
    base, twice = fitted(TRUE), fitted(doubled)
    assert twice["kin"] == pytest.approx(2 * base["kin"], rel=1e-6)
    assert twice["charge"] == pytest.approx(2 * base["charge"], rel=1e-6)
    assert twice["full_scale"] == pytest.approx(base["full_scale"], rel=1e-6)


def test_half_the_capacitor_doubles_gm_per_volt_of_x1():
    halved = dict(TRUE, c1=TRUE["c1"] / 2)
    assert fitted(halved)["c1_pf"] == pytest.approx(3.0, rel=1e-3)


def test_missing_records_fail():
    lines = [line for line in frontend_lines(TRUE) if "nodac=1" not in line]
    with pytest.raises(fit.FitError, match="no dump"):
        fit.fit(lines, gmc_lines(TRUE), comparator_lines(TRUE), ["dc_gain_db = 40"], ["input_uvrms = 28.9"])
    with pytest.raises(fit.FitError, match="input_uvrms"):
        fit.fit(frontend_lines(TRUE), gmc_lines(TRUE), comparator_lines(TRUE), ["dc_gain_db = 40"], [])
    lines = [line for line in comparator_lines(TRUE) if not line.startswith("fit_comparator")]
    with pytest.raises(fit.FitError, match="fit_comparator"):
        fit.fit(frontend_lines(TRUE), gmc_lines(TRUE), lines, ["dc_gain_db = 40"], ["input_uvrms = 28.9"])
    lines = [line for line in comparator_lines(TRUE) if not line.startswith("fit_strobe n=7 ")]
    with pytest.raises(fit.FitError, match="numbered"):
        fit.fit(frontend_lines(TRUE), gmc_lines(TRUE), lines, ["dc_gain_db = 40"], ["input_uvrms = 28.9"])
    lines = [line.replace(" vgt200=", " vgt2000=") for line in frontend_lines(TRUE)]
    with pytest.raises(fit.FitError, match="lacks vgt200"):
        fit.fit(lines, gmc_lines(TRUE), comparator_lines(TRUE), ["dc_gain_db = 40"], ["input_uvrms = 28.9"])


def test_garbled_records_fail():
    lines = frontend_lines(TRUE)
    lines[3] = lines[3].replace("x1end=", "x1end=nan")
    with pytest.raises(MeasurementError):
        fit.fit(lines, gmc_lines(TRUE), comparator_lines(TRUE), ["dc_gain_db = 40"], ["input_uvrms = 28.9"])
    lines = frontend_lines(TRUE)
    lines[0] = lines[0].replace("bit=0", "bit=")
    with pytest.raises(MeasurementError):
        fit.fit(lines, gmc_lines(TRUE), comparator_lines(TRUE), ["dc_gain_db = 40"], ["input_uvrms = 28.9"])
    with pytest.raises(MeasurementError):
        fit.fit(frontend_lines(TRUE), gmc_lines(TRUE), comparator_lines(TRUE), ["dc_gain_db = 40", "dc_gain_db = 41"],
                ["input_uvrms = 28.9"])


def test_a_dac_that_adds_with_a_high_bit_is_refused():
    reversed_dac = dict(TRUE, charge=-TRUE["charge"])
    with pytest.raises(fit.FitError, match="positive"):
        fitted(reversed_dac)


def test_a_gm_c_output_still_moving_is_refused():
    lines = [line.replace("early=1.28", "early=1.10") for line in gmc_lines(TRUE)]
    with pytest.raises(fit.FitError, match="swing"):
        fit.fit(frontend_lines(TRUE), lines, comparator_lines(TRUE), ["dc_gain_db = 40"], ["input_uvrms = 28.9"])


def test_a_stray_decision_does_not_move_the_threshold():
    lines = comparator_lines(TRUE)
    assert "q=1.8" in lines[-10]
    lines[-10] = lines[-10].replace("q=1.8", "q=0.0")
    p = fit.fit(frontend_lines(TRUE), gmc_lines(TRUE), lines, ["dc_gain_db = 40"], ["input_uvrms = 28.9"])
    assert p["threshold"] == pytest.approx(TRUE["threshold"], abs=1e-12)
    assert p["comparator_errors"] == 1


def test_a_comparator_of_the_opposite_sense_shows_in_its_errors():
    p = fit.comparator(comparator_lines(TRUE))
    assert p["comparator_errors"] == 0
    p = fit.comparator(comparator_lines(TRUE, sense=-1))
    assert p["comparator_errors"] >= 25
