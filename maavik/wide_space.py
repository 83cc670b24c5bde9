"""The kit's width-dependent metal spacing rules, measured on a drawn block.

SG13G2's design rules ask for more space beside a wide line: M1.e (0.22 um beside a
Metal1 line wider than 0.3 um over a run of more than 1.0 um), M1.f (0.6 um beside one
wider than 10 um over more than 10 um), Mn.e and Mn.f (0.24 um and 0.6 um on Metal2 to
Metal5, beside lines wider than 0.39 um and 10 um) and the recommended TM2.bR (5.0 um
beside a TopMetal2 line wider than 5.0 um over more than 50 um, the wide line away from
the inductor marker). The kit's KLayout deck, which sign-off runs, measures each of them as the
separation between the metal and its own wide part. Where both lines are wide, each edge
of the space bounds a shape of both inputs and KLayout's separation gives no pair for it,
so a space between two wide lines goes unreported. Here the same rule reads:

    wide    = metal opened by the width w (every part wider than w)
    pairs   = spaces of the merged metal under s, facing over more than the run c
    miss    = a pair one of whose edges runs along the outline of wide for more than c

Each miss is reported at the middle of the space along the wide part, in the cell's own um.
"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

DBU_UM = 0.001


@dataclass(frozen=True)
class Rule:
    name: str
    layer: tuple            # GDS layer and datatype of the metal
    wide_um: float          # a line counts as wide when it is wider than this
    space_um: float         # least space beside such a line
    run_um: float           # over a parallel run of more than this
    text: str


def metal_rules():
    rules = [Rule("M1.e", (8, 0), 0.3, 0.22, 1.0, "Metal1"),
             Rule("M1.f", (8, 0), 10.0, 0.6, 10.0, "Metal1")]
    for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
        rules.append(Rule(f"M{number}.e", (layer, 0), 0.39, 0.24, 1.0, f"Metal{number}"))
        rules.append(Rule(f"M{number}.f", (layer, 0), 10.0, 0.6, 10.0, f"Metal{number}"))
    rules.append(Rule("TM2.bR", (134, 0), 5.0, 5.0, 50.0, "TopMetal2"))
    return rules


INDUCTOR_MARKER = (27, 0)   # IND, which TM2.bR leaves out


def um(value):
    return int(round(value / DBU_UM))


def misses(metal, rule, lines=None):
    """The middle of each space that misses a rule in a merged metal region, in database units of 1 nm.

    Wide parts are taken from lines (default the metal itself); every shape of the metal is
    judged beside them. A space is placed at the middle of its stretch beside the wide part."""
    half = um(rule.wide_um) // 2
    lines = metal if lines is None else lines
    wide = lines.sized(-half).sized(half) & lines
    if wide.is_empty():
        return []
    outline = wide.edges()
    pairs = metal.space_check(um(rule.space_um), False, db.Metrics.Projection, None,
                              um(rule.run_um) + 1, None)
    found = []
    for pair in pairs.each():
        for edge, facing in ((pair.first, pair.second), (pair.second, pair.first)):
            beside = db.Edges([edge]) & outline
            if beside.length() > um(rule.run_um):
                found.append(middle(beside.bbox().center(), facing))
                break
    return found


def middle(point, edge):
    """Halfway from a point on one side of a space to the facing edge's line."""
    dx, dy = edge.dx(), edge.dy()
    t = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / (dx * dx + dy * dy)
    foot = (edge.p1.x + t * dx, edge.p1.y + t * dy)
    return ((point.x + foot[0]) / 2, (point.y + foot[1]) / 2)


def check_layout(layout, cell):
    """(rule, [(x, y) in um]) for every rule that a cell misses."""
    report = []
    inductor = db.Region(cell.begin_shapes_rec(layout.layer(*INDUCTOR_MARKER)))
    for rule in metal_rules():
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*rule.layer)))
        metal.merge()
        # TM2.bR takes its wide lines away from the inductor marker and judges all TopMetal2 beside them
        lines = metal - inductor if rule.name == "TM2.bR" else None
        places = [(round(x * DBU_UM, 3), round(y * DBU_UM, 3)) for x, y in misses(metal, rule, lines)]
        if places:
            report.append((rule, sorted(places)))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="one drawn block a file, its top cell named as the file")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        layout = db.Layout()
        layout.read(path)
        tops = layout.top_cells()
        if len(tops) != 1:
            print(f"{path}: {len(tops)} top cells, expected one", file=sys.stderr)
            return 2
        cell = tops[0]
        report = check_layout(layout, cell)
        for rule, places in report:
            failed = True
            where = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places)
            print(f"{cell.name}: {rule.name}: {len(places)} under {rule.space_um} um beside {rule.text} "
                  f"wider than {rule.wide_um} um over more than {rule.run_um} um, at {where}")
        if not report:
            print(f"{cell.name}: width-dependent spacing met ({len(metal_rules())} rules)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
