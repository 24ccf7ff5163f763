"""Latch-up reach of the taps"""

# Every value is in nm. Keep this module free of record and layout imports, because the record checks its finger
# widths here and layout/pair.py imports the record.

# latch-up: every diffusion lies within this distance of the centre of a tap contact, in x and in y
TAP_REACH = 15000

# Kit rules of the tap contact and the via under the track ends
LICON = 170
LICON_TAP_ENCLOSE_ONE = 120
VIA2 = 200

# Drain band and guard ring of the pair cell
DRAIN_TRACKS = 2
DRAIN_TRACK_OFFSET = 700
TRACK_PITCH = 600
TRACK_END = VIA2 // 2 + 150
RING_CLEARANCE = 1000


def tap_distance_nm(finger_width_nm: int) -> int:
    """Farthest distance from a finger's diffusion to the centre of a tap contact across the drain band.

    Each outer row has taps only beyond its drain band, so the far edge of its diffusion sets
    the reach. Inner rows sit closer to their tap strip, and the ring's sides lie beyond the
    dummies.
    """
    band = DRAIN_TRACK_OFFSET + (DRAIN_TRACKS - 1) * TRACK_PITCH + TRACK_END
    return finger_width_nm + band + RING_CLEARANCE + LICON_TAP_ENCLOSE_ONE + LICON // 2
