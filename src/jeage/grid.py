# ---------------------------------------------------------------------------
# grid.py  Table interpolation and added index points
# ---------------------------------------------------------------------------

import math
from bisect import bisect_right

from .errors import FlowError

# The arcs bound of the specification: 5 % or 2 ps, whichever is larger.
# An index point is added where interpolation misses by more than half of it.
BOUND_PCT      = 5.0
BOUND_NS       = 0.002
INSERT_SHARE   = 0.5
TIMING_TABLES  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Least external load of an output indexed by its net's total capacitance, and
# the decimals of pF to which its added first point is rounded up, as the kit's
LEAST_EXTERNAL_PF = 0.0005
INDEX_DECIMALS    = 7


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

def interval(index, value):
    """Position of the interval of INDEX that holds VALUE; the ends extrapolate."""
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise FlowError(f"index {index} is not rising with at least two points")
    return min(max(bisect_right(index, value) - 1, 0), len(index) - 2)


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value of a table at (X, Y), as OpenSTA reads a two-axis table."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise FlowError(f"table of {len(values)} rows does not fit its "
                        f"{len(index_1)} by {len(index_2)} index")
    i, j = interval(index_1, x), interval(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


# ---------------------------------------------------------------------------
# Load index of an output with a capacitance of its own
# ---------------------------------------------------------------------------

def total_load_index(kit_index, capacitance, least=LEAST_EXTERNAL_PF):
    """Load index in total net capacitance for an output whose own pin carries CAPACITANCE.

    OpenSTA looks such a table up at the external load plus the pin's
    capacitance. The kit's points that leave an external load of at least LEAST
    are kept, and the point CAPACITANCE plus LEAST leads them, so that no deck
    asks for less than LEAST on the output.
    """
    if not capacitance > 0:
        raise FlowError(f"an output capacitance of {capacitance} pF cannot set a load index")
    scale = 10 ** INDEX_DECIMALS
    first = math.ceil((capacitance + least) * scale - 1e-6) / scale
    kept = [value for value in kit_index if value - capacitance >= least - 1e-12]

    # A kit point between the exact and the rounded first point serves as the first
    index = kept if kept and kept[0] <= first else [first] + kept
    if len(index) < 2:
        raise FlowError(f"no point of the kit's index {kit_index} lies {least} pF above the "
                        f"output's {capacitance} pF")
    return index


# ---------------------------------------------------------------------------
# Refined grid
# ---------------------------------------------------------------------------

def halved(index):
    """INDEX with the midpoint of every interval inserted."""
    values = []
    for low, high in zip(index, index[1:]):
        values += [low, 0.5 * (low + high)]
    return values + [index[-1]]


def bound(value):
    return max(BOUND_PCT / 100.0 * abs(value), BOUND_NS)


def bound_share(difference, reference):
    """DIFFERENCE as a share of the 5 % or 2 ps bound of REFERENCE."""
    return abs(difference) / bound(reference)


def miss(tables, index_1, index_2, fine_1, fine_2, fine_tables):
    """Worst miss of TABLES against the fine tables at the fine points off their grid.

    Returns (share of the bound, table, slew, load, interpolated, simulated), or
    None when every fine point lies on the grid.
    """
    worst = None
    on_1, on_2 = set(index_1), set(index_2)
    for a, x in enumerate(fine_1):
        for b, y in enumerate(fine_2):
            if x in on_1 and y in on_2:
                continue
            for name in TIMING_TABLES:
                simulated = fine_tables[name][a][b]
                guess = interpolate(index_1, index_2, tables[name], x, y)
                share = bound_share(guess - simulated, simulated)
                if worst is None or share > worst[0]:
                    worst = (share, name, x, y, guess, simulated)
    return worst


def positions(values, index, what):
    """Where each value of INDEX sits within VALUES, an index that may hold added points."""
    found = []
    for value in index:
        place = next((k for k, v in enumerate(values) if math.isclose(v, value, rel_tol=1e-9)),
                     None)
        if place is None:
            raise FlowError(f"{what}: the kit's index value {value} is not among {values}")
        found.append(place)
    return found


def subgrid(fine_tables, fine_1, fine_2, index_1, index_2):
    rows = [fine_1.index(x) for x in index_1]
    columns = [fine_2.index(y) for y in index_2]
    return {name: [[table[a][b] for b in columns] for a in rows]
            for name, table in fine_tables.items()}


def misses_half_bound(tables, index_1, index_2, fine_tables, a, b, x, y):
    for name in TIMING_TABLES:
        simulated = fine_tables[name][a][b]
        guess = interpolate(index_1, index_2, tables[name], x, y)
        if abs(guess - simulated) > INSERT_SHARE * bound(simulated):
            return True
    return False


def add_index_points(fine_tables, index_1, index_2):
    """Index vectors with every midpoint that interpolation misses by over half the bound.

    FINE_TABLES hold every table on the halved grid of INDEX_1 by INDEX_2. The
    midpoint of a slew interval adds its slew, and one of a load interval its
    load. A centre point is judged afterwards, against the table with those
    points, and adds both of its values where it still misses.
    """
    fine_1, fine_2 = halved(index_1), halved(index_2)
    for name in TIMING_TABLES:
        table = fine_tables.get(name)
        if table is None or len(table) != len(fine_1) or any(len(r) != len(fine_2) for r in table):
            raise FlowError(f"table {name} does not cover the halved {len(fine_1)} by "
                            f"{len(fine_2)} grid")
    coarse = subgrid(fine_tables, fine_1, fine_2, index_1, index_2)

    # Midpoints along one axis
    added_1, added_2 = set(), set()
    for a, x in enumerate(fine_1):
        for b, y in enumerate(fine_2):
            if (a + b) % 2 and misses_half_bound(coarse, index_1, index_2, fine_tables, a, b, x, y):
                (added_1 if a % 2 else added_2).add(x if a % 2 else y)

    # Centres of cells, against the table with those points
    axis_1 = sorted(set(index_1) | added_1)
    axis_2 = sorted(set(index_2) | added_2)
    axis_tables = subgrid(fine_tables, fine_1, fine_2, axis_1, axis_2)
    for a, x in enumerate(fine_1):
        for b, y in enumerate(fine_2):
            if a % 2 and b % 2 and not (x in added_1 and y in added_2) and misses_half_bound(
                    axis_tables, axis_1, axis_2, fine_tables, a, b, x, y):
                added_1.add(x)
                added_2.add(y)

    new_1 = sorted(set(index_1) | added_1)
    new_2 = sorted(set(index_2) | added_2)
    tables = subgrid(fine_tables, fine_1, fine_2, new_1, new_2)
    return {"index_1": new_1, "index_2": new_2, "tables": tables,
            "added_index_1": sorted(added_1), "added_index_2": sorted(added_2),
            "miss_before": miss(coarse, index_1, index_2, fine_1, fine_2, fine_tables),
            "miss_after": miss(tables, new_1, new_2, fine_1, fine_2, fine_tables)}
