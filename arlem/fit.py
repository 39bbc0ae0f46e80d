"""Parameters of the real-number model from the block runs of one corner.

The dump runs of model/fit_frontend.sp hold one period of dac packets with a fixed bit from a held
x1 and input. Each window of WINDOW seconds is read as

    dx1 = (kin vin + kin2 vin^2 + kin3 vin^3 + xm (kin_x1x1 xm vin + kin2_x1 vin^2)) WINDOW + err(xm) WINDOW
          + s (charge + charge_square vin^2 + charge_x1 xm vin + sym(xm) + push4 xm^4) + asym(xm) + push5 xm^5

with s = +1 for a low bit and -1 for a high one, and xm the middle of x1 over the window. The push
terms are s (push4 (s xm)^4 + push5 (s xm)^5): each packet drives one OTA output toward its low side
by s xm, and loses more charge the further it is pushed. err comes from the runs with no dump, the
rest from a least-squares solve over all dump runs, so an error that follows x1 is fitted against x1
and one that follows the input against the input. The runs from x1 held away from zero with an input
keep the bit times the input's square apart from x1 times it, and give the input's gain against x1
and the bit. The same solve with each input term, or the push terms, left out gives the residual that
they take out.
"""
import math

import numpy as np

from arlem.report import MeasurementError, parse_number, records

PERIOD = 390.625e-9
# x1 read from 195 to 700 ns in model/fit_frontend.sp
WINDOW = 505e-9
TAU = 15e-9
DEGREE = 3
INPUT_DEGREE = 3
RATE = 1 / PERIOD
BAND = 10e3
STEP_KEYS = ("istep", "x1b", "vgb", "x1t120", "x1t200", "vgt200")
DUMP_KEYS = ("vin", "bit", "nodac", "x1start", "x1end")
CROSS_TERMS = ("charge_square", "charge_x1", "kin_x1x1", "kin2_x1")
HELD_STATE = 0.1
GMC_KEYS = ("x1", "ybefore", "y10", "y100", "y190")
COMPARATOR_SKIP = 4
ZERO_FLOOR = 1e-9
SWING_CREEP = 0.03
LINEAR_KNEE = 1e3


class FitError(MeasurementError):
    """The block runs do not support a model parameter."""


def numbers(lines, tag, keys):
    rows = []
    for fields in records(lines, tag):
        missing = [key for key in keys if key not in fields]
        if missing:
            raise FitError(f"{tag} record lacks {', '.join(missing)}")
        rows.append({key: parse_number(fields[key], f"{tag} {key}") for key in keys})
    if not rows:
        raise FitError(f"no {tag} record")
    return rows


def printed(lines, name):
    """The value of a 'name = number' line, which must appear exactly once."""
    found = [line.split("=", 1)[1] for line in lines
             if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(found) != 1:
        raise FitError(f"expected one '{name} = ' line, found {len(found)}")
    return parse_number(found[0].strip(), name)


def polynomial(x, degree, first=0):
    return np.column_stack([np.asarray(x, float) ** k for k in range(first, degree + 1)])


def dump_solve(columns, change, what):
    matrix = np.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1] + 2:
        raise FitError(f"{matrix.shape[0]} dump runs for {matrix.shape[1]} unknowns")
    solution, _, rank, _ = np.linalg.lstsq(matrix, change, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"the dump runs do not separate {what}")
    return solution, change - matrix @ solution


