# ==============================================================================
# model.py -- linear mismatch and noise model of the cell response
# ==============================================================================

import math

import numpy as np

# A cell answers 1 when D > 0, with, for challenge c at condition P,
#
#     D = d0(c, P) + sum_i s_i(c, P) dVt_i,     dVt_i ~ N(0, sigma_i^2) independent.
#
# D is Gaussian over cells, and D at two conditions is jointly Gaussian with the
# correlation rho of the two sensitivity vectors. One evaluation adds input
# noise N(0, sigma_n^2).

GAUSS_NODES = 96
GRID_SPAN = 9.0

_erfc = np.vectorize(math.erfc, otypes=[float])


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Normal distribution
# ------------------------------------------------------------------------------

def Phi(x):
    """Standard normal cumulative distribution."""
    return 0.5 * _erfc(-np.asarray(x, dtype=float) / math.sqrt(2.0))


def phi(x):
    x = np.asarray(x, dtype=float)
    return np.exp(-0.5 * x * x) / math.sqrt(2.0 * math.pi)


def bivariate_lower(h, k, rho):
    """P(X < h, Y < k) of standard normals with correlation rho.

    Sheppard's form, Phi2 = Phi(h) Phi(k) + 1/(2 pi) int_0^asin(rho)
    exp(-(h^2 + k^2 - 2 h k sin t) / (2 cos^2 t)) dt, by Gauss-Legendre. The
    integrand stays smooth up to rho = +-1, where it falls to zero at the end.
    """
    if not -1.0 <= rho <= 1.0 or not all(map(math.isfinite, (h, k))):
        raise ModelError(f"no bivariate normal with h={h}, k={k}, rho={rho}")
    end = math.asin(rho)
    nodes, weights = np.polynomial.legendre.leggauss(GAUSS_NODES)
    theta = 0.5 * end * (nodes + 1.0)
    sine, cosine = np.sin(theta), np.cos(theta)
    integrand = np.exp(-(h * h + k * k - 2.0 * h * k * sine) / (2.0 * cosine * cosine))
    return float(Phi(h) * Phi(k) + 0.5 * end * np.dot(weights, integrand) / (2.0 * math.pi))


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def spread(sensitivities, sigmas):
    """Standard deviation of D over cells."""
    s, sigma = _vectors(sensitivities, sigmas)
    value = math.sqrt(float(np.sum((s * sigma) ** 2)))
    if value <= 0.0:
        raise ModelError("D has no mismatch spread")
    return value


def correlation(first, second, sigmas):
    """Correlation over cells of D at two conditions."""
    a, sigma = _vectors(first, sigmas)
    b, _ = _vectors(second, sigmas)
    covariance = float(np.sum(a * b * sigma * sigma))
    return max(-1.0, min(1.0, covariance / (spread(a, sigma) * spread(b, sigma))))


def flip_rate(first, second, sigmas):
    """Share of cells whose noiseless answers differ between two conditions.

    first and second are (d0, sensitivities). With d0 = 0 this is arccos(rho)/pi.
    """
    h1 = first[0] / spread(first[1], sigmas)
    h2 = second[0] / spread(second[1], sigmas)
    rho = correlation(first[1], second[1], sigmas)
    both_zero = bivariate_lower(-h1, -h2, rho)
    return float(Phi(-h1) + Phi(-h2) - 2.0 * both_zero)


def evaluation_error(decision, noise):
    """Probability that one noisy evaluation answers against the sign of D."""
    if noise <= 0.0:
        raise ModelError("the input noise must be positive")
    return Phi(-np.abs(decision) / noise)


def share_of_ones(first, sigmas):
    return float(Phi(first[0] / spread(first[1], sigmas)))


# ------------------------------------------------------------------------------
# Screening
# ------------------------------------------------------------------------------

def screening(nominal, later, sigmas, noise_nominal, noise_later, repeats):
    """(kept share, flip share among kept cells) of one challenge.

    A cell is kept when all repeats + 1 evaluations at the nominal condition agree, and
    flips when one later evaluation, noise included, differs from the kept answer.
    nominal and later are (d0, sensitivities); D at the later condition given D at the
    nominal one is Gaussian, so only D at the nominal condition is integrated.
    """
    if repeats < 0 or noise_nominal <= 0.0 or noise_later <= 0.0:
        raise ModelError("screening needs repeats >= 0 and positive noise")
    mean1, sigma1 = nominal[0], spread(nominal[1], sigmas)
    mean2, sigma2 = later[0], spread(later[1], sigmas)
    rho = correlation(nominal[1], later[1], sigmas)

    step = min(noise_nominal / 10.0, sigma1 / 200.0)
    count = int(min(2 * GRID_SPAN * sigma1 / step, 2_000_000)) | 1
    x = np.linspace(mean1 - GRID_SPAN * sigma1, mean1 + GRID_SPAN * sigma1, count)
    weight = phi((x - mean1) / sigma1) / sigma1

    one = Phi(x / noise_nominal)
    kept_one = one ** (repeats + 1)
    kept_zero = (1.0 - one) ** (repeats + 1)

    later_mean = mean2 + rho * sigma2 * (x - mean1) / sigma1
    later_spread = math.sqrt(noise_later ** 2 + sigma2 ** 2 * (1.0 - rho * rho))
    later_one = Phi(later_mean / later_spread)

    kept = np.trapezoid(weight * (kept_one + kept_zero), x)
    flipped = np.trapezoid(weight * (kept_one * (1.0 - later_one) + kept_zero * later_one), x)
    return float(kept), float(flipped / kept)


