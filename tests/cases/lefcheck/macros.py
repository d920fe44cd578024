"""Small LEF abstracts for the template and access check tests."""

SITE_WIDTH = 0.48
SITE_HEIGHT = 4.07
RAIL = 0.295
BAR_BOTTOM, BAR_TOP = 0.47, 3.60


def number(value):
    """A length in um with three decimals, or four where it has them."""
    text = f"{value:.4f}"
    return text[:-1] if text.endswith("0") else text


def bar(x, width=0.17, bottom=BAR_BOTTOM, top=BAR_TOP, layer="li1"):
    """One pin rectangle centred on x."""
    return layer, (x - width / 2, bottom, x + width / 2, top)


def two_pin(**changes):
    """Pins A and Y on li1 tracks 1 and 2 of a three-site cell, with changes by pin name."""
    pins = {"A": [bar(0.72)], "Y": [bar(1.20)]}
    pins.update(changes)
    return pins


def text(name, pins, sites=3, width=None, height=SITE_HEIGHT, cell_class="CORE", site="ecrow_hv", obs=(),
         supplies=None):
    """A one-macro LEF file with VGND and VPWR rails and the given signal pins and OBS."""
    width = round(sites * SITE_WIDTH, 4) if width is None else width
    if supplies is None:
        supplies = {"VGND": ("GROUND", "met1", (0, 0, width, RAIL)),
                    "VPWR": ("POWER", "met1", (0, height - RAIL, width, height))}
    lines = ["# Test case for the LEF checks", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", f"  CLASS {cell_class} ;", f"  FOREIGN {name} 0.000 0.000 ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {number(width)} BY {number(height)} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]

    # Signal pins, then the rails
    for pin, shapes in pins.items():
        lines += [f"  PIN {pin}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT"]
        for layer, rect in shapes:
            lines += [f"      LAYER {layer} ;", f"        RECT {' '.join(number(value) for value in rect)} ;"]
        lines += ["    END", f"  END {pin}"]
    for pin, (use, layer, rect) in supplies.items():
        lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT",
                  f"      LAYER {layer} ;", f"        RECT {' '.join(number(value) for value in rect)} ;", "    END",
                  f"  END {pin}"]
    if obs:
        lines.append("  OBS")
        for layer, rect in obs:
            lines += [f"    LAYER {layer} ;", f"      RECT {' '.join(number(value) for value in rect)} ;"]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(folder, name, pins, **options):
    path = folder / f"{name}.lef"
    path.write_text(text(name, pins, **options))
    return path
