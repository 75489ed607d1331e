"""Measurements on the waveforms of one transient: threshold crossings, slews, charges, and the
bracket of a constraint search. Times are in seconds, levels in volts, currents in amperes."""

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that found nothing to measure: no crossing, no settled level."""


def crossing(time, wave, level, rising, after=0.0, before=None, name="wave"):
    """Time of the first crossing of level in the given sense after a time, by linear
    interpolation between the simulated points."""
    time = np.asarray(time)
    wave = np.asarray(wave)
    if len(time) != len(wave) or len(time) < 2:
        raise MeasureError(f"{name}: {len(time)} times against {len(wave)} values")
    a, b = wave[:-1], wave[1:]
    if rising:
        hit = (a < level) & (b >= level)
    else:
        hit = (a > level) & (b <= level)
    hit &= time[1:] > after
    if before is not None:
        hit &= time[:-1] < before
    found = np.flatnonzero(hit)
    if len(found) == 0:
        sense = "rising" if rising else "falling"
        span = f"after {after:.4g} s" + (f" and before {before:.4g} s" if before is not None else "")
        raise MeasureError(f"{name}: no {sense} crossing of {level:.4g} V {span}")
    i = found[0]
    t = time[i] + (level - a[i]) * (time[i + 1] - time[i]) / (b[i] - a[i])
    return max(t, after)


def crosses(time, wave, level, rising, after=0.0, before=None):
    """Whether the wave crosses the level in that sense within the window."""
    try:
        crossing(time, wave, level, rising, after, before)
    except MeasureError:
        return False
    return True


def delay(time, start, end, vdd, start_rising, end_rising, after, before=None, name="arc"):
    """50% of start to 50% of end, both after a time."""
    t0 = crossing(time, start, 0.5 * vdd, start_rising, after, before, f"{name} input")
    t1 = crossing(time, end, 0.5 * vdd, end_rising, t0, before, f"{name} output")
    return t1 - t0


def slew(time, wave, vdd, rising, after, before=None, name="wave"):
    """20% to 80% of the swing, in either sense."""
    low, high = 0.2 * vdd, 0.8 * vdd
    if rising:
        t0 = crossing(time, wave, low, True, after, before, name)
        t1 = crossing(time, wave, high, True, t0, before, name)
    else:
        t0 = crossing(time, wave, high, False, after, before, name)
        t1 = crossing(time, wave, low, False, t0, before, name)
    return t1 - t0


def charge(time, current, start, end):
    """Integral of a current over [start, end], by the trapezoid rule on the simulated points,
    with the ends interpolated."""
    time = np.asarray(time)
    current = np.asarray(current)
    # the simulator's last time point may differ from the stop time in the last digit
    slack = 1e-6 * (time[-1] - time[0])
    if time[-1] < end <= time[-1] + slack:
        end = time[-1]
    if not (time[0] <= start < end <= time[-1]):
        raise MeasureError(f"charge window {start:.4g} to {end:.4g} s lies outside the run "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(end, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def level_at(time, wave, at):
    return float(np.interp(at, np.asarray(time), np.asarray(wave)))


def settled(time, wave, vdd, at, expect, share=0.1):
    """Whether the wave sits within a share of the swing of the rail that expect names."""
    value = level_at(time, wave, at)
    rail = vdd if expect else 0.0
    return abs(value - rail) <= share * vdd


def window(time, wave, start, stop):
    """The wave's simulated points inside a window, with its two ends interpolated."""
    time = np.asarray(time)
    wave = np.asarray(wave)
    if len(time) != len(wave) or len(time) < 2:
        raise MeasureError(f"{len(time)} times against {len(wave)} values")
    # the simulator's last time point may differ from the stop time in the last digit
    slack = 1e-6 * (time[-1] - time[0])
    if time[-1] < stop <= time[-1] + slack:
        stop = time[-1]
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    return np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))