def enrolment(decisions, sigmas, noise, repeats, samples=200_000, seed=1):
    """(kept share, {condition: flip share among kept cells}) of one challenge.

    Enrolment screens the challenge at every condition with repeats + 1 evaluations,
    and keeps a cell only when all of them give one answer. decisions and noise hold
    (d0, sensitivities) and sigma_n by condition. The cells are drawn from the
    mismatch spread with a fixed seed, and every noise term is integrated exactly.
    """
    if repeats < 0 or any(value <= 0.0 for value in noise.values()):
        raise ModelError("enrolment needs repeats >= 0 and positive noise")
    names = sorted(decisions)
    _, sigma = _vectors(decisions[names[0]][1], sigmas)
    draws = np.random.default_rng(seed).standard_normal((samples, sigma.size)) * sigma
    one = {}
    for name in names:
        offset, sensitivities = decisions[name]
        s, _ = _vectors(sensitivities, sigmas)
        one[name] = Phi((offset + draws @ s) / noise[name])
    kept_one = np.prod([one[name] ** (repeats + 1) for name in names], axis=0)
    kept_zero = np.prod([(1.0 - one[name]) ** (repeats + 1) for name in names], axis=0)
    kept = float(np.mean(kept_one + kept_zero))
    if kept <= 0.0:
        raise ModelError("enrolment keeps no cell")
    flipped = {name: float(np.mean(kept_one * (1.0 - one[name]) + kept_zero * one[name])) / kept
               for name in names}
    return kept, flipped


# ------------------------------------------------------------------------------
# Whole array
# ------------------------------------------------------------------------------

def array_figures(decisions, sigmas, noise, repeats):
    """Figures in % over challenges.

    decisions[condition][challenge] = (d0, sensitivities), conditions nominal, cold, hot;
    noise[condition][challenge] = sigma_n in the unit of D.
    """
    challenges = sorted(decisions["nominal"])
    if not challenges or any(sorted(decisions[name]) != challenges for name in ("cold", "hot")):
        raise ModelError("every condition needs the same challenges")
    figures = {}
    for name in ("cold", "hot"):
        rates = [flip_rate(decisions["nominal"][c], decisions[name][c], sigmas) for c in challenges]
        figures[f"flip_{name}_pct"] = 100.0 * float(np.mean(rates))
    residual, kept_shares = {}, []
    for name in ("cold", "hot"):
        kept_total = flipped_total = 0.0
        for c in challenges:
            kept, flipped = screening(decisions["nominal"][c], decisions[name][c], sigmas,
                                      noise["nominal"][c], noise[name][c], repeats)
            kept_total += kept
            flipped_total += kept * flipped
            if name == "cold":
                kept_shares.append(kept)
        residual[name] = 100.0 * flipped_total / kept_total
    figures["single_residual_pct"] = max(residual.values())
    figures["single_residual_cold_pct"] = residual["cold"]
    figures["single_residual_hot_pct"] = residual["hot"]
    figures["single_discarded_pct"] = 100.0 * (1.0 - float(np.mean(kept_shares)))

    # Enrolment screened at all three conditions, as the datasheet defines it
    kept_total, flipped_total = 0.0, {}
    for c in challenges:
        kept, flipped = enrolment({name: decisions[name][c] for name in decisions}, sigmas,
                                  {name: noise[name][c] for name in decisions}, repeats)
        kept_total += kept
        for name, share in flipped.items():
            flipped_total[name] = flipped_total.get(name, 0.0) + kept * share
    residual = {name: 100.0 * value / kept_total for name, value in flipped_total.items()}
    figures["residual_flip_pct"] = max(residual.values())
    figures["residual_cold_pct"] = residual["cold"]
    figures["residual_hot_pct"] = residual["hot"]
    figures["discarded_pct"] = 100.0 * (1.0 - kept_total / len(challenges))
    return figures


def _vectors(sensitivities, sigmas):
    s = np.asarray(sensitivities, dtype=float)
    sigma = np.asarray(sigmas, dtype=float)
    if s.shape != sigma.shape or s.ndim != 1 or not s.size:
        raise ModelError("sensitivities and spreads need one entry per device")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(sigma)) and np.all(sigma >= 0)):
        raise ModelError("sensitivities and spreads must be finite, spreads not negative")
    return s, sigma
