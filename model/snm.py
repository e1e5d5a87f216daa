"""Butterfly static noise margin"""

import argparse
import sys

import numpy as np

GRID_POINTS = 20001
ZERO_TOLERANCE = 1e-9
END_TOLERANCE = 1e-3


class CurveError(ValueError):
    """A transfer curve that cannot be used."""


def _clean_curve(curve, label):
    # check shape and values
    try:
        inputs, outputs = curve
        inputs = np.asarray(inputs, dtype=float)
        outputs = np.asarray(outputs, dtype=float)
    except (TypeError, ValueError) as error:
        raise CurveError(f"{label}: not a pair of numeric arrays ({error})") from None
    if inputs.ndim != 1 or outputs.ndim != 1:
        raise CurveError(f"{label}: the arrays must be one-dimensional")
    if inputs.size != outputs.size:
        raise CurveError(f"{label}: {inputs.size} inputs against {outputs.size} outputs")
    if inputs.size < 3:
        raise CurveError(f"{label}: {inputs.size} points, at least 3 are needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise CurveError(f"{label}: NaN or infinite values")

    # sort by input voltage
    order = np.argsort(inputs, kind="stable")
    inputs = inputs[order]
    outputs = outputs[order]
    if np.any(np.diff(inputs) <= 0):
        raise CurveError(f"{label}: input voltages repeat, so the curve is not a function")
    return inputs, outputs


def _diagonal_offset(offset, position, direction, label):
    # Index the curve by c = QB - Q. An inverting curve crosses each line of that
    # c once, so c must move strictly in the given direction along the input.
    if not np.all(direction * np.diff(offset) > 0):
        raise CurveError(f"{label}: gain of +1 or more somewhere, not an inverting curve")
    if direction < 0:
        return offset[::-1], position[::-1]
    return offset, position


def butterfly_snm(curve_a, curve_b):
    """Largest-square SNM of each lobe of a butterfly.

    curve_a is the half that drives Q, as (QB, Q) samples, and curve_b the half
    that drives QB, as (Q, QB) samples, in either sweep order. Returns a dict with
    snm_q0 (the lobe of the state Q low), snm_q1 (Q high) and snm (the lesser),
    all in volts. A lobe that does not close gives 0.
    """
    in_a, out_a = _clean_curve(curve_a, "curve A")
    in_b, out_b = _clean_curve(curve_b, "curve B")

    # both curves in the (Q, QB) plane, indexed by c = QB - Q
    offset_a, q_a = _diagonal_offset(in_a - out_a, out_a, 1, "curve A")
    offset_b, q_b = _diagonal_offset(out_b - in_b, in_b, -1, "curve B")
    low = max(offset_a[0], offset_b[0])
    high = min(offset_a[-1], offset_b[-1])
    if not high > low:
        raise CurveError("the two curves share no diagonal, so they do not form a butterfly")

    # side of the square between the curves along each diagonal
    grid = np.linspace(low, high, GRID_POINTS)
    side = np.interp(grid, offset_a, q_a) - np.interp(grid, offset_b, q_b)

    # Lobes are runs of one sign bounded by a crossing on each side. The end of
    # the grid counts as a crossing only where the curves meet there, as they do
    # when a stable point lies at the end of the sweep (a read butterfly). Other
    # runs that reach an end lie beyond a stable point, or in a lobe that does not
    # close, and are not lobes.
    sign = np.where(np.abs(side) > ZERO_TOLERANCE, np.sign(side), 0.0)
    edges = np.flatnonzero(np.diff(sign)) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [side.size]))
    closed_first = abs(side[0]) < END_TOLERANCE
    closed_last = abs(side[-1]) < END_TOLERANCE
    lobe_q0 = 0.0
    lobe_q1 = 0.0
    for start, stop in zip(starts, stops):
        if sign[start] == 0:
            continue
        if (start == 0 and not closed_first) or (stop == side.size and not closed_last):
            continue
        part = side[start:stop]
        if sign[start] > 0:
            lobe_q1 = max(lobe_q1, float(part.max()))
        else:
            lobe_q0 = max(lobe_q0, float(-part.min()))
    return {"snm_q0": lobe_q0, "snm_q1": lobe_q1, "snm": min(lobe_q0, lobe_q1)}


def read_wrdata(path):
    """Columns of an ngspice wrdata file, with or without its header line."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"{path}: {error}") from None
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if not lines:
        raise CurveError(f"{path}: no data")
    width = len(lines[0])
    if width < 2 or any(len(line) != width for line in lines):
        raise CurveError(f"{path}: rows of unequal or too few columns")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise CurveError(f"{path}: a value is not a number") from None
    return table.T


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def curves_from_files(paths):
    """Curve A and curve B from one or two wrdata files.

    One file holds the sweep and then Q and QB (curve A first), or the pairs
    x, Q, x, QB. Two files hold one curve each, curve A first.
    """
    if len(paths) == 1:
        columns = read_wrdata(paths[0])
        if len(columns) == 3:
            return (columns[0], columns[1]), (columns[0], columns[2])
        if len(columns) == 4:
            return (columns[0], columns[1]), (columns[2], columns[3])
        raise CurveError(f"{paths[0]}: {len(columns)} columns, expected 3 or 4")
    if len(paths) == 2:
        curves = []
        for path in paths:
            columns = read_wrdata(path)
            if len(columns) != 2:
                raise CurveError(f"{path}: {len(columns)} columns, expected 2")
            curves.append((columns[0], columns[1]))
        return tuple(curves)
    raise CurveError("give one or two files")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.snm", description=__doc__)
    parser.add_argument("files", nargs="+", help="wrdata file(s): curve A then curve B")
    parser.add_argument("--name", default="hold_snm_mv", help="figure name to print")
    parser.add_argument("--lobes", action="store_true", help="print each lobe too")
    args = parser.parse_args(argv)
    try:
        curve_a, curve_b = curves_from_files(args.files)
        result = butterfly_snm(curve_a, curve_b)
    except CurveError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    if args.lobes:
        print(f"{args.name}_q0 = {result['snm_q0'] * 1e3:.2f}")
        print(f"{args.name}_q1 = {result['snm_q1'] * 1e3:.2f}")
    print(f"{args.name} = {result['snm'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
