class PlacementError(ValueError):
    pass


def paired_rows(rows, columns, counts):
    """Assigns rows x columns units to devices in common centroid, two devices to a row.

    Devices are taken in pairs (0 and 1, 2 and 3, ...) of equal unit count. Each pair owns
    whole rows, spread over the array so that the rows of every pair are symmetric about the
    middle, and a row holds its pair in an A B B A pattern whose phase alternates from one row
    of the pair to the next. Every row is the reverse of its mirror row, so that each device's
    centroid is the array's centre. A row never holds more than two devices, which keeps the
    routing channel above it to six nets.

    Returns a list of rows (bottom first), each a list of device indices.
    """
    if rows < 1 or columns < 1:
        raise PlacementError(f"an array of {rows} x {columns} units has no units")
    if sum(counts) != rows * columns:
        raise PlacementError(
            f"{sum(counts)} units of {len(counts)} devices do not fill {rows} x {columns} units")
    if len(counts) % 2:
        raise PlacementError(f"{len(counts)} devices cannot be paired in rows")
    if columns % 2 or rows % 2:
        raise PlacementError(f"a {rows} x {columns} array has no row mirror for every row")
    pairs = []
    for first in range(0, len(counts), 2):
        a, b = counts[first], counts[first + 1]
        if a != b:
            raise PlacementError(f"devices {first} and {first + 1} have {a} and {b} units, not equal")
        if (a + b) % columns:
            raise PlacementError(f"devices {first} and {first + 1} do not fill whole rows of {columns}")
        need = (a + b) // columns
        if need % 2:
            raise PlacementError(f"devices {first} and {first + 1} fill an odd number of rows")
        pairs.append((first, need))

    # fill the lower half of the rows, pair by pair in turn, then mirror it
    half = rows // 2
    left = {first: need // 2 for first, need in pairs}
    order = []
    while len(order) < half:
        progressed = False
        for first, _ in pairs:
            if left[first] and len(order) < half:
                order.append(first)
                left[first] -= 1
                progressed = True
        if not progressed:
            break
    if len(order) != half or any(left.values()):
        raise PlacementError("the rows of the device pairs do not fill the array")
    # A B B A within the lower half reads P0 P1 P1 P0: reverse every second round
    width = len(pairs)
    rounds = [order[i:i + width] for i in range(0, half, width)]
    lower = []
    for index, chunk in enumerate(rounds):
        lower.extend(chunk if index % 2 == 0 else chunk[::-1])

    grid = []
    phase = {}
    for first in lower:
        a, b = first, first + 1
        flip = phase.get(first, 0)
        phase[first] = 1 - flip
        row = []
        for column in range(columns):
            quarter = (column + (2 if flip else 0)) % 4
            row.append(a if quarter in (0, 3) else b)
        grid.append(row)
    for row in reversed(grid[:half]):
        grid.append(row[::-1])
    return grid


def centroid(assignment, device):
    cells = [(r, c) for r, row in enumerate(assignment) for c, d in enumerate(row) if d == device]
    return (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))
