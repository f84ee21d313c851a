import bisect
import math
from pathlib import Path

from tools import trace as tracefile
from tools.trace import ExtractError

SETTLED = 0.02  # a response is settled when its last tenth stays this close to its final change
LEAST_CHANGE = 1e-5  # volts; a smaller step response is taken as no response

# BLOCK RUN TIMING
STEP_RELEASE = 10e-6                  # step runs: every pixel released
STEP_AT = 30e-6                       # step runs: pixel 0 up 2 %, pixel 1 down 2 %
DRIFT_WINDOW = (50e-6, 550e-6)        # after the release: the span of the threshold events
LEAK_FIT_FROM = 100e-6                # after the step, at least
ADAPT_AT = 20e-6                      # adaptation run: every pixel but pixel 0 steps up
ADAPT_FIT_FROM = 10e-6                # after that step, once the replica has followed it
PROBE_START = 2e-6                    # probe runs: the ramp at the comparators' input starts
PROBE_SPAN = 0.15                     # V of that ramp
TRIP_SLOPE = 500.0                    # V/s, the trips' ramp

STEP_COLUMNS = (["light0", "light1", "dark", "rst", "vdiff3"]
                + [f"{node}{pixel}" for node in ("vph", "vbuf", "vdiff") for pixel in range(3)]
                + [f"{kind}{pixel}" for kind in ("on", "off") for pixel in range(4)])


# SAMPLES

def window(times, values, start, end):
    """The samples from start to end, with interpolated end points."""
    if not times[0] <= start < end <= times[-1]:
        raise ExtractError(f"window {start:g} s to {end:g} s is outside the trace "
                           f"({times[0]:g} s to {times[-1]:g} s)")
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, end)
    inner_times = list(times[first:last])
    inner_values = list(values[first:last])
    return ([start] + inner_times + [end],
            [tracefile.interpolate(times, values, start)] + inner_values
            + [tracefile.interpolate(times, values, end)])


def integral(times, values):
    return sum((t1 - t0) * (v0 + v1) / 2
               for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))


def mean(times, values):
    return integral(times, values) / (times[-1] - times[0])


# STEP RESPONSE

def step_response(times, values, start):
    """Final change and Elmore delay of a step response that begins at start.

    The final change is the mean of the last tenth of the trace, which must stay within
    SETTLED of it. The Elmore delay is the integral of 1 - change/final from start, the
    sum of the time constants of a chain of first-order lags.
    """
    span_times, span_values = window(times, values, start, times[-1])
    base = span_values[0]
    change = [value - base for value in span_values]

    tail_start = times[-1] - (times[-1] - start) / 10
    tail_times, tail_change = window(span_times, change, tail_start, times[-1])
    final = mean(tail_times, tail_change)
    if abs(final) < LEAST_CHANGE:
        raise ExtractError(f"step response from {start:g} s changes by {final:.3g} V, "
                           "too little to measure")
    spread = max(abs(value - final) for value in tail_change)
    if spread > SETTLED * abs(final):
        raise ExtractError(f"step response from {start:g} s has not settled: its last tenth "
                           f"moves {spread / abs(final):.1%} of its change")
    elmore = integral(span_times, [1 - value / final for value in change])
    return final, elmore


# STRAIGHT LINE

def line(times, values, start, end):
    """Value at start and slope of the least-squares line over start to end.

    Samples are weighted by the time that they stand for, because the simulator's
    time steps are uneven.
    """
    span_times, span_values = window(times, values, start, end)
    offsets = [when - start for when in span_times]
    length = end - start
    mean_offset = integral(span_times, offsets) / length
    mean_value = integral(span_times, span_values) / length
    covariance = integral(span_times, [(offset - mean_offset) * (value - mean_value)
                                       for offset, value in zip(offsets, span_values)])
    variance = integral(span_times, [(offset - mean_offset) ** 2 for offset in offsets])
    slope = covariance / variance
    return mean_value - slope * mean_offset, slope


# EXPONENTIAL TAIL

def exponential_fit(times, values, start, end, tau):
    """Least-squares c + b exp(-(t - start)/tau) for a given tau: (c, b, rms residual)."""
    span_times, span_values = window(times, values, start, end)
    decay = [math.exp(-(when - start) / tau) for when in span_times]
    length = end - start
    mean_decay = integral(span_times, decay) / length
    mean_value = integral(span_times, span_values) / length
    covariance = integral(span_times, [(d - mean_decay) * (v - mean_value)
                                       for d, v in zip(decay, span_values)])
    variance = integral(span_times, [(d - mean_decay) ** 2 for d in decay])
    b = covariance / variance
    c = mean_value - b * mean_decay
    residual = [v - c - b * d for v, d in zip(span_values, decay)]
    return c, b, math.sqrt(integral(span_times, [r * r for r in residual]) / length)