def frontend(dumps, steps):
    idle = [row for row in dumps if row["nodac"]]
    active = [row for row in dumps if not row["nodac"]]
    if len(idle) < DEGREE + 1:
        raise FitError(f"{len(idle)} runs with no dump, {DEGREE + 1} needed for the rate error")
    bits = {row["bit"] for row in active}
    if bits != {0.0, 1.0}:
        raise FitError("dump runs of both bits are needed")
    levels = {row["vin"] for row in active}
    # two levels beyond the cubic's four coefficients, so that the cubic is not merely interpolated
    if len(levels) < INPUT_DEGREE + 3:
        raise FitError(f"dump runs at {len(levels)} inputs, {INPUT_DEGREE + 3} needed for the input's cubic")
    # x1 times the input and its square need an input from x1 held both ways, at two input sizes
    held = [row for row in active if abs(row["x1start"]) >= HELD_STATE and row["vin"] != 0]
    if ({math.copysign(1, row["x1start"]) for row in held} != {-1, 1} or len({abs(row["vin"]) for row in held}) < 2
            or {row["bit"] for row in held} != {0.0, 1.0}):
        raise FitError("dump runs with an input from x1 held both ways, at two input sizes and both bits, are needed "
                       "for the cross terms")

    # rate error of x1 with the dac idle
    middle = np.array([(row["x1start"] + row["x1end"]) / 2 for row in idle])
    rate = np.array([(row["x1end"] - row["x1start"]) / WINDOW for row in idle])
    err = np.linalg.lstsq(polynomial(middle, DEGREE), rate, rcond=None)[0]

    # kin..kin3, charge, sym1..3, asym0..3 and the cross terms from the dump runs
    middle = np.array([(row["x1start"] + row["x1end"]) / 2 for row in active])
    change = np.array([row["x1end"] - row["x1start"] for row in active])
    sign = np.array([1.0 if row["bit"] == 0 else -1.0 for row in active])
    vin = np.array([row["vin"] for row in active])
    change = change - polynomial(middle, DEGREE) @ err * WINDOW
    state = [sign, sign[:, None] * polynomial(middle, DEGREE, 1), polynomial(middle, DEGREE)]
    # the packets' loss as they push x1 toward the rail, s times a quartic and quintic of s xm
    push = [sign * middle ** 4, middle ** 5]
    # the odd third-order terms that cross the input with x1 or the bit
    cross = {"charge_square": sign * vin ** 2, "charge_x1": sign * middle * vin, "kin_x1x1": middle ** 2 * vin,
             "kin2_x1": middle * vin ** 2}
    what = "input, state and bit"
    solution, residual = dump_solve([polynomial(vin, INPUT_DEGREE, 1), *state, *cross.values(), *push], change, what)
    without = {}
    for name in CROSS_TERMS:
        kept = [column for other, column in cross.items() if other != name]
        without[name] = dump_solve([polynomial(vin, INPUT_DEGREE, 1), *state, *kept, *push], change, what)[1]
    _, unpushed_residual = dump_solve([polynomial(vin, INPUT_DEGREE, 1), *state, *cross.values()], change, what)
    _, uncrossed_residual = dump_solve([polynomial(vin, INPUT_DEGREE, 1), *state, *push], change, what)
    _, linear_residual = dump_solve([vin, *state, *push], change, f"{what} with a linear input")
    kin, kin2, kin3 = solution[:INPUT_DEGREE] / WINDOW
    charge = solution[INPUT_DEGREE]
    sym = solution[INPUT_DEGREE + 1:INPUT_DEGREE + 1 + DEGREE]
    asym = solution[INPUT_DEGREE + 1 + DEGREE:INPUT_DEGREE + 2 + 2 * DEGREE]
    charge_square, charge_x1, kin_x1x1, kin2_x1, push4, push5 = solution[INPUT_DEGREE + 2 + 2 * DEGREE:]
    span = float(np.max(np.abs(middle)))
    if kin <= 0 or charge <= 0:
        raise FitError(f"kin {kin:.4g} and charge {charge:.4g} must both be positive")

    gbw, beta, slew, slew_share, c1 = ota(steps)

    return {
        "kin": float(kin), "kin2": float(kin2), "kin3": float(kin3), "input_span": float(np.max(np.abs(vin))),
        "charge": float(charge), "charge_square": float(charge_square), "charge_x1": float(charge_x1),
        "kin_x1x1": float(kin_x1x1 / WINDOW), "kin2_x1": float(kin2_x1 / WINDOW),
        "push4": float(push4), "push5": float(push5),
        **{f"err{k}": float(err[k]) for k in range(DEGREE + 1)},
        **{f"sym{k}": float(sym[k - 1]) for k in range(1, DEGREE + 1)},
        **{f"asym{k}": float(asym[k]) for k in range(DEGREE + 1)},
        "tau": TAU, "gbw": gbw, "beta": beta, "slew": slew, "span": span,
        "fit_residual_uv": rms_uv(residual),
        "fit_residual_uncrossed_uv": rms_uv(uncrossed_residual),
        "fit_residual_linear_uv": rms_uv(linear_residual),
        "fit_residual_unpushed_uv": rms_uv(unpushed_residual),
        **{f"fit_residual_without_{name}_uv": rms_uv(without[name]) for name in CROSS_TERMS},
        "c1_pf": 1e12 * c1, "slew_share": slew_share,
    }


