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


def plan(counts):
    """Inner grid position of every unit: {(row, column): group}, with every group's centroid at the centre.

    Units go in pairs that mirror each other through the centre, so each pair's centroid is the
    centre. Pairs are handed out from the centre outwards, each to the group that has the largest
    share of its pairs still to come, so that every group spans the array.
    """
    if not counts or min(counts) < 1:
        raise ValueError(f"groups {counts} need one unit or more each")
    total = sum(counts)
    rows, columns = shape(total)
    odd = [index for index, count in enumerate(counts) if count % 2]
    centre_cell = rows % 2 == 1 and columns % 2 == 1
    if len(odd) != (1 if centre_cell else 0):
        raise ValueError(f"groups {counts} cannot share one centroid: {len(odd)} groups have an odd count")

    placed = {}
    needed = [count // 2 for count in counts]
    if centre_cell:
        placed[(rows // 2, columns // 2)] = odd[0]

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