def exponential_tail(times, values, start, end):
    """Time constant of the exponential that settles the trace from start to end.

    The time constant is searched from a fiftieth of the window to the whole window.
    A best fit at either end of that range, or one that leaves more than 2 % of the
    exponential's size unexplained, is no measurement.
    """
    length = end - start
    low, high = math.log(length / 50), math.log(length)
    count = 60
    grid = [low + (high - low) * index / count for index in range(count + 1)]
    errors = [exponential_fit(times, values, start, end, math.exp(point))[2] for point in grid]
    best = min(range(len(grid)), key=errors.__getitem__)
    if best in (0, count):
        raise ExtractError(f"no exponential settles the trace from {start:g} s to {end:g} s "
                           f"with a time constant between {length / 50:g} s and {length:g} s")

    # golden-section search between the best point's neighbours
    a, b = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        if exponential_fit(times, values, start, end, math.exp(c))[2] \
                < exponential_fit(times, values, start, end, math.exp(d))[2]:
            b = d
        else:
            a = c
    tau = math.exp((a + b) / 2)
    _, size, rms = exponential_fit(times, values, start, end, tau)
    if rms > 0.02 * abs(size):
        raise ExtractError(f"the exponential fit from {start:g} s leaves an rms of {rms:.3g} V "
                           f"against a size of {abs(size):.3g} V")
    return tau


# COMPARATORS

def single_crossing(scale, values, level, rising, what):
    found = tracefile.crossings(scale, values, level, rising)
    if len(found) != 1:
        raise ExtractError(f"{what} crosses {level:g} V {len(found)} times, expected once")
    return found[0]


def comparator_delay(times, offset, output, trip, vdd):
    """Time from the driven offset passing the DC trip (a signed offset) to the output rising."""
    falling = trip < 0
    reached = single_crossing(times, [-value for value in offset] if falling else offset,
                              abs(trip), True, "the driven offset")
    fired = single_crossing(times, output, vdd / 2, True, "the comparator output")
    if fired < reached:
        raise ExtractError(f"the comparator output rose {reached - fired:g} s before its "
                           "input reached the trip")
    return fired - reached


# THRESHOLDS

def contrast_pct(sign, at_release, at_event):
    if at_release <= 0:
        raise ExtractError(f"light of {at_release:g} A at a release")
    ratio = at_event / at_release
    return 100 * (ratio - 1) if sign == "ON" else 100 * (1 - ratio)


def ramp_thresholds(trace, vdd, pixels):
    """Contrast from each pixel's one release to its first event, of the sign its ramp gives.

    pixels maps a pixel to that sign. A pixel with no release, more than one, no event of
    its sign after it, or an event of the other sign first, fails.
    """
    results = {}
    for pixel, sign in pixels.items():
        release = single_crossing(trace.time, trace.column(f"rst{pixel}"), vdd / 2, False,
                                  f"rst{pixel}")
        names = {"ON": f"on{pixel}", "OFF": f"off{pixel}"}
        other = "OFF" if sign == "ON" else "ON"
        events = [when for when in trace.rising_edges(names[sign], vdd) if when > release]
        if not events:
            raise ExtractError(f"pixel {pixel} gives no {sign} event after its release at "
                               f"{release * 1e6:.3f} us")
        wrong = [when for when in trace.rising_edges(names[other], vdd)
                 if release < when < events[0]]
        if wrong:
            raise ExtractError(f"pixel {pixel} gives {other} at {wrong[0] * 1e6:.3f} us, "
                               f"before its first {sign}")
        light = f"light{pixel}"
        results[pixel] = contrast_pct(sign, trace.value_at(light, release),
                                      trace.value_at(light, events[0]))
    return results


def least_margin(values, low, high):
    """The value closest to, or furthest beyond, either limit."""
    if not values:
        raise ExtractError("no threshold to judge")
    return min(values, key=lambda value: min(value - low, high - value))


def error_pct(model, transistors):
    """100 |model/transistors - 1| at its worst over the keys of transistors."""
    missing = [key for key in transistors if key not in model]
    if missing:
        raise ExtractError(f"the model has no threshold for {', '.join(map(str, missing))}")
    return max(100 * abs(model[key] / transistors[key] - 1) for key in transistors)


# STEP RUNS

def load_steps(path, tstop, vdd):
    trace = tracefile.load(path, tstop, STEP_COLUMNS)
    for kind in ("on", "off"):
        for pixel in range(4):
            if trace.rising_edges(f"{kind}{pixel}", vdd):
                raise ExtractError(f"{path}: {kind}{pixel} fired during the step run")
    release = single_crossing(trace.time, trace.column("rst"), vdd / 2, False, "rst")
    if abs(release - STEP_RELEASE) > 1e-7:
        raise ExtractError(f"{path}: release at {release:g} s, expected {STEP_RELEASE:g} s")
    return trace


def differential(trace, node, pixel):
    """A stepped pixel's node less the same node of pixel 2, which keeps its light."""
    return [a - b for a, b in zip(trace.column(f"{node}{pixel}"), trace.column(f"{node}2"))]


def log_change(trace, pixel):
    return math.log(trace.value_at(f"light{pixel}", trace.end)
                    / trace.value_at(f"light{pixel}", 0.0))