def rms_uv(residual):
    return 1e6 * float(np.sqrt(np.mean(residual ** 2)))


def ota(steps):
    """gbw, beta and slew of the first integrator from current steps into its virtual ground.

    After the small step has settled, x1 ramps at j = 2 istep / C1 with the virtual ground held at
    j / gbw. The charge that x1 has not yet taken sits on the summing node, so the ramp's lag behind
    j t gives beta against the virtual ground's step. The largest step's ramp is the slew.
    """
    steps = sorted(steps, key=lambda row: abs(row["istep"]))
    if len(steps) < 2:
        raise FitError("a small and a large current step are needed")
    small, large = steps[0], steps[-1]
    rate = (small["x1t200"] - small["x1t120"]) / 80e-9
    ground = small["vgt200"] - small["vgb"]
    deficit = rate * 200e-9 - (small["x1t200"] - small["x1b"])
    if rate <= 0 or ground <= 0 or deficit <= 0:
        raise FitError("the small step gives no positive ramp, virtual-ground step or lag, so the ota has not settled")
    gbw = rate / ground
    beta = ground / deficit
    if not 0 < beta <= 1:
        raise FitError(f"the small step gives a feedback factor of {beta:.3g}")
    # below one, the largest step slewed; near one it did not, and slew is then a lower bound
    large_rate = (large["x1t200"] - large["x1t120"]) / 80e-9
    demand = rate * large["istep"] / small["istep"]
    return gbw, beta, abs(large_rate), abs(large_rate / demand), 2 * small["istep"] / rate


def gmc(rows, swing, dc_gain_db):
    """w2, cubic, rz and tzero from the x1 steps, leak from the gm-C's dc gain.

    Each row is one x1 level held from an edge: y at 2 ns before it and 10, 100 and 190 ns after.
    The ramp from 100 to 190 ns is the integration, with the leak of the dc gain taken out, and
    the line back to the edge less y before it is the zero branch's jump.
    """
    gain = 10 ** (dc_gain_db / 20)
    if gain <= 1:
        raise FitError(f"gm-C dc gain of {dc_gain_db:.3g} dB")
    if len(rows) < 3 or len({abs(row["x1"]) for row in rows}) < 2:
        raise FitError("gm-C steps at two levels or more are needed")
    level = np.array([row["x1"] for row in rows])
    rate = np.array([(row["y190"] - row["y100"]) / 90e-9 for row in rows])
    middle = np.array([(row["y190"] + row["y100"]) / 2 for row in rows])
    w2, w2_cubic = np.linalg.lstsq(np.column_stack([level - middle / gain, level ** 3]), rate, rcond=None)[0]
    if w2 <= 0:
        raise FitError(f"the gm-C integrates with the wrong sign (w2 = {w2:.4g})")
    cubic = w2_cubic / w2

    jumps, settle = [], []
    previous = 0.0
    for row, slope in zip(rows, rate):
        line_at_edge = row["y100"] - slope * 100e-9
        step = line_at_edge - row["ybefore"]
        deficit = line_at_edge + slope * 10e-9 - row["y10"]
        drive = row["x1"] * (1 + cubic * row["x1"] ** 2) - previous * (1 + cubic * previous ** 2)
        jumps.append((drive, step))
        if step != 0 and 0 < deficit / step < 1:
            settle.append(-10e-9 / math.log(deficit / step))
        previous = row["x1"]
    rz = sum(drive * step for drive, step in jumps) / sum(drive ** 2 for drive, _ in jumps)
    if rz <= 0:
        raise FitError(f"the zero branch steps with the wrong sign (rz = {rz:.4g})")
    # a branch that has settled by the first sample is given the floor
    tzero = float(np.median(settle)) if settle else ZERO_FLOOR

    # The output's swing is read after 4 and 5 us of a held x1 and taken as the same both ways.
    if swing["high"] <= 0 or abs(swing["high"] - swing["early"]) > SWING_CREEP * swing["high"]:
        raise FitError(f"the gm-C's output did not settle at the end of its swing ({swing['early']:.4g}, "
                       f"{swing['high']:.4g} V)")
    # tanh of the same cubic term, so that the curve saturates instead of folding back outside the fit
    knee = math.sqrt(-1 / (3 * cubic)) if cubic < 0 else LINEAR_KNEE
    return {"w2": float(w2), "cubic": float(cubic), "knee": knee, "rz": float(rz), "tzero": max(tzero, ZERO_FLOOR),
            "leak": float(w2 / gain), "ylimit": swing["high"]}


