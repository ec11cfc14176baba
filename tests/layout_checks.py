import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

from bias import centroid_pattern, check_centroids, pattern_text, row_lengths
from records import SizesError


def outcome(call):
    try:
        return f"ok {call()}"
    except (SizesError, RuntimeError) as error:
        return f"stop {error}"


def placed(grid, moved=None, shift=0.0):
    units = []
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            x = column + (shift if (row, column) == moved else 0.0)
            units.append((name, x, float(row)))
    return units


design = {"reference": 34, "always": 22, "leg3": 8, "leg2": 4, "leg1": 2, "leg0": 1}
grid = centroid_pattern(design, 3, "case")
print("lengths", outcome(lambda: row_lengths(71, 3, "case")))
print("lengths_none", outcome(lambda: row_lengths(4, 3, "case")))
print("pattern", pattern_text(grid))
print("counts", sorted((name, sum(row.count(name) for row in grid)) for name in design))
print("two_odd", outcome(lambda: centroid_pattern({"a": 3, "b": 5}, 3, "case")))
print("centred", outcome(lambda: check_centroids(placed(grid), "case")))

# one unit of a group moved just past the tolerance, once each way
reference_at = next((row, column) for row, names in enumerate(grid) for column, name in enumerate(names) if name == "reference")
print("moved_right", outcome(lambda: check_centroids(placed(grid, reference_at, 0.035), "case")))
print("moved_left", outcome(lambda: check_centroids(placed(grid, reference_at, -0.035), "case")))
print("moved_inside", outcome(lambda: check_centroids(placed(grid, reference_at, 0.033), "case")))

# two groups of unequal size, each off centre, in both orders
uneven = [("a", 0.0, 0.0), ("a", 1.0, 0.0), ("b", 2.0, 0.0), ("b", 3.0, 0.0), ("b", 4.0, 0.0)]
print("uneven", outcome(lambda: check_centroids(uneven, "case")))
print("uneven_reversed", outcome(lambda: check_centroids(list(reversed(uneven)), "case")))
