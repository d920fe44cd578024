"""ecrow__dlxtp_1 layout."""

from ecrow import row, sticks, strips
from ecrow import rules as table
from ecrow.rules import nm, track_x

NAME = "ecrow__dlxtp_1"
SITES = 17
CLASS = "CORE"
PINS = {"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT"}
FUNCTIONS = {"Q": "IQ"}
LATCH = {"state": "IQ", "enable": "GATE", "data_in": "D"}

# Wiring heights (um): M's lane above the n strips, GP's and MB's lanes below the p strips, GN's met1 track
M_LANE = (1.24, 1.41)
MB_LANE = (2.37, 2.54)
GP_LANE = (2.71, 2.88)
MET1_Y = 1.665


def layout():
    rules = table.load()
    draw = rules.draw
    result = sticks.check(sticks.from_table(sticks.DLXTP_1), rules)
    shapes = row.frame(SITES)
    strips.draw(result, shapes, rules)
    half = nm(draw.licon) // 2
    mcon, side, end = nm(draw.mcon), nm(draw.met1_mcon_side), nm(draw.met1_mcon_end)
    pad_low = nm(rules.bands.gate_contact_bottom) - nm(draw.li1_licon_end)
    pad_high = nm(rules.bands.gate_contact_bottom) + nm(draw.licon) + nm(draw.li1_licon_end)
    found = strips.straps(result, rules)

    def x(track):
        return track_x(rules, track)

    def cross(net):
        """A vertical li1 over the net's n and p contact straps, joining them through the channel."""
        low = next(box for name, box in found if name == net and box[1] < pad_low)
        high = next(box for name, box in found if name == net and box[3] > pad_high)
        shapes.add("li1", low[0], low[1], low[2], high[3])
        return low[0], low[2]

    # Cross the channel with GN, GP, M and MB over their own contacts
    gn, gp, m, mb = (cross(net) for net in ("GN", "GP", "M", "MB"))

    # Run GP below the p strips to MN3's pad on track 7, which the poly bridge joins to MP4's pad on track 9
    shapes.add("li1", gp[0], nm(GP_LANE[0]), x(7) + half, nm(GP_LANE[1]))
    shapes.add("li1", x(7) - half, pad_high, x(7) + half, nm(GP_LANE[1]))

    # Run M above the n strips to its pad on track 12, which the poly bridge joins to MN7 and MP7
    shapes.add("li1", m[0], nm(M_LANE[0]), x(12) + half, nm(M_LANE[1]))
    shapes.add("li1", x(12) - half, nm(M_LANE[0]), x(12) + half, pad_low)

    # Run MB below the p strips back to its pad on track 11
    shapes.add("li1", x(11) - half, nm(MB_LANE[0]), mb[1], nm(MB_LANE[1]))
    shapes.add("li1", x(11) - half, pad_high, x(11) + half, nm(MB_LANE[1]))

    # Join GN's crossing and pads over met1, each pad dropped to the met1 track by a short li1 stub
    # The wire is the least met1 width between its contacts, so that a via on the next met1 track keeps its spacing.
    y = nm(MET1_Y)
    width = nm(rules.tracks.met1.width)
    centres = [(gn[0] + gn[1]) // 2] + [x(track) for track in (4, 6, 10)]
    for track in (4, 6, 10):
        shapes.add("li1", x(track) - half, y - mcon // 2, x(track) + half, pad_low)
    for centre in centres:
        shapes.add("mcon", centre - mcon // 2, y - mcon // 2, centre + mcon // 2, y + mcon // 2)
        shapes.add("met1", centre - mcon // 2 - end, y - mcon // 2 - side, centre + mcon // 2 + end,
                   y + mcon // 2 + side)
    shapes.add("met1", centres[0], y - width // 2, centres[-1], y + width // 2)
    return row.design(NAME, shapes)
