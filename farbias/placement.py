"""Common-centroid placement of matched device groups on a grid."""


class PlacementError(ValueError):
    pass


def common_centroid(groups, rows):
    """Return a rows-by-columns grid of group names, point-symmetric about its centre.

    Every site and its mirror through the centre hold the same group, so each
    group's centroid is the grid centre. An odd group needs the centre site,
    which exists only when both sides of the grid are odd.
    """
    if rows < 1:
        raise PlacementError(f"rows must be at least 1, got {rows}")
    for name, count in groups.items():
        if count < 1:
            raise PlacementError(f"group {name} has {count} units, at least 1 is needed")
    total = sum(groups.values())
    if total == 0:
        raise PlacementError("no units to place")
    if total % rows:
        raise PlacementError(f"{total} units do not fill {rows} rows")
    columns = total // rows

    odd = [name for name, count in groups.items() if count % 2]
    has_centre = rows % 2 == 1 and columns % 2 == 1
    if len(odd) > (1 if has_centre else 0):
        raise PlacementError(
            f"groups {', '.join(odd)} have odd unit counts and cannot all be centred "
            f"on a {rows} by {columns} grid"
        )

    grid = [[None] * columns for _ in range(rows)]
    remaining = {name: count for name, count in groups.items()}
    if has_centre:
        # An odd total always has exactly one odd group here
        grid[rows // 2][columns // 2] = odd[0]
        remaining[odd[0]] -= 1

    # Half of the sites in row-major order, each paired with its mirror
    sites = [(r, c) for r in range(rows) for c in range(columns)]
    half = [s for s in sites if s < (rows - 1 - s[0], columns - 1 - s[1])]

    # Spread the groups over the half so that none bunches at one edge
    pairs = {name: count // 2 for name, count in remaining.items()}
    total_pairs = sum(pairs.values())
    placed = {name: 0 for name in pairs}
    for index, (r, c) in enumerate(half):
        step = index + 1
        name = max(
            (n for n in pairs if placed[n] < pairs[n]),
            key=lambda n: (pairs[n] * step / total_pairs - placed[n], pairs[n]),
        )
        placed[name] += 1
        grid[r][c] = name
        grid[rows - 1 - r][columns - 1 - c] = name
    return grid


def centroid(grid, name):
    """Centroid of a group in grid units, as (row, column)."""
    sites = [(r, c) for r, row in enumerate(grid) for c, cell in enumerate(row) if cell == name]
    if not sites:
        raise PlacementError(f"group {name} is not on the grid")
    return (
        sum(r for r, _ in sites) / len(sites),
        sum(c for _, c in sites) / len(sites),
    )
