"""LEF template check."""

import argparse
import sys

from ecrow import lefread
from ecrow import rules as table
from ecrow.lef import CLASSES, SUPPLIES, SUPPLY_LAYER

# Far below the 5 nm manufacturing grid, so that 1 nm off a limit fails
TOLERANCE = 1e-6


def um(value):
    """A length in um with three decimals, or more where it has them."""
    text = f"{value:.6f}".rstrip("0")
    whole, _, fraction = text.partition(".")
    return f"{whole}.{fraction.ljust(3, '0')}"


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def whole(value):
    return abs(value - round(value)) <= TOLERANCE


def check_site(site, rules):
    """Refusals of a SITE against the rule table."""
    problems = []
    if site.name != rules.site.name:
        problems.append(f"site {site.name}: not the template's site, measured {site.name}, limit {rules.site.name}")
    elif site.size is None:
        problems.append(f"site {site.name}: no SIZE")
    else:
        for what, value, limit in (("width", site.size[0], rules.site.width), ("height", site.size[1], rules.site.height)):
            if abs(value - limit) > TOLERANCE:
                problems.append(f"site {site.name}: SIZE {what} differs from the rule table, measured {um(value)} um, "
                                f"limit {um(limit)} um")
    return problems


def check_macro(macro, rules):
    """Refusals of one MACRO against the rule table, one line each."""
    name, site, pins = macro.name, rules.site, rules.pins
    problems = []

    # Check the outline, class and site
    if macro.size is None:
        problems.append(f"{name}: no SIZE")
    else:
        width, height = macro.size
        if not whole(width / site.width) or round(width / site.width) < 1:
            problems.append(f"{name}: SIZE width is not a whole number of sites, measured {um(width)} um, "
                            f"limit a multiple of {um(site.width)} um")
        if abs(height - site.height) > TOLERANCE:
            problems.append(f"{name}: SIZE height is not one site, measured {um(height)} um, limit {um(site.height)} um")
    if macro.cell_class not in CLASSES:
        problems.append(f"{name}: CLASS is not one that the LEF reference allows, measured {macro.cell_class}, "
                        f"limit one of {', '.join(CLASSES)}")
    if macro.site != site.name:
        problems.append(f"{name}: SITE is not the template's, measured {macro.site}, limit {site.name}")

    # Check the supply pins
    for pin in macro.pins.values():
        if pin.signal:
            continue
        if pin.name not in SUPPLIES or pin.use != SUPPLIES[pin.name]:
            wanted = SUPPLIES.get(pin.name, "SIGNAL")
            problems.append(f"{name} {pin.name}: USE does not match the pin, measured {pin.use}, limit {wanted}")
        layers = sorted({layer for layer, _ in pin.shapes})
        if layers != [SUPPLY_LAYER]:
            problems.append(f"{name} {pin.name}: supply pin layers, measured {' '.join(layers) or 'none'}, "
                            f"limit {SUPPLY_LAYER}")

    # Check every signal pin rectangle on its own
    track = getattr(rules.tracks, pins.layer)
    centres = {}
    for pin in macro.pins.values():
        if not pin.signal:
            continue
        if not pin.shapes:
            problems.append(f"{name} {pin.name}: no PORT shapes, measured 0 rectangles, limit at least 1")
        centres[pin.name] = []
        for layer, (x0, y0, x1, y1) in pin.shapes:
            if layer != pins.layer:
                problems.append(f"{name} {pin.name}: rectangle off the pin layer, measured {layer}, limit {pins.layer}")
                continue
            if x1 - x0 < pins.min_width - TOLERANCE:
                problems.append(f"{name} {pin.name}: rectangle narrower than a pin, measured width {um(x1 - x0)} um, "
                                f"limit {um(pins.min_width)} um")
            centre = (x0 + x1) / 2
            index = round((centre - track.offset) / track.pitch)
            nearest = track.offset + index * track.pitch
            on_track = abs(centre - nearest) <= TOLERANCE
            if not on_track:
                problems.append(f"{name} {pin.name}: rectangle centre off the {pins.layer} tracks, measured x {um(centre)} um, "
                                f"limit x {um(nearest)} um (track {index})")
            centres[pin.name].append((centre, index if on_track else None))

    # Check pin pairs for a shared track and for the least distance between centre lines
    names = sorted(centres)
    for first_index, first in enumerate(names):
        for second in names[first_index + 1:]:
            shared = sorted(({index for _, index in centres[first]} & {index for _, index in centres[second]}) - {None})
            for index in shared:
                problems.append(f"{name} {first} and {second}: share {pins.layer} track {index}, measured 2 pins, limit 1")
            distances = [abs(a - b) for a, _ in centres[first] for b, _ in centres[second]]
            if distances and min(distances) < pins.min_pitch - TOLERANCE:
                problems.append(f"{name} {first} and {second}: centre lines too close, measured {um(min(distances))} um, "
                                f"limit {um(pins.min_pitch)} um")
    return problems


def summary(macro, rules):
    """One line on a cell that passes."""
    track = getattr(rules.tracks, rules.pins.layer)
    placed = []
    for pin in sorted(macro.pins.values(), key=lambda pin: pin.name):
        if pin.signal:
            indexes = sorted({round(((x0 + x1) / 2 - track.offset) / track.pitch) for _, (x0, _, x1, _) in pin.shapes})
            placed.append(f"{pin.name} on track {' '.join(str(index) for index in indexes)}")
    sites = round(macro.size[0] / rules.site.width)
    return f"{macro.name}: pass, {plural(sites, 'site')}, CLASS {macro.cell_class}, {', '.join(placed) or 'no signal pins'}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold LEF abstracts to the template's rule table")
    parser.add_argument("lefs", nargs="+", metavar="LEF", help="LEF files to check")
    args = parser.parse_args(argv)
    rules = table.load()

    # Read every file before judging any
    libraries, owners = [], {}
    try:
        for path in args.lefs:
            library = lefread.read(path)
            if not library.macros and not library.sites:
                raise lefread.LefReadError(f"{path}: holds no MACRO and no SITE")
            for name in library.macros:
                if name in owners:
                    raise lefread.LefReadError(f"{path}: MACRO {name} is also in {owners[name]}")
                owners[name] = path
            libraries.append(library)
    except lefread.LefReadError as error:
        print(f"lefcheck: {error}", file=sys.stderr)
        return 2

    # Judge sites and cells
    refused, passed = [], 0
    for library in libraries:
        for site in library.sites.values():
            problems = check_site(site, rules)
            for line in problems:
                print(f"refused {line}")
            if problems:
                refused.append(site.name)
            else:
                print(f"site {site.name}: pass, {um(site.size[0])} by {um(site.size[1])} um")
        for macro in library.macros.values():
            problems = check_macro(macro, rules)
            for line in problems:
                print(f"refused {line}")
            if problems:
                refused.append(macro.name)
            else:
                passed += 1
                print(summary(macro, rules))
    if refused:
        print(f"lefcheck: {len(refused)} refused ({', '.join(refused)}), {plural(passed, 'cell')} pass")
        return 1
    sites = sum(len(library.sites) for library in libraries)
    print(f"lefcheck: {plural(passed, 'cell')} and {plural(sites, 'site')} pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
