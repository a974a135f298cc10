"""Rectifier model parameters from quasi-diode sweeps."""

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def ekv(x):
    return np.where(x > 60, (0.5 * x) ** 2, np.log1p(np.exp(np.minimum(x, 60) * 0.5)) ** 2)


def channel(v, lis, c, m, vt):
    return np.exp(lis) * (ekv((v / m + c) / vt) - ekv(c / vt))


def junction(x, js_diffusion, js_recombination, vt):
    return js_diffusion * np.expm1(x / vt) + js_recombination * np.expm1(0.5 * x / vt)


def levenberg_marquardt(residual, start, iterations=300):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian."""
    p = np.asarray(start, dtype=float)
    damping = 1e-2
    cost = np.sum(residual(p) ** 2)
    for _ in range(iterations):
        r = residual(p)
        jacobian = np.empty((len(r), len(p)))
        for i in range(len(p)):
            step = np.zeros(len(p))
            step[i] = 1e-6
            jacobian[:, i] = (residual(p + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        trial = p + np.linalg.solve(normal + damping * np.diag(np.diag(normal)) + 1e-12 * np.eye(len(p)),
                                    -jacobian.T @ r)
        trial_cost = np.sum(residual(trial) ** 2)
        if np.isfinite(trial_cost) and trial_cost < cost:
            p, cost = trial, trial_cost
            damping = max(damping / 3, 1e-9)
        else:
            damping *= 3
        if damping > 1e9:
            break
    return p, np.sqrt(cost / len(residual(p)))


def fit_junction(bias, current, vt):
    """js_diffusion and js_recombination from the forward current of a well junction."""
    bias, current = np.asarray(bias, float), np.asarray(current, float)
    if len(bias) != len(current) or not np.all(np.isfinite(current)):
        raise FitError("the junction sweep is garbled")
    # a well that no junction reaches (tied elsewhere inside the cell)
    if np.max(np.abs(current[bias >= 0.5]), initial=0.0) < 1e-15:
        return 0.0, 0.0
    use = bias >= 0.1
    if use.sum() < 3 or np.any(current[use] <= 0):
        raise FitError("the junction sweep needs at least three forward points with positive current")
    basis = np.column_stack([np.expm1(bias[use] / vt), np.expm1(0.5 * bias[use] / vt)]) / current[use, None]
    solution, *_ = np.linalg.lstsq(basis, np.ones(use.sum()), rcond=None)
    if np.any(solution <= 0):
        raise FitError(f"the junction fit gave a non-positive saturation current {solution}")
    return float(solution[0]), float(solution[1])


def fit_channel(v, current, vt, window=(-0.5, 0.32)):
    """lis, c, m of the channel law from one I-V sweep, fitted on log current."""
    v, current = np.asarray(v, float), np.asarray(current, float)
    use = (np.abs(v) > 0.02) & (v > window[0]) & (v < window[1])
    if use.sum() < 10:
        raise FitError("the channel sweep has fewer than ten points in its window")
    if np.any(np.sign(current[use]) != np.sign(v[use])):
        raise FitError("the channel current does not follow the sign of its voltage")
    if not np.all(np.isfinite(current)):
        raise FitError("the channel sweep is garbled")

    def residual(p):
        return np.log(np.abs(channel(v[use], *p, vt)) + 1e-18) - np.log(np.abs(current[use]))

    p, error = levenberg_marquardt(residual, [np.log(1e-5), -0.1, 1.0])
    if not np.all(np.isfinite(p)) or not np.isfinite(error):
        raise FitError("the channel fit did not converge")
    return tuple(float(x) for x in p), float(error)


def fit_channel_family(biases, sweeps, vt, window=(-0.5, 0.32)):
    """One channel law whose log prefactor l0 = lis + c/Vt, c and m are
    quadratic in the cathode-to-well bias, fitted to every sweep at once.

    Each sweep alone leaves lis and c free to trade against each other in
    weak inversion, so separate fits do not interpolate between biases."""
    biases = np.asarray(biases, float)
    rows = []
    for bias, (v, current) in zip(biases, sweeps):
        v, current = np.asarray(v, float), np.asarray(current, float)
        if not np.all(np.isfinite(current)):
            raise FitError("a channel sweep is garbled")
        use = (np.abs(v) > 0.02) & (v > window[0]) & (v < window[1])
        if use.sum() < 10 or np.any(np.sign(current[use]) != np.sign(v[use])):
            raise FitError(f"the channel sweep at {bias:.2f} V does not follow the sign of its voltage")
        rows.append((np.full(use.sum(), bias), v[use], current[use]))
    bias_all = np.concatenate([r[0] for r in rows])
    v_all = np.concatenate([r[1] for r in rows])
    current_all = np.concatenate([r[2] for r in rows])

    # start from separate fits
    start = []
    for bias, (v, current) in zip(biases, sweeps):
        (lis, c, m), _ = fit_channel(v, current, vt, window)
        start.append((lis + c / vt, c, m))
    start = np.array(start)
    p0 = np.concatenate([np.polyfit(biases, start[:, column], 2)[::-1] for column in range(3)])

    def law(p, bias):
        l0 = p[0] + p[1] * bias + p[2] * bias ** 2
        c = p[3] + p[4] * bias + p[5] * bias ** 2
        m = p[6] + p[7] * bias + p[8] * bias ** 2
        return l0 - c / vt, c, m

    def residual(p):
        lis, c, m = law(p, bias_all)
        return np.log(np.abs(channel(v_all, lis, c, m, vt)) + 1e-18) - np.log(np.abs(current_all))

    p, error = levenberg_marquardt(residual, p0)
    if not np.all(np.isfinite(p)) or not np.isfinite(error):
        raise FitError("the channel family fit did not converge")
    lis = p[0:3] - p[3:6] / vt
    return {"lis": tuple(lis), "c": tuple(p[3:6]), "m": tuple(p[6:9])}, float(error)
