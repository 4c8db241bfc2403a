# Fitting numerics references

import re
import sys
import time
import warnings

import numpy as np
from numpy.polynomial import legendre
from sklearn.linear_model import OrthogonalMatchingPursuit
from sklearn.model_selection import KFold

HEADER = "# ervolt numerics case"
KINDS = ("lstsq", "omp", "kfold", "basis", "bench")
NEEDS = {
    "lstsq": ("columns",),
    "omp": ("columns", "terms"),
    "kfold": ("columns", "terms", "folds", "seed"),
    "basis": ("degrees", "temperature"),
    "bench": ("columns", "terms"),
}
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
MULTIPLIER = 16807
MODULUS = 2147483647
NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")


class CaseError(Exception):
    pass


# case files

def number(word, where, integer=False):
    """A finite decimal number, or an integer of zero or more, as the Tcl reader takes them."""
    pattern = r"(0|[1-9][0-9]*)$" if integer else NUMBER
    if not re.match(pattern, word):
        raise CaseError(f"{where}: '{word}' is not a finite {'integer' if integer else 'number'}")
    value = int(word) if integer else float(word)
    if not np.isfinite(value):
        raise CaseError(f"{where}: '{word}' is not a finite number")
    return value


def case_line(case, words, where):
    key, rest = words[0], words[1:]
    if key == "kind":
        if len(rest) != 1 or rest[0] not in KINDS:
            raise CaseError(f"{where}: kind '{' '.join(rest)}' is not one of {', '.join(KINDS)}")
        case["kind"] = rest[0]
    elif key in ("columns", "terms", "folds", "seed"):
        if len(rest) != 1:
            raise CaseError(f"{where}: {key} takes one integer, not {len(rest)} words")
        case[key] = number(rest[0], where, integer=True)
    elif key == "degrees":
        if len(rest) != 2:
            raise CaseError(f"{where}: degrees takes two integers, not {len(rest)} words")
        case["degrees"] = [number(word, where, integer=True) for word in rest]
    elif key == "temperature":
        if len(rest) != 1:
            raise CaseError(f"{where}: temperature takes one number, not {len(rest)} words")
        case["temperature"] = number(rest[0], where)
    elif key == "row":
        case["rows"].append((where, [number(word, where) for word in rest]))
    elif key == "point":
        if len(rest) != 4 or rest[0] not in ("n", "p"):
            raise CaseError(f"{where}: a point is 'point n|p VGS VDS ID', not 'point {' '.join(rest)}'")
        case["points"].append([rest[0]] + [number(word, where) for word in rest[1:]])
    else:
        raise CaseError(f"{where}: unknown key '{key}'")


def read_case(path):
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError:
        raise CaseError(f"cannot read {path}")
    if not lines[0].startswith(HEADER):
        raise CaseError(f"{path}: the first line is '{lines[0]}', expected '{HEADER} ...'")
    case = {"rows": [], "points": []}
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        case_line(case, words, f"{path} line {line_number}")
    return finish_case(case, path)


def finish_case(case, path):
    if "kind" not in case:
        raise CaseError(f"{path}: no kind line")
    kind = case["kind"]
    for key in NEEDS[kind]:
        if key not in case:
            raise CaseError(f"{path}: a {kind} case needs a {key} line")
    if kind == "basis":
        if not case["points"]:
            raise CaseError(f"{path}: a basis case holds no point")
        return case
    count = case["columns"]
    if not case["rows"] or count < 1:
        raise CaseError(f"{path}: a {kind} case needs rows and columns")
    for where, values in case["rows"]:
        if len(values) != count + 2:
            raise CaseError(f"{where}: a row holds {len(values)} numbers, "
                            f"expected weight, target and {count} columns")
    table = np.array([values for _, values in case["rows"]])
    case["weights"], case["target"], case["matrix"] = table[:, 0], table[:, 1], table[:, 2:]
    return case


def show(key, *values):
    print(key, *[repr(float(value)) for value in values])


def weighted(matrix, target, weights):
    roots = np.sqrt(weights)
    return matrix * roots[:, None], target * roots


# least squares

def run_lstsq(case):
    matrix, target = weighted(case["matrix"], case["target"], case["weights"])
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    show("coefficients", *coefficients)
    show("residual", np.linalg.norm(target - matrix @ coefficients))
    print("rank", int(rank))


# orthogonal matching pursuit