def strays(values, rails, vdd):
    """How far each node strays from the rail it must hold: values gives each node's voltage,
    or its points over a window, and rails the rail as a share of the supply (1.0 or 0.0).
    Returns the greatest distance in volts and the voltage at it, by node."""
    if not rails or set(values) != set(rails):
        raise MeasureError(f"levels of {sorted(values)} against rails of {sorted(rails)}")
    out = {}
    for name, rail in rails.items():
        if rail not in (0.0, 1.0):
            raise MeasureError(f"{name}: a rail of {rail}, not 0 or 1")
        levels = np.atleast_1d(np.asarray(values[name], dtype=float))
        if levels.size == 0 or not np.all(np.isfinite(levels)):
            raise MeasureError(f"{name}: no finite levels")
        distance = np.abs(levels - rail * vdd)
        farthest = int(np.argmax(distance))
        out[name] = (float(distance[farthest]), float(levels[farthest]))
    return out


def off_rail(values, rails, vdd, share=0.1):
    """The nodes that stray more than the share of the supply from the rail they must hold, with
    the voltage farthest from it. A node at the other rail is lost as well."""
    return {name: level for name, (distance, level) in strays(values, rails, vdd).items() if distance > share * vdd}


def captured(time, wave, vdd, value, start, stop, share=0.1):
    """Whether the wave crosses half the supply toward the value (1.0 or 0.0) after start, does
    not cross back before stop, and ends within a share of the swing of that rail: the verdict of
    a hold search on Q."""
    rising = value > 0
    if not crosses(time, wave, 0.5 * vdd, rising, start, stop):
        return False
    t_q = crossing(time, wave, 0.5 * vdd, rising, start, stop)
    return not crosses(time, wave, 0.5 * vdd, not rising, t_q, stop) and settled(time, wave, vdd, stop, rising, share)


def boundary(candidates, verdicts, works_above):
    """The bracket of a search pass over candidates in ascending order.

    works_above: the constraint holds for large values (setup, recovery, pulse width, hold,
    removal all grow safer as the candidate grows). Returns (fail, work): the greatest failing
    candidate below the least candidate from which every larger one works, and that candidate.
    fail is None when every candidate works, work is None when the largest fails.
    """
    if len(candidates) != len(verdicts) or not candidates:
        raise MeasureError(f"{len(candidates)} candidates against {len(verdicts)} verdicts")
    if any(b <= a for a, b in zip(candidates, candidates[1:])):
        raise MeasureError("search candidates are not in ascending order")
    if not works_above:
        raise MeasureError("every kh_lp constraint search works above its boundary")
    if not verdicts[-1]:
        return candidates[-1], None
    k = len(verdicts) - 1
    while k > 0 and verdicts[k - 1]:
        k -= 1
    return (candidates[k - 1] if k > 0 else None), candidates[k]


