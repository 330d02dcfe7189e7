# Latch-up tie distance and wide-metal spacing
import sys

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# LU.b: every part of an N+ area outside a well within this distance of a substrate tie
TIE_DISTANCE_UM = 20.0

# wide-metal spacing: (layer, wider than, run above, space), all in um
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [(name, 10.0, 10.0, 0.6) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]


class LayoutError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected exactly one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def lu_b(layout, top):
    """Return the N+ pieces outside a well that lie too far from every substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)

    # Grow the ties in 0.5 um isotropic steps. One large step cuts the corners badly, and
    # these steps reach 19.88 um along a diagonal, so the measure errs on the safe side.
    reach = ties.dup()
    step = um(layout, 0.5)
    for _ in range(int(round(TIE_DISTANCE_UM / 0.5))):
        reach = reach.sized(step, step, 0)
    return list((nplus - reach).each())


def wide_spacing(layout, top):
    """Return (layer, space, edge pair) for every gap beside a wide line that is too small."""
    found = []
    for name, wider, run, space in WIDE_RULES:
        metal = region(layout, top, METALS[name])
        if metal.is_empty():
            continue

        # Keep the parts wider than the limit: an opening by half of it removes exactly
        # that width and anything narrower
        half = um(layout, wider / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue

        # Find every gap under the space with a parallel run above the limit, then keep
        # those whose run lies along the wide part
        longest = um(layout, run)
        pairs = metal.space_check(um(layout, space), False, db.Metrics.Projection, None,
                                  longest + 1, None)
        along = wide.sized(1)
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                if db.Edges([edge]).inside_part(along).length() > longest:
                    found.append((name, space, pair))
                    break
    return found


def measure(path):
    layout, top = load(path)
    cell = top.name
    far = lu_b(layout, top)
    for piece in far:
        box = piece.bbox().to_dtype(layout.dbu)
        print(f"rules: {cell} LU.b N+ area at {box} lies over {TIE_DISTANCE_UM} um from a substrate tie")
    close = wide_spacing(layout, top)
    for name, space, pair in close:
        print(f"rules: {cell} {name} gap of {pair.distance() * layout.dbu:.3f} um beside a wide line "
              f"(at least {space} um) at {pair.bbox().to_dtype(layout.dbu)}")
    print(f"rules: {cell} {len(far)} LU.b and {len(close)} wide-metal spacing violations")
    return len(far), len(close)


def main(paths):
    if not paths:
        print("rules: no layout given", file=sys.stderr)
        return 2
    lu_total = 0
    space_total = 0
    for path in paths:
        print(f"rules: measuring {path}")
        try:
            lu_count, space_count = measure(path)
        except LayoutError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 1
        lu_total += lu_count
        space_total += space_count
    print(f"lu_b_violations = {lu_total}")
    print(f"wide_space_violations = {space_total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