def omp_path(matrix, target, weights, terms):
    """Steps of (index, coefficients in order of choice, residual norm) and
    the count at which scikit-learn stopped early, or None."""
    matrix, target = weighted(matrix, target, weights)
    norms = np.linalg.norm(matrix, axis=0)
    normalised = matrix / norms
    order, steps = [], []
    for count in range(1, terms + 1):
        with warnings.catch_warnings(record=True) as caught:
            warnings.simplefilter("always")
            model = OrthogonalMatchingPursuit(n_nonzero_coefs=count, fit_intercept=False)
            model.fit(normalised, target)
        if any("prematurely" in str(warning.message) for warning in caught):
            return steps, count
        support = set(np.flatnonzero(model.coef_).tolist())
        added = support - set(order)
        if len(added) != 1 or not set(order) <= support:
            raise CaseError(f"scikit-learn's support at {count} terms, {sorted(support)}, "
                            f"does not extend the path {order}")
        order.append(added.pop())
        coefficients = model.coef_[order] / norms[order]
        residual = np.linalg.norm(target - matrix[:, order] @ coefficients)
        steps.append((order[-1], coefficients, residual))
    return steps, None


def run_omp(case):
    steps, stopped = omp_path(case["matrix"], case["target"], case["weights"], case["terms"])
    for index, coefficients, residual in steps:
        print("step", index, repr(float(residual)), *[repr(float(value)) for value in coefficients])
    if stopped is not None:
        print("stopped", stopped)


# k-fold cross-validation

def shuffle(count, seed):
    if not 1 <= seed < MODULUS:
        raise CaseError(f"fold seed {seed} is not from 1 to {MODULUS - 1}")
    order = list(range(count))
    state = seed
    for i in range(count - 1, 0, -1):
        state = state * MULTIPLIER % MODULUS
        j = state % (i + 1)
        order[i], order[j] = order[j], order[i]
    return order


def fold_of_points(count, k, seed):
    order = shuffle(count, seed)
    fold_of = [0] * count
    for fold, (_, held) in enumerate(KFold(n_splits=k, shuffle=False).split(order)):
        for position in held:
            fold_of[order[position]] = fold
    return fold_of


def held_errors(matrix, target, weights, steps, terms):
    errors = []
    for count in range(1, terms + 1):
        last = min(count, len(steps)) - 1
        order = [index for index, _, _ in steps[:last + 1]]
        prediction = matrix[:, order] @ steps[last][1]
        errors.append(np.sum(weights * (target - prediction) ** 2) / np.sum(weights))
    return errors


def run_kfold(case):
    matrix, target, weights = case["matrix"], case["target"], case["weights"]
    terms, k = case["terms"], case["folds"]
    fold_of = np.array(fold_of_points(len(target), k, case["seed"]))
    print("folds", *fold_of.tolist())
    cross_validate(matrix, target, weights, fold_of, k, terms)


def cross_validate(matrix, target, weights, fold_of, k, terms):
    """Print each fold's errors over the counts, the curve and the least count of its minimum."""
    sums, total_weight = np.zeros(terms), 0.0
    for fold in range(k):
        train, held = fold_of != fold, fold_of == fold
        steps, stopped = omp_path(matrix[train], target[train], weights[train], terms)
        if stopped is not None:
            print("short", fold, len(steps))
        errors = held_errors(matrix[held], target[held], weights[held], steps, terms)
        show(f"errors {fold}", *errors)
        sums += np.array(errors) * np.sum(weights[held])
        total_weight += np.sum(weights[held])
    curve = sums / total_weight
    show("curve", *curve)
    print("count", int(np.argmin(curve)) + 1)


# surface basis

def run_basis(case):
    v_degree, w_degree = case["degrees"]
    thermal = BOLTZMANN * (case["temperature"] + KELVIN) / CHARGE
    points = np.array([point[1:] for point in case["points"]])
    for row, point in enumerate(case["points"]):
        if point[0] == "p":
            points[row] = np.abs(points[row])
    vgs, vds, current = points.T
    w = np.sqrt(vds ** 2 + (2 * thermal) ** 2)
    v = vgs - vds / 2 + (w - 2 * thermal) / 2
    vmin, vmax, wmin, wmax = v.min(), v.max(), w.min(), w.max()
    v_scaled = 2 * (v - vmin) / (vmax - vmin) - 1
    w_scaled = 2 * (w - wmin) / (wmax - wmin) - 1
    v_values = legendre.legvander(v_scaled, v_degree)
    w_values = legendre.legvander(w_scaled, w_degree)
    v_slopes = np.array([legendre.legval(v_scaled, legendre.legder(np.eye(v_degree + 1)[i]))
                         for i in range(v_degree + 1)]).T * (2 / (vmax - vmin))
    show("thermal", thermal)
    show("range", vmin, vmax, wmin, wmax)
    for point in range(len(points)):
        show("value", *np.outer(v_values[point], w_values[point]).ravel())
        show("derivative", *np.outer(v_slopes[point], w_values[point]).ravel())
        show("response", np.log(abs(current[point])) - np.log(np.tanh(abs(vds[point]) / (2 * thermal))))


