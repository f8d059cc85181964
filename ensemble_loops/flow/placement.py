# -----------------------------------------------------------------------------
# placement.py   Common-centroid unit grids
# -----------------------------------------------------------------------------


class PlacementError(ValueError):
    pass


def common_centroid(devices, units, rows):
    """Grid of device names, point-symmetric about its centre.

    The first half of the slots, in row order, takes the devices in turn; the
    second half is the first turned by 180 degrees, so each device's units come
    in pairs placed symmetrically about the centre.
    """
    if units < 2 or units % 2:
        raise PlacementError(f"units per device must be even and at least 2, got {units}")
    total = len(devices) * units
    if rows < 1 or total % rows:
        raise PlacementError(f"{total} units do not fill {rows} rows")
    columns = total // rows

    grid = [[None] * columns for _ in range(rows)]
    for index in range(total // 2):
        row, column = divmod(index, columns)
        name = devices[index % len(devices)]
        grid[row][column] = name
        grid[rows - 1 - row][columns - 1 - column] = name
    return grid


def centroids(grid, pitch_x=1.0, pitch_y=1.0):
    """Mean slot position of each device, with slot (0, 0) at the origin."""
    sums = {}
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            x, y, count = sums.get(name, (0.0, 0.0, 0))
            sums[name] = (x + column * pitch_x, y + row * pitch_y, count + 1)
    return {name: (x / count, y / count) for name, (x, y, count) in sums.items()}


def centre(grid, pitch_x=1.0, pitch_y=1.0):
    return ((len(grid[0]) - 1) * pitch_x / 2, (len(grid) - 1) * pitch_y / 2)
