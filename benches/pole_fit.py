# ==============================================================================
# pole_fit.py    Pole-residue fit of a sampled transfer
# ==============================================================================
"""Pole-residue fit H(s) = direct + sum r/(s - p), with s = j*2*pi*f and the
poles in rad/s, by vector fitting with relaxed non-triviality:

  B. Gustavsen and A. Semlyen, "Rational approximation of frequency domain
  responses by vector fitting", IEEE Trans. Power Delivery 14(3), 1999.
  B. Gustavsen, "Improving the pole relocating properties of vector fitting",
  IEEE Trans. Power Delivery 21(3), 2006.

Every row is weighted by 1/|H|, so the error is relative. A complex pair is
listed once, with its positive imaginary part."""
import collections
import math

import numpy as np

MAX_POLES = 12
POINTS_PER_UNKNOWN = 3
ITERATIONS = 40

# relaxation term limits, as in vectfit3
RELAX_LOW = 1e-18
RELAX_HIGH = 1e18

Fit = collections.namedtuple("Fit", "poles residues direct rms_db")


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _check_frequency(frequency_hz):
    frequency = np.asarray(frequency_hz, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0:
        raise ValueError("frequency must be a non-empty 1-D array")
    if not np.all(np.isfinite(frequency)):
        raise ValueError("frequency holds NaN or inf")
    if np.any(frequency <= 0):
        raise ValueError("frequency must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be strictly increasing")
    return frequency


def _check_count(count):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise ValueError("pole count must be an integer, got %r" % (count,))
    if not 1 <= count <= MAX_POLES:
        raise ValueError("pole count must be 1 to %d, got %d" % (MAX_POLES, count))
    return int(count)


def _check_set(poles, residues, direct):
    poles = np.atleast_1d(np.asarray(poles, dtype=complex))
    residues = np.atleast_1d(np.asarray(residues, dtype=complex))
    if poles.ndim != 1 or poles.shape != residues.shape:
        raise ValueError("poles and residues must be 1-D and of equal length, got %s and %s"
                         % (poles.shape, residues.shape))
    if poles.size > MAX_POLES:
        raise ValueError("at most %d poles, got %d" % (MAX_POLES, poles.size))
    if not (np.all(np.isfinite(poles)) and np.all(np.isfinite(residues))
            and np.isfinite(direct)):
        raise ValueError("pole set holds NaN or inf")
    return poles, residues, float(np.real(direct))


# ------------------------------------------------------------------------------
# Pole bookkeeping
# ------------------------------------------------------------------------------
# Inside the fit a complex pair takes two consecutive slots (p, conj p), and
# its two real unknowns c1, c2 stand for the residues c1 +/- j*c2.

def _start_poles(count, low, high):
    pairs = count // 2
    poles = []
    if count % 2:
        poles.append(-math.sqrt(low * high))
    if pairs == 1:
        betas = [math.sqrt(low * high)]
    else:
        betas = np.logspace(math.log10(low), math.log10(high), pairs)
    for beta in betas:
        poles += [complex(-beta / 100, beta), complex(-beta / 100, -beta)]
    return np.array(poles, dtype=complex)


def _sort_eigenvalues(values):
    values = np.where(values.real > 0, -values.real + 1j * values.imag, values)
    real = np.sort(values[values.imag == 0].real)[::-1]
    upper = values[values.imag > 0]
    upper = upper[np.argsort(np.abs(upper))]
    poles = [complex(value) for value in real]
    for value in upper:
        poles += [value, value.conjugate()]
    return np.array(poles, dtype=complex)


def _basis(s, poles):
    columns = np.empty((s.size, poles.size), dtype=complex)
    k = 0
    while k < poles.size:
        pole = poles[k]
        if pole.imag == 0:
            columns[:, k] = 1 / (s - pole)
            k += 1
        else:
            first = 1 / (s - pole)
            second = 1 / (s - pole.conjugate())
            columns[:, k] = first + second
            columns[:, k + 1] = 1j * (first - second)
            k += 2
    return columns


def _state_space(poles):
    """Real A and b of the poles, for the zeros of sigma."""
    size = poles.size
    a = np.zeros((size, size))
    b = np.ones(size)
    k = 0
    while k < size:
        pole = poles[k]
        if pole.imag == 0:
            a[k, k] = pole.real
            k += 1
        else:
            a[k:k + 2, k:k + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[k:k + 2] = [2, 0]
            k += 2
    return a, b


def _complex_residues(poles, values):
    residues = values.astype(complex)
    k = 0
    while k < poles.size:
        if poles[k].imag != 0:
            residues[k] = complex(values[k], values[k + 1])
            residues[k + 1] = residues[k].conjugate()
            k += 2
        else:
            k += 1
    return residues


def _collapse(poles, residues):
    keep = poles.imag >= 0
    return poles[keep].copy(), residues[keep].copy()


def _expand(poles, residues):
    pairs = poles.imag != 0
    return (np.concatenate([poles, np.conj(poles[pairs])]),
            np.concatenate([residues, np.conj(residues[pairs])]))


# ------------------------------------------------------------------------------
# Least squares with scaled columns
# ------------------------------------------------------------------------------
# The columns of 1/(s - p) differ by many decades over 8 decades of poles,
# so every column is scaled to unit norm before the solve.

def _solve(matrix, rhs):
    norms = np.linalg.norm(matrix, axis=0)
    norms[norms == 0] = 1
    solution = np.linalg.lstsq(matrix / norms, rhs, rcond=None)[0]
    return solution / norms


def _stack(rows):
    return np.vstack([rows.real, rows.imag])


def _relocate(s, response, weight, poles):
    """One relaxed pole relocation, returns the zeros of sigma."""
    count = poles.size
    points = s.size
    basis = _basis(s, poles)
    ones = np.ones((points, 1))
    weighted = weight[:, None]
    rows = np.hstack([weighted * basis, weighted * ones,
                      -(weight * response)[:, None] * basis,
                      -(weight * response)[:, None] * ones])
    matrix = _stack(rows)

    # relaxation row, Re(sum sigma) = points
    scale = np.linalg.norm(weight * response) / points
    constraint = np.zeros(2 * count + 2)
    constraint[count + 1:2 * count + 1] = scale * np.sum(basis.real, axis=0)
    constraint[-1] = scale * points
    rhs = np.zeros(2 * points + 1)
    rhs[-1] = scale * points
    solution = _solve(np.vstack([matrix, constraint]), rhs)
    sigma = solution[count + 1:]

    # Fall back to a fixed sigma direct term when the relaxed one collapses,
    # because the zeros of sigma divide by it.
    if not RELAX_LOW <= abs(sigma[-1]) <= RELAX_HIGH:
        fixed = RELAX_LOW if abs(sigma[-1]) < RELAX_LOW else RELAX_HIGH
        fixed = fixed * (np.sign(sigma[-1]) or 1.0)
        reduced = matrix[:, :-1]
        rhs = -matrix[:, -1] * fixed
        solution = _solve(reduced, rhs)
        sigma = np.append(solution[count + 1:], fixed)

    a, b = _state_space(poles)
    zeros = np.linalg.eigvals(a - np.outer(b, sigma[:-1]) / sigma[-1])
    return _sort_eigenvalues(zeros)


def _residues(s, response, weight, poles):
    basis = _basis(s, poles)
    rows = np.hstack([basis, np.ones((s.size, 1))]) * weight[:, None]
    solution = _solve(_stack(rows), np.concatenate([(weight * response).real,
                                                    (weight * response).imag]))
    return _complex_residues(poles, solution[:-1]), float(solution[-1])


def _basis_sum(s, poles, residues):
    return np.sum(residues[None, :] / (s[:, None] - poles[None, :]), axis=1)


def _rms_db(model, response):
    return float(np.sqrt(np.mean((20 * np.log10(np.abs(model / response))) ** 2)))


# ------------------------------------------------------------------------------
# Public functions
# ------------------------------------------------------------------------------

def fit(frequency_hz, response, count, iterations=ITERATIONS):
    """Fit count poles to the response, a complex pair counting as two.

    Returns Fit(poles, residues, direct, rms_db), where rms_db is the rms of
    20*log10(|fit/H|) over the data. The count and the direct term are the
    unknowns that the data must cover with 3 points each."""
    frequency = _check_frequency(frequency_hz)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequency.shape:
        raise ValueError("response has shape %s, frequency has %s"
                         % (response.shape, frequency.shape))
    if not np.all(np.isfinite(response)):
        raise ValueError("response holds NaN or inf")
    if np.any(response == 0):
        raise ValueError("response is zero at some point, relative error undefined")
    count = _check_count(count)
    unknowns = count + 1
    if frequency.size < POINTS_PER_UNKNOWN * unknowns:
        raise ValueError("%d points for %d unknowns, need at least %d"
                         % (frequency.size, unknowns, POINTS_PER_UNKNOWN * unknowns))
    if isinstance(iterations, bool) or not isinstance(iterations, (int, np.integer)) \
            or iterations < 1:
        raise ValueError("iterations must be a positive integer, got %r" % (iterations,))

    s = 2j * math.pi * frequency
    weight = 1 / np.abs(response)
    poles = _start_poles(count, 2 * math.pi * frequency[0], 2 * math.pi * frequency[-1])

    # Keep the iteration with the lowest dB error. The relocation minimises the
    # complex error, so the dB error need not fall at every step.
    best = None
    for _ in range(iterations):
        poles = _relocate(s, response, weight, poles)
        residues, direct = _residues(s, response, weight, poles)
        model = direct + _basis_sum(s, poles, residues)
        error = _rms_db(model, response)
        if best is None or error < best.rms_db:
            best = Fit(*_collapse(poles, residues), direct, error)
    return best


def evaluate(poles, residues, direct, frequency_hz):
    """Response of a pole set at the frequencies, pairs with their conjugates."""
    poles, residues, direct = _check_set(poles, residues, direct)
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    s = 2j * math.pi * frequency
    return direct + _basis_sum(s, *_expand(poles, residues))


def dc_value(poles, residues, direct):
    poles, residues, direct = _check_set(poles, residues, direct)
    full_poles, full_residues = _expand(poles, residues)
    with np.errstate(divide="ignore", invalid="ignore"):
        return float(np.real(direct - np.sum(full_residues / full_poles)))


def normalise(poles, residues, direct):
    """Divide the set by its DC value, so that G(0) = 1."""
    poles, residues, direct = _check_set(poles, residues, direct)
    gain = dc_value(poles, residues, direct)
    if not np.isfinite(gain) or gain == 0:
        raise ValueError("DC value of the pole set is %r, cannot normalise" % gain)
    return poles.copy(), residues / gain, direct / gain


def lines(poles, residues, direct):
    """The set as name = value lines, 1-based."""
    poles, residues, direct = _check_set(poles, residues, direct)
    text = ["direct = %.12e" % direct, "pole_count = %d" % poles.size]
    for k, (pole, residue) in enumerate(zip(poles, residues), start=1):
        text += ["pole_%d_re = %.12e" % (k, pole.real),
                 "pole_%d_im = %.12e" % (k, pole.imag),
                 "residue_%d_re = %.12e" % (k, residue.real),
                 "residue_%d_im = %.12e" % (k, residue.imag)]
    return text


def write(path_or_file, poles, residues, direct):
    text = "\n".join(lines(poles, residues, direct)) + "\n"
    if hasattr(path_or_file, "write"):
        path_or_file.write(text)
    else:
        with open(path_or_file, "w") as handle:
            handle.write(text)