def comparator(lines):
    """Threshold: the input at the step that best splits the strobes' bits, low below it and high above.

    That is the loop's sense: the latch's Q is high when INP > INN, so a high bit follows a positive
    y (model_agreement's first strobe). The count of strobes that disagree with the step is returned
    beside it, zero or near for a sound comparator and about half the strobes for one of the
    opposite sense.
    """
    ramp = numbers(lines, "fit_comparator", ("vdd", "step", "first"))
    if len(ramp) != 1:
        raise FitError("expected one comparator record")
    ramp = ramp[0]
    strobes = numbers(lines, "fit_strobe", ("n", "q"))
    if [row["n"] for row in strobes] != list(range(len(strobes))) or len(strobes) < 8:
        raise FitError("the comparator strobes are not numbered 0, 1, 2 and on")
    # the latch's first decisions follow its power-up state, not the input
    high = np.array([row["q"] > ramp["vdd"] / 2 for row in strobes])[COMPARATOR_SKIP:]
    if high.all() or not high.any():
        raise FitError("the comparator's bit does not change over the ramp")
    index = np.arange(len(high))
    wrong = [(int(np.sum(high != (index >= m))), m) for m in range(1, len(high))]
    errors, step = min(wrong)
    return {"threshold": ramp["first"] + ramp["step"] * (step + COMPARATOR_SKIP), "comparator_errors": errors}


def noise_sigma(input_uvrms):
    """Sigma of white noise held for a period whose share in the band is input_uvrms."""
    if input_uvrms <= 0:
        raise FitError("input-referred noise must be positive")
    return 1e-6 * input_uvrms * math.sqrt(RATE / (2 * BAND))


def fit(frontend_lines, gmc_lines, comparator_lines, gmc_loop_lines, noise_lines):
    params = frontend(numbers(frontend_lines, "fit_dump", DUMP_KEYS), numbers(frontend_lines, "fit_step", STEP_KEYS))
    swing = numbers(gmc_lines, "fit_gmc_swing", ("early", "high"))
    if len(swing) != 1:
        raise FitError("expected one gm-C swing record")
    params.update(gmc(numbers(gmc_lines, "fit_gmc", GMC_KEYS), swing[0], printed(gmc_loop_lines, "dc_gain_db")))
    params.update(comparator(comparator_lines))
    noise = printed(noise_lines, "input_uvrms")
    params["input_uvrms"] = noise
    params["sigma"] = noise_sigma(noise)
    params["full_scale"] = params["charge"] / (params["kin"] * PERIOD)
    return params