def step_level(trace):
    """Light level, gain, photoreceptor time constant, reset offset and drift at one level.

    Gain and time constant are the means of the step up (pixel 0) and down (pixel 1). The
    reset offset and drift are a line through pixels 2 and 3 after their release, from the
    reset level, taken back to the release.
    """
    gains, taus = [], []
    for pixel in (0, 1):
        change, _ = step_response(trace.time, differential(trace, "vbuf", pixel), STEP_AT)
        gains.append(change / log_change(trace, pixel))
        taus.append(step_response(trace.time, differential(trace, "vph", pixel), STEP_AT)[1])

    reset_level = mean(*window(trace.time, trace.column("vdiff2"),
                               STEP_RELEASE / 2, STEP_RELEASE - 1e-7))
    rested = [(a + b) / 2 - reset_level for a, b in zip(trace.column("vdiff2"),
                                                       trace.column("vdiff3"))]
    value, drift = line(trace.time, rested, STEP_RELEASE + DRIFT_WINDOW[0],
                        STEP_RELEASE + DRIFT_WINDOW[1])
    return {
        "level": trace.value_at("light0", 0.0),
        "dark": trace.value_at("dark", 0.0),
        "gain": sum(gains) / 2,
        "tau_pr": sum(taus) / 2,
        "offset": value - drift * DRIFT_WINDOW[0],
        "drift": drift,
    }


def stages(trace):
    """Stack and differencing stage from a step run, as means of the steps up and down.

    The leak across C2 lets vdiff's step relax. Its rate is the slope of ln|step| once the
    front end has settled, and vdiff's gain and Elmore delay come from the step with that
    relaxation taken out.
    """
    values = {"tau_stack": [], "tau_diff": [], "diff_gain": [], "leak": []}
    for pixel in (0, 1):
        buffered, buffer_delay = step_response(trace.time, differential(trace, "vbuf", pixel),
                                               STEP_AT)
        photoreceptor_delay = step_response(trace.time, differential(trace, "vph", pixel),
                                            STEP_AT)[1]
        output = differential(trace, "vdiff", pixel)
        base = tracefile.interpolate(trace.time, output, STEP_AT)
        step = [value - base for value in output]

        settled = STEP_AT + max(LEAK_FIT_FROM, 20 * buffer_delay)
        tail_times, tail = window(trace.time, step, settled, trace.end)
        sign = 1 if tail[0] > 0 else -1
        if any(sign * value <= 0 for value in tail):
            raise ExtractError(f"vdiff's step of pixel {pixel} crosses zero after {settled:g} s")
        _, slope = line(tail_times, [math.log(sign * value) for value in tail], settled, trace.end)
        leak = -slope

        held = [value * math.exp(leak * max(when - STEP_AT, 0.0))
                for when, value in zip(trace.time, step)]
        change, output_delay = step_response(trace.time, held, STEP_AT)
        values["tau_stack"].append(buffer_delay - photoreceptor_delay)
        values["tau_diff"].append(output_delay - buffer_delay)
        values["diff_gain"].append(-change / buffered)
        values["leak"].append(leak)
    result = {name: sum(pair) / 2 for name, pair in values.items()}
    if result["leak"] < 0:
        raise ExtractError(f"vdiff's step grows after the front end settles, at "
                           f"{-result['leak']:.3g} per s")
    return result


# ADAPTATION RUN

def adaptation(path, tstop):
    """Time constant of pixel 0's vbuf as the bias cell follows the others' step."""
    trace = tracefile.load(path, tstop, ["vbuf0"])
    return exponential_tail(trace.time, trace.column("vbuf0"), ADAPT_AT + ADAPT_FIT_FROM,
                            trace.end)


# PROBE RUNS

def delay_stop(slope):
    """A probe run's stop time, 2 us after its ramp, rounded up to 0.1 us."""
    return math.ceil((PROBE_START + PROBE_SPAN / slope + 2e-6) / 1e-7) * 1e-7


def comparators(folder, slope, vdd, prefix=""):
    """Trips from slow ramps of the comparators' input, delays from ramps at slope (V/s).

    The trips are distances from the reset level, ON below it and OFF above it.
    """
    found = {}
    for sign, direction in (("on", -1), ("off", 1)):
        slow = tracefile.load(Path(folder) / f"{prefix}trip_{sign}.dat",
                              delay_stop(TRIP_SLOPE), ["offset", sign])
        fired = single_crossing(slow.time, slow.column(sign), vdd / 2, True,
                                f"{sign} on the slow ramp")
        trip = direction * slow.value_at("offset", fired)
        if trip <= 0:
            raise ExtractError(f"{sign.upper()} trips {abs(trip):g} V on the wrong side of "
                               "the reset level")
        fast = tracefile.load(Path(folder) / f"{prefix}delay_{sign}.dat", delay_stop(slope),
                              ["offset", sign])
        found[f"trip_{sign}"] = trip
        found[f"delay_{sign}"] = comparator_delay(fast.time, fast.column("offset"),
                                                  fast.column(sign), direction * trip, vdd)
    return found
