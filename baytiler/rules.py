import klayout.db as kdb

from .checks import CheckError, Result


def _layer(layout, top, kit, name, check):
    if name not in kit.layers:
        raise CheckError(f"{check}: the {kit.name} table has no layer {name}")
    index = layout.find_layer(*kit.layers[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


# LATCH-UP
def check_latchup(cell, layout, top, kit):
    """LU.b: every part of an N+ area outside a well lies within the tie distance of a substrate tie."""
    if "latchup" not in kit.own_rules:
        raise CheckError(f"latchup: the {kit.name} table has no latch-up rule")
    rule = kit.own_rules["latchup"]
    region = {name: _layer(layout, top, kit, name, "latchup") for name in ("diff", "tap", "psdm", "nwell", "poly")}
    active = region["diff"] + region["tap"]
    if active.is_empty():
        raise CheckError("latchup: no diffusion in the cell, nothing to judge")
    nplus = active - region["psdm"] - region["nwell"] - region["poly"]
    ties = (active & region["psdm"]) - region["nwell"]
    distance = rule["tie_distance"]
    # Sizing cuts the corners of the ties inside the true circle, so a point near a corner
    # may be reported although it is just within reach. It never passes a point beyond it.
    far = nplus - ties.sized(distance)
    if far.is_empty():
        return Result("latchup", cell, True,
                      f"{nplus.count()} N+ areas outside wells, all within {distance / 1000:g} um of {ties.count()} ties")
    box = far.bbox()
    return Result("latchup", cell, False,
                  f"N+ beyond {distance / 1000:g} um of a substrate tie: {far.count()} parts, "
                  f"within ({box.left / 1000:g}, {box.bottom / 1000:g}) to ({box.right / 1000:g}, {box.top / 1000:g}) um")


# WIDE METAL
def check_wide_metal(cell, layout, top, kit):
    """Space beside wide lines over a long parallel run, one row of the table a rule."""
    rules = kit.own_rules.get("wide_metal")
    if not rules:
        raise CheckError(f"wide_metal: the {kit.name} table has no wide-metal rule")
    misses, judged = [], 0
    for rule in rules:
        for name in rule["layers"]:
            metal = _layer(layout, top, kit, name, "wide_metal")
            if metal.is_empty():
                continue
            judged += 1
            half = rule["width"] // 2
            wide = metal.sized(-half).sized(half)        # the parts wider than the rule's width
            # Unshielded, because the wide part's own edges lie on the metal's and would shield the pair.
            pairs = wide.separation_check(metal, rule["space"], False, kdb.Metrics.Projection,
                                          None, rule["run"] + 1, None, False)
            if not pairs.is_empty():
                first = pairs.bbox()
                misses.append(f"{rule['name']} on {name}: {pairs.count()} places under {rule['space'] / 1000:g} um, "
                              f"first within ({first.left / 1000:g}, {first.bottom / 1000:g}) um")
    if not judged:
        raise CheckError("wide_metal: no metal of any rule in the cell, nothing to judge")
    if misses:
        return Result("wide_metal", cell, False, "; ".join(misses))
    return Result("wide_metal", cell, True, f"{judged} layer and rule pairs judged, no space under its limit")
