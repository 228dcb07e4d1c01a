# ==============================================================================
# matching.py  Common-centroid finger patterns
# ==============================================================================
from altphase_sizer import DesignError
from altphase_sizer.layout.devices import Finger


def check_fingers(fingers):
    """Refuse a finger count that the A B B A pattern of two-finger units cannot place."""
    if fingers % 2:
        raise DesignError(f"finger count {fingers} is odd: the pattern needs an even count, "
                          "because two fingers share each drain")
    if fingers % 4:
        raise DesignError(f"finger count {fingers} is not a multiple of 4: "
                          "the pattern needs an even number of two-finger units per device")


def abba(fingers, first, second, source, tie, side_first, side_second):
    """Fingers and regions of two devices in units of two that share a drain.

    Units run A B B A (repeated), so both devices have their centroid at the
    row's centre, and every region that two devices share is the source. A
    dummy gate tied to `tie` closes each end.
    """
    check_fingers(fingers)
    units = ["A", "B", "B", "A"] * (fingers // 4)
    devices = {"A": (first, side_first), "B": (second, side_second)}
    row_fingers = [Finger("dummy", tie, "both")]
    regions = [tie, source]
    for unit in units:
        (name, gate, drain), side = devices[unit]
        row_fingers += [Finger(name, gate, side), Finger(name, gate, side)]
        regions += [drain, source]
    row_fingers.append(Finger("dummy", tie, "both"))
    regions.append(tie)
    return row_fingers, regions