class Search:
    """A constraint search: a fixed number of passes, each over a fixed number of candidates.

    The first pass spans [low, high], the bracket of the neighbouring table point. A pass that
    finds a bracket is followed by one over the points inside it; a pass where every candidate
    worked, or every one failed, is followed by one a whole span lower, or higher. The result is
    the least candidate found to work with every larger candidate working too, so it never lies
    on the failing side of the search's own boundary. A search whose passes found no bracket
    fails.
    """

    def __init__(self, low, high, count, passes, name="search"):
        if not (high > low) or count < 3 or passes < 1:
            raise MeasureError(f"{name}: bad search {low}..{high} with {count} candidates and {passes} passes")
        self.low, self.high = low, high
        self.count, self.passes = count, passes
        self.name = name
        self.done = 0
        self.fail = None
        self.work = None
        self.values = {}

    def candidates(self):
        if self.fail is not None and self.work is not None:
            step = (self.work - self.fail) / (self.count + 1)
            return [self.fail + (i + 1) * step for i in range(self.count)]
        step = (self.high - self.low) / (self.count - 1)
        return [self.low + i * step for i in range(self.count)]

    def record(self, candidates, verdicts, values=None):
        """Takes the verdicts of one pass, and for an interpolated result the measured value of
        each candidate; returns whether another pass is due."""
        if len(candidates) != len(verdicts) or (values is not None and len(values) != len(candidates)):
            raise MeasureError(f"{self.name}: {len(candidates)} candidates against {len(verdicts)} verdicts")
        if values is not None:
            self.values.update(zip(candidates, values))
        candidates, verdicts = list(candidates), list(verdicts)
        if self.fail is not None and self.fail < candidates[0]:
            candidates, verdicts = [self.fail] + candidates, [False] + verdicts
        if self.work is not None and self.work > candidates[-1]:
            candidates, verdicts = candidates + [self.work], verdicts + [True]
        fail, work = boundary(candidates, verdicts, works_above=True)
        self.done += 1
        span = self.high - self.low
        if work is None:
            self.fail = fail
            self.low, self.high = self.high, self.high + span
        elif fail is None:
            self.work = work
            self.low, self.high = self.low - span, self.low
        else:
            self.fail, self.work = fail, work
        return self.done < self.passes

    def result(self):
        if self.fail is None or self.work is None:
            raise MeasureError(f"{self.name}: no bracket after {self.done} passes")
        return self.work

    def interpolated(self, limit):
        """Where the measured value crosses its limit, on the line between the bracket's ends;
        the working end where the failing one measured nothing. For a value that grows ever
        faster as the candidate shrinks (CLK to Q against setup), the line lies above the curve,
        so the point lies on the working side of the true one."""
        work = self.result()
        low, high = self.values.get(self.fail), self.values.get(work)
        if low is None or high is None or not np.isfinite(low) or not low > limit >= high:
            return work
        return self.fail + (low - limit) * (work - self.fail) / (low - high)

    def resolution(self):
        return self.work - self.fail


class Bisection:
    """A search of a fixed number of passes for the boundary between the working and the
    failing side of one value: a first pass over a fixed list, then one midpoint a pass.

    works_above: the side on which the value works (True for setup and hold, whose data may
    move earlier or later; False for an added clock lag). Where the first list does not hold
    both sides, each later pass steps one span of the list beyond the end that it missed, so
    the boundary is still found within the passes. The result is the last candidate found to
    work, on the working side of every failing one.
    """

    def __init__(self, candidates, passes, works_above=True, name="search"):
        candidates = list(candidates)
        if len(candidates) < 2 or any(b <= a for a, b in zip(candidates, candidates[1:])):
            raise MeasureError(f"{name}: the first list must hold two candidates or more in ascending order")
        if passes < 1:
            raise MeasureError(f"{name}: {passes} passes")
        self.first = candidates
        self.span = candidates[-1] - candidates[0]
        self.passes = passes
        self.works_above = works_above
        self.name = name
        self.done = 0
        self.work = None
        self.fail = None
        self.tried = {}

    def candidates(self):
        if self.done == 0:
            return list(self.first)
        if self.work is not None and self.fail is not None:
            return [0.5 * (self.work + self.fail)]
        toward_work = self.fail is not None
        end = self.fail if toward_work else self.work
        step = self.span if self.works_above == toward_work else -self.span
        return [end + step]

    def record(self, candidates, verdicts):
        """Takes the verdicts of one pass; returns whether another pass is due."""
        if len(candidates) != len(verdicts) or not candidates:
            raise MeasureError(f"{self.name}: {len(candidates)} candidates against {len(verdicts)} verdicts")
        if self.done >= self.passes:
            raise MeasureError(f"{self.name}: a pass beyond the {self.passes} planned")
        for value, works in zip(candidates, verdicts):
            self.tried[value] = bool(works)
        ordered = sorted(self.tried, reverse=self.works_above)
        # walk from the working extreme: the boundary lies at the first failure
        work = fail = None
        for value in ordered:
            if self.tried[value]:
                work = value
            else:
                fail = value
                break
        self.work, self.fail = work, fail
        self.done += 1
        return self.done < self.passes

    def result(self):
        if self.work is None or self.fail is None:
            side = "works" if self.fail is None else "fails"
            raise MeasureError(f"{self.name}: every candidate {side} after {self.done} passes, so no boundary")
        return self.work

    def resolution(self):
        self.result()
        return abs(self.work - self.fail)
