"""SKY130 layer map."""

# GDS layer and datatype of each kit layer and purpose
GDS = {
    ("nwell", "drawing"): (64, 20),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("li1", "drawing"): (67, 20),
    ("li1", "pin"): (67, 16),
    ("li1", "label"): (67, 5),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "pin"): (68, 16),
    ("met1", "label"): (68, 5),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "pin"): (69, 16),
    ("met2", "label"): (69, 5),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "pin"): (70, 16),
    ("met3", "label"): (70, 5),
    ("via3", "drawing"): (70, 44),
    ("met4", "drawing"): (71, 20),
    ("met4", "pin"): (71, 16),
    ("met4", "label"): (71, 5),
    ("via4", "drawing"): (71, 44),
    ("met5", "drawing"): (72, 20),
    ("met5", "pin"): (72, 16),
    ("met5", "label"): (72, 5),
    ("hvi", "drawing"): (75, 20),
    ("hvntm", "drawing"): (125, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("areaid.standardc", "drawing"): (81, 4),
    ("prBoundary", "drawing"): (235, 4),
}


def number(name, purpose="drawing"):
    """(layer, datatype) of a kit layer, or an error naming it."""
    try:
        return GDS[(name, purpose)]
    except KeyError:
        raise KeyError(f"no GDS layer for {name} {purpose}") from None
