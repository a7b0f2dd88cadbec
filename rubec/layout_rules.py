"""Latch-up tie distance (LU.b) and wide-metal spacing of a drawn cell, measured on its GDS."""

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_DISTANCE = 20.0    # um, LU.b
DISK_POINTS = 128      # the inscribed polygon falls 0.03 % short of the circle
RESOLUTION = 0.01      # um, of the farthest distance


@dataclasses.dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width: float   # lines wider than this, um
    run: float     # over a parallel run longer than this, um
    space: float   # keep this much space beside them, um


WIDE_RULES = (
    WideRule("M1.e", (8, 0), 0.3, 1.0, 0.22),
    WideRule("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *(rule for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
      for rule in (WideRule(f"M{number}.e", layer, 0.39, 1.0, 0.24), WideRule(f"M{number}.f", layer, 10.0, 10.0, 0.6))),
    WideRule("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
)


class LayoutError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _um(layout, value):
    return int(round(value / layout.dbu))


def grown(ties, layout, distance):
    radius = _um(layout, distance)
    disk = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), DISK_POINTS)
    return ties.minkowski_sum(disk).merged()


def tie_regions(layout, cell):
    """N+ active outside any N-well, and the P+ substrate ties outside it."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    return (activ - psd) - nwell, (activ & psd) - nwell


def farthest_from_tie(layout, cell):
    """Largest distance from any point of N+ active outside a well to the nearest substrate tie, um.
    None where there is no such N+; infinity where there is N+ but no tie."""
    nplus, ties = tie_regions(layout, cell)
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return float("inf")
    box = nplus.bbox() + ties.bbox()
    low, high = 0.0, (box.width() + box.height()) * layout.dbu
    while high - low > RESOLUTION:
        middle = 0.5 * (low + high)
        if (nplus - grown(ties, layout, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def untied(layout, cell, distance=TIE_DISTANCE):
    """The parts of N+ active outside a well that lie farther than distance from every substrate tie."""
    nplus, ties = tie_regions(layout, cell)
    if ties.is_empty():
        return nplus
    return nplus - grown(ties, layout, distance)


def wide_spacing(layout, cell, rules=WIDE_RULES):
    """Edge pairs closer than each rule's space beside a line wider than its width, over a run above its run."""
    found = {}
    for rule in rules:
        metal = region(layout, cell, rule.layer)
        half = _um(layout, rule.width / 2)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, _um(layout, rule.space), False, db.Metrics.Euclidian, None,
                                       _um(layout, rule.run) + 1, None)
        if not pairs.is_empty():
            found[rule.name] = pairs
    return found


def measure(path):
    layout, cell = load(path)
    farthest = farthest_from_tie(layout, cell)
    spacing = wide_spacing(layout, cell)
    return {
        "cell": cell.name,
        "farthest_tie_um": farthest,
        "untied_um2": untied(layout, cell).area() * layout.dbu ** 2,
        "wide_spacing": {name: pairs.count() for name, pairs in spacing.items()},
    }


def passed(result):
    return result["untied_um2"] == 0 and not result["wide_spacing"]


def report(result):
    farthest = result["farthest_tie_um"]
    distance = "no N+ outside a well" if farthest is None else f"{farthest:.2f} um"
    lines = [f"{result['cell']}: LU.b farthest N+ from a substrate tie {distance} (at most {TIE_DISTANCE:g} um)"]
    if result["untied_um2"]:
        lines.append(f"{result['cell']}: LU.b {result['untied_um2']:.3f} um2 of N+ lies farther than {TIE_DISTANCE:g} um")
    spacing = ", ".join(f"{name} {count}" for name, count in sorted(result["wide_spacing"].items())) or "none"
    lines.append(f"{result['cell']}: wide-metal spacing violations {spacing}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", type=Path)
    args = parser.parse_args(argv)
    failed = False
    for path in args.layouts:
        try:
            result = measure(path)
        except LayoutError as error:
            print(f"layout rules: {error}", file=sys.stderr)
            failed = True
            continue
        print(report(result))
        failed |= not passed(result)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
