from huesteer import InputError

COLUMNS = 9
ROWS = 7


def centre(rows=ROWS, columns=COLUMNS):
    return (rows - 1) / 2, (columns - 1) / 2


def mirror(place, rows=ROWS, columns=COLUMNS):
    row, column = place
    return rows - 1 - row, columns - 1 - column


def switching_order(rows=ROWS, columns=COLUMNS):
    """(row, column) of the unit that code k + 1 turns on, for k from 0."""
    # Pairs alternate between the inside and the outside of the grid to spread a quadratic gradient
    if rows % 2 == 0 or columns % 2 == 0 or rows < 1 or columns < 1:
        raise InputError(f"a {columns} by {rows} grid has no centre unit; both sides must be odd")
    middle = (rows // 2, columns // 2)
    middle_row, middle_column = centre(rows, columns)
    pairs = []
    for row in range(rows):
        for column in range(columns):
            place = (row, column)
            if place < mirror(place, rows, columns):
                distance = (row - middle_row) ** 2 + (column - middle_column) ** 2
                pairs.append((distance, place))
    pairs.sort()

    order = [middle]
    inside, outside = 0, len(pairs) - 1
    take_inside = True
    while inside <= outside:
        if take_inside:
            place = pairs[inside][1]
            inside += 1
        else:
            place = pairs[outside][1]
            outside -= 1
        order += [place, mirror(place, rows, columns)]
        take_inside = not take_inside
    return order


def check_order(order, rows=ROWS, columns=COLUMNS):
    """Failures of an order: a unit missing or repeated, or an odd code whose on-set centroid is off the centre."""
    failures = []
    expected = {(row, column) for row in range(rows) for column in range(columns)}
    if len(order) != len(expected) or set(map(tuple, order)) != expected:
        missing = sorted(expected - set(map(tuple, order)))
        failures.append(f"the order holds {len(order)} places for {len(expected)} units"
                        + (f", missing {missing[:3]}" if missing else ", with repeats"))
        return failures
    middle_row, middle_column = centre(rows, columns)
    row_sum = column_sum = 0
    for index, (row, column) in enumerate(order):
        row_sum += row
        column_sum += column
        code = index + 1
        if code % 2 == 1:
            offset = (row_sum / code - middle_row, column_sum / code - middle_column)
            if max(abs(offset[0]), abs(offset[1])) > 1e-9:
                failures.append(f"code {code}: on-set centroid is {offset[0]:+.3f} rows, {offset[1]:+.3f} columns "
                                "from the centre")
    return failures
