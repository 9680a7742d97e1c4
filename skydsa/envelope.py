# ----------------------------------------------------------------------------
# envelope.py  tone amplitude and settling from transients
# ----------------------------------------------------------------------------
import numpy as np

from . import MeasureError


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the tone at frequency in [start, stop], over whole periods.

    A least-squares fit of cosine, sine and offset to the simulator's own time points,
    so that uneven steps and interpolation add no error.
    """
    period = 1 / frequency
    cycles = int(np.floor((stop - start) / period + 1e-6))
    if cycles < 1:
        raise MeasureError("a window shorter than one period")
    stop = start + cycles * period
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 8 * cycles:
        raise MeasureError("fewer than 8 time points a period in the window")
    angle = 2 * np.pi * frequency * time[inside]
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, value[inside], rcond=None)
    return float(np.hypot(cosine, sine))


def envelope(time, value, frequency, start, stop, cycles=4):
    """Window centres and amplitudes of sliding windows of some cycles, stepped by one period."""
    period = 1 / frequency
    starts = np.arange(start, stop - cycles * period + 1e-15, period)
    if not len(starts):
        raise MeasureError("no window fits")
    amplitude = np.array([tone_amplitude(time, value, frequency, t, t + cycles * period) for t in starts])
    return starts + cycles * period / 2, amplitude


def settling_time(centres, level_db, edge, tolerance_db, final_window):
    """Time from edge until level stays within tolerance of its final value.

    The final value is the mean level over the last final_window seconds. If the level still
    leaves the band inside that window, the run is too short to tell, which raises MeasureError.
    """
    centres, level_db = np.asarray(centres), np.asarray(level_db)
    tail = centres >= centres[-1] - final_window
    if tail.sum() < 2:
        raise MeasureError("the final window holds too few points")
    final = float(np.mean(level_db[tail]))
    outside = np.nonzero((np.abs(level_db - final) > tolerance_db) & (centres > edge))[0]
    if not len(outside):
        return 0.0, final
    settled = centres[outside[-1] + 1] if outside[-1] + 1 < len(centres) else centres[-1]
    if settled >= centres[-1] - final_window:
        raise MeasureError("the level has not settled before the final window, so the run is too short")
    return float(settled - edge), final


def excursion(centres, level_db, edge, final):
    """Signed largest departure of the level from its final value after the edge, in dB."""
    centres, level_db = np.asarray(centres), np.asarray(level_db)
    after = level_db[centres > edge] - final
    if not len(after):
        raise MeasureError("no level after the edge")
    return float(after[np.argmax(np.abs(after))])
