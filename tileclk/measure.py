"""Edge, lock, jitter and spur measurements on closed-loop waveforms."""

from pathlib import Path

import numpy as np

from .spice import SimulationError, read_wrdata


class MeasureError(ValueError):
    pass


def _series(name, values, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise MeasureError(f"{name}: need a 1-D array of at least {minimum} values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: holds NaN or Inf")
    return values


def _increasing(name, values, minimum=1):
    values = _series(name, values, minimum)
    if np.any(np.diff(values) <= 0):
        first = int(np.argmax(np.diff(values) <= 0))
        raise MeasureError(f"{name}: not strictly increasing at index {first} ({values[first]:.6g} s)")
    return values


def read_wave(path, names):
    """Time and a dict of named vectors from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path}: missing or empty")
    try:
        columns = read_wrdata(path)
    except SimulationError as error:
        raise MeasureError(str(error)) from None
    t, vectors = columns[0], columns[1:]
    if len(vectors) != len(names):
        raise MeasureError(f"{path}: {len(vectors)} vectors, expected {len(names)} ({', '.join(names)})")
    _increasing(f"{path} time", t, 2)
    return t, dict(zip(names, vectors))


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, interpolated linearly between samples."""
    t = _increasing("t", t, 2)
    v = _series("v", v, 2)
    if v.shape != t.shape:
        raise MeasureError(f"t and v differ in length ({t.size} and {v.size})")

    below = v < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def zero_crossing(errors, charges):
    """Phase error at which the charge into VINT is zero, between the two neighbouring errors that bracket it.

    The charge is piecewise linear in the error with its kink at zero, where UP and DN swap
    roles, so a line between neighbours that both sit on one side of the kink is exact. The
    charge must rise with the error and change sign exactly once.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise MeasureError(f"errors of shape {errors.shape} against charges of shape {charges.shape}")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("errors or charges hold NaN or Inf")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) <= 0):
        raise MeasureError("two cycles at the same error")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError("the charge does not rise with the error")
    if not charges[0] < 0 < charges[-1]:
        raise MeasureError(f"the charge keeps its sign from {errors[0]:g} to {errors[-1]:g} ps")
    above = int(np.argmax(charges > 0))
    low, high = above - 1, above
    return float(errors[low] - charges[low] * (errors[high] - errors[low]) / (charges[high] - charges[low]))


def _nearest(edges, times):
    after = np.clip(np.searchsorted(edges, times), 0, edges.size - 1)
    before = np.maximum(after - 1, 0)
    return np.where(np.abs(edges[before] - times) <= np.abs(edges[after] - times), before, after)


def phase_errors(ref_edges, div_edges):
    """REF edge times and e = tDIV - tREF for each REF edge paired with its DIV edge.

    Edges pair when each is the other's nearest. Unpaired edges before the first pair
    and after the last are dropped. A gap inside the paired run is a cycle slip and
    raises, because a pairing across it would hide a whole cycle of error.
    """
    ref = _increasing("REF edges", ref_edges)
    div = _increasing("DIV edges", div_edges)

    div_of_ref = _nearest(div, ref)
    ref_of_div = _nearest(ref, div)
    paired = np.flatnonzero(ref_of_div[div_of_ref] == np.arange(ref.size))
    if paired.size == 0:
        raise MeasureError("no REF edge pairs with a DIV edge")

    ref_index, div_index = paired, div_of_ref[paired]
    for name, index, edges in (("REF", ref_index, ref), ("DIV", div_index, div)):
        step = np.diff(index)
        if np.any(step != 1):
            where = edges[index[int(np.argmax(step != 1))]]
            raise MeasureError(f"cycle slip after {where * 1e9:.3f} ns: a {name} edge has no partner")

    return ref[ref_index], div[div_index] - ref[ref_index]


def lock_time(t_ref, errors, t_end, tolerance=10e-12, hold=150e-9):
    """Earliest REF edge time from which every later |e| stays within tolerance."""
    t_ref = _increasing("REF edge times", t_ref, 2)
    errors = _series("phase errors", errors, 2)
    if errors.shape != t_ref.shape:
        raise MeasureError(f"{t_ref.size} edge times but {errors.size} errors")

    # A divider that stops leaves the last REF edges unpaired, so check the pairs reach the end
    period = np.median(np.diff(t_ref))
    if np.max(np.diff(t_ref)) > 1.5 * period:
        raise MeasureError(f"REF edges have a gap after {t_ref[np.argmax(np.diff(t_ref))] * 1e9:.3f} ns")
    if t_end < t_ref[-1] or t_end - t_ref[-1] > 2 * period:
        raise MeasureError(f"paired edges end at {t_ref[-1] * 1e9:.3f} ns, run ends at {t_end * 1e9:.3f} ns")

    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if outside.size and outside[-1] == errors.size - 1:
        raise MeasureError(f"never locks: last error {errors[-1] * 1e12:.2f} ps is outside {tolerance * 1e12:.1f} ps")
    locked = t_ref[outside[-1] + 1] if outside.size else t_ref[0]
    if t_end - locked < hold:
        raise MeasureError(f"locked at {locked * 1e9:.3f} ns but the run holds only "
                           f"{(t_end - locked) * 1e9:.3f} ns of the {hold * 1e9:.0f} ns needed")
    return float(locked)


def tie(edges):
    """Time interval error of an edge train against its least-squares ideal train."""
    edges = _increasing("edges", edges, 3)
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges - edges[0], 1)
    return edges - edges[0] - (offset + slope * index)


def dj_pp(edges):
    return float(np.ptp(tie(edges)))


def tail(t, length, stop=None):
    """The last length seconds of a record, ending at stop or at the last sample if that comes first.

    ngspice can end a run a hair before its stop time, so a window that ends at the stop time
    would run past the record.
    """
    t = _increasing("t", t, 2)
    end = t[-1] if stop is None else min(stop, t[-1])
    if not length > 0 or end - length < t[0]:
        raise MeasureError(f"a tail of {length * 1e9:.1f} ns does not fit the record {t[0]:.6g} to {t[-1]:.6g} s")
    return end - length, end


def spur_dbc(t, v, f_carrier, f_offset, window=None, lobe=3):
    """Worse sideband at f_carrier +- f_offset against the carrier, in dBc.

    The power of each line is summed over lobe bins either side of it, so a line
    between bins reads the same as one on a bin.
    """
    t = _increasing("t", t, 2)
    v = _series("v", v, 2)
    if v.shape != t.shape:
        raise MeasureError(f"t and v differ in length ({t.size} and {v.size})")
    t0, t1 = window if window is not None else (t[0], t[-1])
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:.6g} to {t1:.6g} s is outside the record {t[0]:.6g} to {t[-1]:.6g} s")
    length = t1 - t0
    if f_offset * length < 2 * lobe + 2:
        raise MeasureError(f"window of {length * 1e9:.1f} ns is too short to part lines {f_offset / 1e6:.1f} MHz apart")

    # Uniform samples at 64 per carrier cycle
    count = int(round(64 * f_carrier * length))
    bounds = np.linspace(t0, t1, count + 1)

    # We average the interpolant over each sample interval instead of picking points.
    # The boxcar attenuates carrier harmonics above half the sample rate, whose own
    # sidebands would otherwise fold onto the ones we measure.
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    segment = np.clip(np.searchsorted(t, bounds, side="right") - 1, 0, t.size - 2)
    integral = area[segment] + (bounds - t[segment]) * (v[segment] + np.interp(bounds, t, v)) / 2
    samples = np.diff(integral) / np.diff(bounds)

    # Hann window and power spectrum
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * hann)) ** 2

    def line(frequency):
        center = int(round(frequency * length))
        if center - lobe < 1 or center + lobe >= power.size:
            raise MeasureError(f"{frequency / 1e9:.4g} GHz is outside the spectrum")
        return power[center - lobe:center + lobe + 1].sum()

    carrier = line(f_carrier)
    strongest = int(np.argmax(power[lobe + 1:])) + lobe + 1
    if abs(strongest - f_carrier * length) > lobe:
        raise MeasureError(f"no carrier at {f_carrier / 1e9:.4g} GHz: "
                           f"the strongest line is at {strongest / length / 1e9:.4g} GHz")

    worst = max(line(f_carrier - f_offset), line(f_carrier + f_offset))
    return float(10 * np.log10(worst / carrier))


def frequency(edges):
    """Mean frequency of an edge train, from its first and last edge."""
    edges = _increasing("edges", edges, 3)
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def cycle_counts(fast_edges, slow_edges):
    """Number of fast edges in each interval [slow[k], slow[k + 1]) of the slow train."""
    fast = _increasing("fast edges", fast_edges, 2)
    slow = _increasing("slow edges", slow_edges, 2)
    if fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise MeasureError("the fast edges do not cover the slow ones")
    return np.diff(np.searchsorted(fast, slow)).astype(int)


def slope(x, y):
    """Least-squares slope of y against x."""
    x = _series("x", x, 3)
    y = _series("y", y, 3)
    if x.shape != y.shape:
        raise MeasureError(f"x and y differ in length ({x.size} and {y.size})")
    if np.ptp(x) == 0:
        raise MeasureError("x does not vary")
    return float(np.polyfit(x, y, 1)[0])


def loop_gains(errors, cycles=60):
    """Kp, Ki and c of e[k+1] = (1 - Kp)*e[k] - Ki*(e[0] - z + ... + e[k] - z) - c, fitted over the first cycles.

    z is the integral path's own zero, which the pump's offset sets apart from the THCP's, so
    the fit holds a settled error. The step from e[0] is left out, because the THCP's first
    sample after the divider restarts has nothing to hold. The fit is an ordinary least-squares
    solve over the remaining steps. It raises if there are fewer errors than cycles, or if the
    errors hold too little to part the four terms.
    """
    errors = _series("phase errors", errors, cycles)[:cycles]
    present, following = errors[1:-1], errors[2:]
    total = np.cumsum(errors)[1:-1]
    count = np.arange(2, cycles, dtype=float)
    basis = np.column_stack([present, -total, -np.ones_like(present), count])
    if np.linalg.matrix_rank(basis) < 4:
        raise MeasureError("phase errors too plain to fit Kp, Ki and the two zeros")
    (kept, ki, offset, _), *_ = np.linalg.lstsq(basis, following, rcond=None)
    return float(1 - kept), float(ki), float(offset)


def dual_path(start, kp, ki, zero, drift, count):
    """e[k] of the sampled dual-path loop from e[0] = start, count errors in all.

    e[k+1] = (1 - Kp)(e[k] - z) + z - u[k] and u[k] = u[k-1] + Ki (e[k] - z), with u[-1] = drift,
    the DIV lag that the ring's frequency error adds in each cycle before the integral path moves.
    """
    errors = np.empty(count)
    errors[0] = start
    held = drift
    for k in range(count - 1):
        held += ki * (errors[k] - zero)
        errors[k + 1] = (1 - kp) * (errors[k] - zero) + zero - held
    return errors


FIT_ITERATIONS = 200


def loop_fit(errors):
    """Kp, Ki, zero, drift and rms residual of the dual-path loop fitted to every error of a run.

    The loop is run from the first error and its output fitted to the rest (output error), by
    damped Gauss-Newton steps from the least-squares solve of the one-cycle equation. The
    errors are handled in picoseconds so that the four terms are of similar size. Raises if
    the errors are too few or too plain to part the four terms, or if the fit does not settle
    within FIT_ITERATIONS steps.
    """
    errors = _series("phase errors", errors, 12) * 1e12
    count = errors.size

    # the one-cycle equation is linear in Kp, Ki, Kp z - u[-1] and Ki z
    total = np.cumsum(errors)[:-1]
    basis = np.column_stack([-errors[:-1], -total, np.ones(count - 1), np.arange(1, count, dtype=float)])
    if np.linalg.matrix_rank(basis) < 4:
        raise MeasureError("phase errors too plain to fit Kp, Ki, the zero and the drift")
    (kp, ki, offset, lift), *_ = np.linalg.lstsq(basis, np.diff(errors), rcond=None)
    zero = lift / ki if ki != 0 else 0.0
    terms = np.array([kp, ki, zero, kp * zero - offset])

    def residual(values):
        return dual_path(errors[0], *values, count)[1:] - errors[1:]

    scale = np.array([1e-4, 1e-5, 1e-3, 1e-3])
    damping = 1e-3
    now = residual(terms)
    cost = float(now @ now)
    for _ in range(FIT_ITERATIONS):
        jacobian = np.column_stack([(residual(terms + np.eye(4)[i] * scale[i]) - now) / scale[i] for i in range(4)])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ now
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial = residual(terms + step)
        trial_cost = float(trial @ trial)
        if np.isfinite(trial_cost) and trial_cost <= cost:
            done = cost - trial_cost <= 1e-12 * max(cost, 1e-12)
            terms, now, cost = terms + step, trial, trial_cost
            damping = max(damping / 10, 1e-9)
            if done:
                break
        else:
            damping *= 10
            if damping > 1e9:
                break
    else:
        raise MeasureError(f"the loop fit did not settle in {FIT_ITERATIONS} steps")
    kp, ki, zero, drift = terms
    if not (0 < kp < 2 and ki > 0):
        raise MeasureError(f"the loop fit gave Kp = {kp:.4g} and Ki = {ki:.4g}, no loop")
    return float(kp), float(ki), float(zero * 1e-12), float(drift * 1e-12), float(np.sqrt(cost / (count - 1)) * 1e-12)


def settled_window(t_ref, errors, tolerance=1e-12, length=40e-9):
    """Start index and span of the settled window: the earliest tail of the errors whose every
    error lies within tolerance of the tail's own mean, which must span at least length.

    The window runs from that REF edge to the last one, so it holds whole REF cycles.
    """
    t_ref = _increasing("REF edge times", t_ref, 2)
    errors = _series("phase errors", errors, 2)
    if errors.shape != t_ref.shape:
        raise MeasureError(f"{t_ref.size} edge times but {errors.size} errors")

    # mean, largest and least of every tail, from the end
    count = np.arange(errors.size, 0, -1)
    mean = np.cumsum(errors[::-1])[::-1] / count
    top = np.maximum.accumulate(errors[::-1])[::-1]
    bottom = np.minimum.accumulate(errors[::-1])[::-1]
    inside = np.flatnonzero((top - mean <= tolerance) & (mean - bottom <= tolerance))
    start = int(inside[0])
    span = t_ref[-1] - t_ref[start]
    if span < length:
        raise MeasureError(f"the errors stay within {tolerance * 1e12:g} ps of their mean for "
                           f"{span * 1e9:.1f} ns at the end, {length * 1e9:.0f} ns needed")
    return start, float(span)


def periodic_jitter(edges, ref_edges, per_cycle=16):
    """Reference-periodic pattern of an edge train, and the drift and TIE it is read beside.

    Each edge's time error against the train's least-squares line, less the mean of its REF
    cycle, is folded at per_cycle edges a cycle and averaged. A cycle starts at the edge
    nearest its REF edge, and every cycle must start within half an edge period of its own,
    so a lost or extra edge fails. Returns the pattern's peak to peak, the peak to peak of the
    cycle means, the peak to peak of the time error, and the pattern.
    """
    edges = _increasing("edges", edges, 3)
    ref = _increasing("REF edges", ref_edges, 1)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    first = int(np.argmin(np.abs(edges - ref[0])))
    cycles = min((edges.size - first) // per_cycle, ref.size)
    if cycles < 1 or abs(edges[first] - ref[0]) > period / 2:
        raise MeasureError(f"{edges.size} edges hold no whole REF cycle from {ref[0] * 1e9:.3f} ns")
    starts = edges[first:first + cycles * per_cycle:per_cycle]
    missed = np.flatnonzero(np.abs(starts - ref[:cycles]) > period / 2)
    if missed.size:
        raise MeasureError(f"REF cycle at {ref[missed[0]] * 1e9:.3f} ns does not hold {per_cycle} edges")

    error = tie(edges)
    folded = error[first:first + cycles * per_cycle].reshape(cycles, per_cycle)
    means = folded.mean(axis=1)
    pattern = (folded - means[:, None]).mean(axis=0)
    return float(np.ptp(pattern)), float(np.ptp(means)), float(np.ptp(error)), pattern
