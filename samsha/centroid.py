import itertools
import math


def counts(bits, fixed=()):
    """Unit counts of an array's groups: binary bits first (bit i holds 2^i units), then the fixed groups."""
    found = [2**bit for bit in range(bits)] + list(fixed)
    if not found or min(found) < 1:
        raise ValueError(f"groups {found} need one group or more, each of one unit or more")
    return found


def shape(total):
    """Rows and columns of the inner grid that holds exactly total units, as square as the count allows."""
    if total < 1:
        raise ValueError("a capacitor array needs one unit or more")
    rows = max(r for r in range(1, math.isqrt(total) + 1) if total % r == 0)
    return rows, total // rows


def _triples(rows, columns, taken):
    """Sets of three free cells whose offsets from the centre sum to zero, each disjoint from its own
    mirror image, the most compact first."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)

    def offset(cell):
        return round(cell[0] - centre[0]), round(cell[1] - centre[1])

    free = sorted((row, column) for row in range(rows) for column in range(columns) if (row, column) not in taken)
    found = []
    for triple in itertools.combinations(free, 3):
        offsets = [offset(cell) for cell in triple]
        if any(sum(axis) for axis in zip(*offsets)):
            continue
        mirrored = {(rows - 1 - row, columns - 1 - column) for row, column in triple}
        if mirrored & set(triple) or mirrored & taken:
            continue
        spread = sum(dy * dy + dx * dx for dy, dx in offsets)
        found.append((spread, triple))
    return [triple for _, triple in sorted(found)]


def plan(counts):
    """Inner grid position of every unit: {(row, column): group}, with every group's centroid at the centre.

    Units go in pairs that mirror each other through the centre, so each pair's centroid is the
    centre. Where both grid sides are odd, one odd group takes the centre cell, and the other odd
    groups are taken two at a time: one of them takes three cells whose offsets from the centre sum
    to zero, and the other the mirror image of those three. Pairs are handed out from the centre
    outwards, each to the group that has the largest share of its pairs still to come, so that every
    group spans the array.
    """
    if not counts or min(counts) < 1:
        raise ValueError(f"groups {counts} need one unit or more each")
    total = sum(counts)
    rows, columns = shape(total)
    odd = [index for index, count in enumerate(counts) if count % 2]
    centre_cell = rows % 2 == 1 and columns % 2 == 1
    if odd and not centre_cell:
        raise ValueError(f"groups {counts} cannot share one centroid: the {rows} x {columns} grid has no centre "
                         f"cell, so no group can have an odd count")

    placed = {}
    needed = [count // 2 for count in counts]
    if odd:
        # the smallest odd group takes the centre, because a single unit can sit nowhere else
        middle = min(odd, key=lambda index: (counts[index], index))
        placed[(rows // 2, columns // 2)] = middle
        rest = [index for index in odd if index != middle]
        single = [index for index in rest if counts[index] < 3]
        if single:
            raise ValueError(f"groups {counts} cannot share one centroid: group {single[0]} holds one unit "
                             f"and the centre cell is taken by group {middle}")
        for first, second in zip(rest[::2], rest[1::2]):
            triples = _triples(rows, columns, set(placed))
            if not triples:
                raise ValueError(f"groups {counts} cannot share one centroid: the {rows} x {columns} grid has "
                                 f"no free cells for the odd groups {first} and {second}")
            for row, column in triples[0]:
                placed[(row, column)] = first
                placed[(rows - 1 - row, columns - 1 - column)] = second
            needed[first] -= 1
            needed[second] -= 1

    def distance(cell):
        row, column = cell
        dy, dx = row - (rows - 1) / 2, column - (columns - 1) / 2
        return (round(dx * dx + dy * dy, 6), round(math.atan2(dy, dx), 6))

    cells = [(row, column) for row in range(rows) for column in range(columns)]
    pairs = sorted({min(cell, (rows - 1 - cell[0], columns - 1 - cell[1])) for cell in cells} - set(placed), key=distance)
    given = [0] * len(counts)
    for cell in pairs:
        group = max(
            (index for index in range(len(counts)) if given[index] < needed[index]),
            key=lambda index: ((needed[index] - given[index]) / needed[index], counts[index], -index),
        )
        given[group] += 1
        placed[cell] = group
        placed[(rows - 1 - cell[0], columns - 1 - cell[1])] = group
    return placed


def dummy_count(counts):
    """Units of the dummy ring around the inner grid."""
    rows, columns = shape(sum(counts))
    return (rows + 2) * (columns + 2) - rows * columns
