"""Ring-down of the output after a kick."""

import numpy as np

from measure import MeasureError

EARLY_PEAK_MIN = 5e-3


def ring(time, differential, common, kick_time, early=0.5e-9, last=1e-9, witness=None):
    """Return the early peak and the late peak of a kicked record, in volts.

    The early peak is the largest differential or common-mode output in the
    first half nanosecond after the kick (or the move of a witness node, for a
    kick that cannot reach the AC-coupled outputs); under 5 mV the kick did not
    reach the circuit and the record proves nothing.
    """
    time = np.asarray(time, dtype=float)
    if time[-1] - kick_time < early + last:
        raise MeasureError("the record is too short after the kick")
    both = np.maximum(np.abs(differential), np.abs(common))
    early_part = (time >= kick_time) & (time <= kick_time + early)
    late_part = time >= time[-1] - last
    if witness is None:
        early_peak = float(np.max(both[early_part]))
    else:
        # A kick that the outputs cannot show is proven at a witness node, which
        # may take until the last nanosecond to move
        witness = np.asarray(witness, dtype=float)
        before = witness[time < kick_time]
        if before.size == 0:
            raise MeasureError("the witness record starts after the kick")
        witness_part = (time >= kick_time) & ~late_part
        early_peak = float(np.max(np.abs(witness[witness_part] - before[-1])))
    late_peak = float(np.max(both[late_part]))
    if early_peak < EARLY_PEAK_MIN:
        raise MeasureError(f"the kick reached the output at only {1e3 * early_peak:.2f} mV")
    return early_peak, late_peak


def ring_about_rest(time, value, kick_time, last=1e-9):
    """Return how far a kicked node moved and how far it still rings, in volts.

    The move is the largest step from the node's value just before the first
    kick, up to the last nanosecond. The ring is the largest departure from the
    node's own mean over the last nanosecond, so that a node that rests at a
    DC level reads zero once it is quiet.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[-1] - kick_time < 0.5e-9 + last:
        raise MeasureError("the record is too short after the kick")
    before = value[time < kick_time]
    if before.size == 0:
        raise MeasureError("the record starts after the kick")
    late_part = time >= time[-1] - last
    moving_part = (time >= kick_time) & ~late_part
    moved = float(np.max(np.abs(value[moving_part] - before[-1])))
    late = value[late_part]
    rings = float(np.max(np.abs(late - np.mean(late))))
    return moved, rings