# timing

def least_time(action, repeats=5):
    times = []
    for _ in range(repeats):
        start = time.perf_counter()
        result = action()
        times.append(time.perf_counter() - start)
    return min(times), result


def run_bench(case):
    matrix, target = weighted(case["matrix"], case["target"], case["weights"])
    seconds, (coefficients, *_) = least_time(lambda: np.linalg.lstsq(matrix, target, rcond=None))
    show("lstsq_seconds", seconds)
    show("coefficients", *coefficients)
    norms = np.linalg.norm(matrix, axis=0)
    normalised = matrix / norms
    model = OrthogonalMatchingPursuit(n_nonzero_coefs=case["terms"], fit_intercept=False)
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        seconds, _ = least_time(lambda: model.fit(normalised, target))
    show("omp_seconds", seconds)
    print("omp_premature", int(any("prematurely" in str(warning.message) for warning in caught)))
    print("omp_terms", int(np.count_nonzero(model.coef_)))
    steps, _ = omp_path(case["matrix"], case["target"], case["weights"], case["terms"])
    print("omp_order", *[index for index, _, _ in steps])


# a slice of a device sweep

def read_sweep(path):
    """Header and rows of an Ervolt sweep file, checked as the Tcl reader does."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError:
        raise CaseError(f"cannot read {path}")
    header, rows, data = {}, [], False
    for line_number, line in enumerate(lines, start=1):
        where = f"{path} line {line_number}"
        if data:
            if line.strip():
                rows.append([number(word, where) for word in line.split()])
        elif line.startswith("#"):
            continue
        elif line == "data":
            data = True
        else:
            key, _, value = line.partition(" ")
            header[key] = value
    for key in ("temp", "polarity", "columns", "points"):
        if key not in header:
            raise CaseError(f"{path} has no '{key}' line before its data")
    columns = header["columns"].split()
    if any(len(row) != len(columns) for row in rows) or len(rows) != int(header["points"]):
        raise CaseError(f"{path}: the rows do not match the columns and point count of its header")
    return header, {name: np.array([row[i] for row in rows]) for i, name in enumerate(columns)}


def slice_system(path, v_degree, w_degree):
    """Value and gm/Id rows of each point in turn, weighted so that 1 % in either counts alike."""
    header, columns = read_sweep(path)
    thermal = BOLTZMANN * (float(header["temp"]) + KELVIN) / CHARGE
    vgs, vds = np.abs(columns["vgs"]), np.abs(columns["vds"])
    current, gm = np.abs(columns["id"]), columns["gm_ac"] / columns["id"]
    w = np.sqrt(vds ** 2 + (2 * thermal) ** 2)
    v = vgs - vds / 2 + (w - 2 * thermal) / 2
    vmin, vmax, wmin, wmax = v.min(), v.max(), w.min(), w.max()
    v_scaled = 2 * (v - vmin) / (vmax - vmin) - 1
    w_scaled = 2 * (w - wmin) / (wmax - wmin) - 1
    values = legendre.legvander2d(v_scaled, w_scaled, [v_degree, w_degree])
    v_slopes = np.stack([legendre.legval(v_scaled, legendre.legder(np.eye(v_degree + 1)[i]))
                         for i in range(v_degree + 1)], axis=1) * (2 / (vmax - vmin))
    w_values = legendre.legvander(w_scaled, w_degree)
    slopes = np.einsum("pi,pj->pij", v_slopes, w_values).reshape(len(v), -1)
    response = np.log(current) - np.log(np.tanh(vds / (2 * thermal)))
    matrix = np.empty((2 * len(v), values.shape[1]))
    matrix[0::2], matrix[1::2] = values, slopes
    target = np.empty(2 * len(v))
    target[0::2], target[1::2] = response, gm
    weights = np.empty(2 * len(v))
    weights[0::2], weights[1::2] = 1.0, 1.0 / gm ** 2
    return matrix, target, weights, np.repeat(np.arange(len(v)), 2)


def run_slice(path, v_degree, w_degree, terms, k, seed):
    matrix, target, weights, points = slice_system(path, v_degree, w_degree)
    weighted_matrix, weighted_target = weighted(matrix, target, weights)
    coefficients, _, rank, singular = np.linalg.lstsq(weighted_matrix, weighted_target, rcond=None)
    show("coefficients", *coefficients)
    show("condition", singular[0] / singular[-1])
    steps, stopped = omp_path(matrix, target, weights, terms)
    for index, step_coefficients, residual in steps:
        print("step", index, repr(float(residual)), *[repr(float(value)) for value in step_coefficients])
    if stopped is not None:
        print("stopped", stopped)
    fold_of = np.array(fold_of_points(points.max() + 1, k, seed))[points]
    cross_validate(matrix, target, weights, fold_of, k, terms)


# Bayesian model fusion

FUSION_ETAS = [1e-8, 1e-7, 1e-6, 1e-5, 1e-4, 1e-3, 1e-2, 1e-1, 1.0, 10.0, 100.0]
FLOOR_SHARE = 1e-6


def fusion_solve(matrix, target, weights, prior, eta):
    """The closed form (G^T W G + eta D) c = G^T W y + eta D prior, D = 1 / scale^2."""
    scales = np.maximum(np.abs(prior), FLOOR_SHARE * np.max(np.abs(prior)))
    penalty = eta / scales ** 2
    gram = matrix.T @ (weights[:, None] * matrix) + np.diag(penalty)
    return np.linalg.solve(gram, matrix.T @ (weights * target) + penalty * prior)


def fusion_errors(matrix, target, weights, prior, held_of):
    """Weighted squared error of each group of held rows, fitted without them, over the etas."""
    curve = []
    for eta in FUSION_ETAS:
        total = 0.0
        for held in held_of:
            train = ~held
            coefficients = fusion_solve(matrix[train], target[train], weights[train], prior, eta)
            total += np.sum(weights[held] * (target[held] - matrix[held] @ coefficients) ** 2)
        curve.append(total / np.sum(weights))
    return curve


def run_fusion(path, v_degree, w_degree, count, seed, eta_index):
    """Fusion on a subset of the slice, the prior the slice's least squares with every
    other coefficient raised by a fifth and the rest lowered by a fifth."""
    matrix, target, weights, points = slice_system(path, v_degree, w_degree)
    weighted_matrix, weighted_target = weighted(matrix, target, weights)
    full, _, _, _ = np.linalg.lstsq(weighted_matrix, weighted_target, rcond=None)
    prior = full * np.array([1.2 if index % 2 == 0 else 0.8 for index in range(len(full))])
    kept = sorted(shuffle(points.max() + 1, seed)[:count])
    rows = np.isin(points, kept)
    matrix, target, weights = matrix[rows], target[rows], weights[rows]
    renumbered = np.searchsorted(kept, points[rows])
    show("prior", *prior)
    show("solve", *fusion_solve(matrix, target, weights, prior, FUSION_ETAS[eta_index]))
    show("loo", *fusion_errors(matrix, target, weights, prior, [renumbered == point for point in range(count)]))
    if count >= 5:
        fold_of = np.array(fold_of_points(count, 5, seed))[renumbered]
        show("kfold", *fusion_errors(matrix, target, weights, prior, [fold_of == fold for fold in range(5)]))


def main(arguments):
    modes = {"lstsq": run_lstsq, "omp": run_omp, "kfold": run_kfold, "basis": run_basis, "bench": run_bench}
    if arguments[:1] == ["slice"]:
        if len(arguments) != 7:
            raise CaseError("usage: numerics_reference.py slice SWEEP_FILE U_DEGREE W_DEGREE TERMS FOLDS SEED")
        path, *settings = arguments[1:]
        run_slice(path, *[number(word, "slice setting", integer=True) for word in settings])
        return
    if arguments[:1] == ["fusion"]:
        if len(arguments) != 7:
            raise CaseError("usage: numerics_reference.py fusion SWEEP_FILE V_DEGREE W_DEGREE POINTS SEED ETA_INDEX")
        path, *settings = arguments[1:]
        run_fusion(path, *[number(word, "fusion setting", integer=True) for word in settings])
        return
    if len(arguments) != 2 or arguments[0] not in modes:
        raise CaseError(f"usage: numerics_reference.py {'|'.join(modes)} CASE_FILE")
    mode, path = arguments
    case = read_case(path)
    modes[mode](case)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CaseError as problem:
        print(f"ervolt: numerics reference: {problem}", file=sys.stderr)
        sys.exit(1)
