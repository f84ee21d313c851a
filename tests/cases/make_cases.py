#!/usr/bin/env python3

import math
import sys
from pathlib import Path

VDD = 1.8
EDGE = 1e-9  # digital rise and fall
CLOCK = 20e-9
US = 1e-6


class Pwl:
    def __init__(self, value):
        self.points = [(0.0, value)]

    def to(self, when, value):
        if when <= self.points[-1][0]:
            raise ValueError(f"breakpoint at {when} is not after {self.points[-1][0]}")
        self.points.append((when, value))
        return self

    def hold(self, when):
        return self.to(when, self.points[-1][1])

    def times(self):
        return [when for when, _ in self.points]

    def __call__(self, when):
        if when >= self.points[-1][0]:
            return self.points[-1][1]
        for (t0, v0), (t1, v1) in zip(self.points, self.points[1:]):
            if t0 <= when <= t1:
                return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
        return self.points[0][1]


class Digital(Pwl):
    """A logic signal whose transitions are centred on the times given."""

    def __init__(self, high=False):
        super().__init__(VDD if high else 0.0)
        self.high = high

    def set(self, when, high):
        if high != self.high:
            self.hold(when - EDGE / 2).to(when + EDGE / 2, VDD if high else 0.0)
            self.high = high
        return self


class Sampled:
    def __init__(self, function, times):
        self.function = function
        self.sample_times = times

    def times(self):
        return self.sample_times

    def __call__(self, when):
        return self.function(when)


def write(path, tstop, columns):
    times = {0.0, tstop}
    for signal in columns.values():
        times.update(when for when in signal.times() if 0 <= when <= tstop)
    # Merge times that print alike, so the written time column always increases
    times = {float(f"{when:.8e}") for when in times}
    lines = [" " + "".join(f"{name:<16}" for name in ["time"] + list(columns))]
    for when in sorted(times):
        values = [when] + [signal(when) for signal in columns.values()]
        lines.append("".join(f" {value:.8e} " for value in values))
    path.write_text("\n".join(lines) + "\n")


# READOUT

def readout(events):
    """ev_valid, ev_sign and address columns for (time, pixel, sign) events."""
    valid, sign = Digital(), Digital()
    address = [Digital(), Digital()]
    for when, pixel, event_sign in sorted(events):
        valid.set(when, True).set(when + CLOCK, False)
        sign.set(when, event_sign == "ON")
        for bit, line in enumerate(address):
            line.set(when, bool(pixel >> bit & 1))
    return {"ev_valid": valid, "ev_sign": sign, "ev_addr0": address[0], "ev_addr1": address[1]}


# THRESHOLD RUNS

def light_at(level, sign, contrast):
    return level * (1 + contrast / 100) if sign == "ON" else level * (1 - contrast / 100)


def threshold_readout(path, tstop, runs, stray=()):
    """Readout trace of (pixel, sign, contrast %, release us, event us) runs.

    Every event resets its pixel 0.2 us later until the pixel's next release,
    as the readout does. Stray events are (us, pixel, sign) with no release
    before them and the light at their time set to a misleading level.
    """
    columns = {}
    events = []
    for pixel in range(4):
        light, reset = Pwl(1e-9), Digital(high=True)
        own = sorted((run for run in runs if run[0] == pixel), key=lambda run: run[3])
        for when, stray_pixel, _ in stray:
            if stray_pixel == pixel:
                light.to(when * US, 0.9e-9)
        for _, sign, contrast, release, event in own:
            reset.set(release * US, False)
            light.to(release * US, 1e-9)
            light.to(event * US, light_at(1e-9, sign, contrast))
            reset.set(event * US + 0.2 * US, True)
            events.append((event * US, pixel, sign))
        columns[f"light{pixel}"] = light.hold(tstop)
        columns[f"rst{pixel}"] = reset
    events += [(when * US, pixel, sign) for when, pixel, sign in stray]
    columns.update(readout(events))
    write(path, tstop, columns)


def threshold_first_release(path, tstop, pixels, free=(), stray=()):
    """Readout trace of one-way ramps, every pixel in reset from 1 ns into the trace.

    pixels maps a pixel to (sign, release us, light at release, events), where events
    are (us, sign, contrast % from that release). The light ramps from 1 nA at the start
    and is exact at the breakpoints. As in the readout, every pixel starts out of reset at
    the operating point and is put in reset 1 ns later, and each event resets its pixel
    0.2 us later for 8 us. Pixels in free are not put in reset at the start. Stray events
    are (us, pixel, sign).
    """
    columns = {}
    events = []
    for pixel, (sign, release, at_release, own) in pixels.items():
        light, reset = Pwl(1e-9), Digital()
        if pixel not in free:
            reset.set(1e-9, True)
        light.to(release * US, at_release)
        reset.set(release * US, False)
        for when, event_sign, contrast in own:
            light.to(when * US, light_at(at_release, sign, contrast))
            reset.set(when * US + 0.2 * US, True).set(when * US + 8.2 * US, False)
            events.append((when * US, pixel, event_sign))
        columns[f"light{pixel}"] = light.hold(tstop)
        columns[f"rst{pixel}"] = reset
    events += [(when * US, pixel, sign) for when, pixel, sign in stray]
    columns.update(readout(events))
    write(path, tstop, columns)


def threshold_comparators(path, tstop, level, pixels):
    """Comparator trace with bench reset pulses.

    pixels maps a pixel to its (sign, contrast %) pairs in ramp order, each
    ramp starting from a release. Extra edges that must not count: a second
    rising edge after the first of the ramp, an OFF edge before the first
    release, and an ON edge while the pixel is held in reset.
    """
    columns = {}
    for pixel, ramps in pixels.items():
        light, reset = Pwl(level), Digital(high=True)
        outputs = {"ON": Digital(), "OFF": Digital()}
        outputs["OFF"].set(3 * US, True).set(3.5 * US, False)

        release = 10 * US
        for number, (sign, contrast) in enumerate(ramps):
            trip = release + (20 + 3 * pixel) * US
            reset.set(release, False)
            light.to(release, level).to(trip, light_at(level, sign, contrast))
            outputs[sign].set(trip, True).set(trip + 2 * US, False)
            retrip = trip + 10 * US
            light.to(retrip, light_at(level, sign, 2 * contrast))
            outputs[sign].set(retrip, True)

            if number < len(ramps) - 1:
                assert_time = retrip + 5 * US
                reset.set(assert_time, True)
                outputs[sign].set(assert_time + 0.1 * US, False)
                outputs["ON"].set(assert_time + 1 * US, True).set(assert_time + 1.1 * US, False)
                release = assert_time + 3 * US

        columns[f"light{pixel}"] = light.hold(tstop)
        columns[f"rst{pixel}"] = reset
        columns[f"on{pixel}"] = outputs["ON"]
        columns[f"off{pixel}"] = outputs["OFF"]
    order = [f"{kind}{pixel}" for kind in ("light", "rst", "on", "off") for pixel in pixels]
    write(path, tstop, {name: columns[name] for name in order})


# STEPS

def step_trace(path, tstop, steps, events, extra_light=()):
    """Light steps of 200 ns edges centred on (us, pixel, up) and readout events."""
    lights = {}
    for pixel in range(4):
        own = sorted(step for step in steps if step[1] == pixel)
        lights[pixel] = Pwl(1.2e-9 if own and not own[0][2] else 1e-9)
    for when, pixel, up in sorted(steps):
        light = lights[pixel]
        light.hold(when * US - 0.1 * US).to(when * US + 0.1 * US, 1.2e-9 if up else 1e-9)
    for pixel, points in extra_light:
        for when, value in points:
            lights[pixel].to(when * US, value)
    columns = {f"light{pixel}": light.hold(tstop) for pixel, light in lights.items()}
    columns.update(readout([(when * US, pixel, sign) for when, pixel, sign in events]))
    write(path, tstop, columns)


# SETTLING

def settle_trace(path, tstop, pieces, spacing):
    """vga made of (start s, function of time since start) pieces."""
    def vga(when):
        start, function = [piece for piece in pieces if piece[0] <= when][-1]
        return function(when - start)
    count = round(tstop / spacing)
    times = [index * spacing for index in range(count + 1)]
    write(path, tstop, {"vga": Sampled(vga, times)})


def exponential(start, final, tau):
    return lambda t: final + (start - final) * math.exp(-t / tau)


def damped(final, amplitude, half_period, ratio):
    """Cosine that shrinks by ratio every half period."""
    omega = math.pi / half_period
    tau = half_period / math.log(1 / ratio)
    return lambda t: final + amplitude * math.exp(-t / tau) * math.cos(omega * t)


# CROSSTALK RUNS

def crosstalk_trace(path, tstop, edges):
    """Comparator trace of (ms, pixel, sign) rising edges, each output falling 0.1 ms later."""
    outputs = {f"{kind}{pixel}": Digital() for pixel in range(4) for kind in ("on", "off")}
    for when, pixel, sign in sorted(edges):
        name = f"{'on' if sign == 'ON' else 'off'}{pixel}"
        outputs[name].set(when * 1e-3, True).set(when * 1e-3 + 0.1e-3, False)
    order = [f"{kind}{pixel}" for kind in ("on", "off") for pixel in range(4)]
    write(path, tstop, {name: outputs[name] for name in order})


# MODEL BENCH

def lags(*taus):
    """Unit step response of a chain of first-order lags with distinct time constants."""
    def response(t):
        if t <= 0:
            return 0.0
        total = 1.0
        for i, tau in enumerate(taus):
            weight = tau ** (len(taus) - 1)
            for j, other in enumerate(taus):
                if j != i:
                    weight /= tau - other
            total -= weight * math.exp(-t / tau)
        return total
    return response


def model_steps_trace(path):
    """Step run at 1 nA: pixel 0 steps up 2 % and pixel 1 down 2 % at 30 us, released at 10 us.

    Up: 40 mV per e-fold at vph, 80 at vbuf, time constants 4, 3 and 2 us, differencing gain 10.
    Down: 50 and 100 mV per e-fold, 5, 3.5 and 2.5 us, gain 9. vdiff's step relaxes at 5 per s.
    Pixels 2 and 3 keep their light, 0.4 mV apart, with a reset offset of 1.5 mV (their mean
    1.7 mV), a drift of 2 mV per ms and a kick at the release that is gone after 20 us. Every
    vbuf shares a slow common drift.
    """
    level, dark, release, step, leak = 1e-9, 1e-14, 10 * US, 30 * US, 5.0
    pixels = {0: (1.02, 0.040, 0.080, (4 * US, 3 * US, 2 * US), 10.0),
              1: (0.98, 0.050, 0.100, (5 * US, 3.5 * US, 2.5 * US), 9.0)}
    times = sorted({index * 2 * US for index in range(301)}
                   | {29 * US + index * 0.25 * US for index in range(205)}
                   | {release - 1e-9, release + 1e-9, step + 10e-9, step + 20e-9})

    def common_buffer(t):
        return 0.555 + (0.3e-3 * (1 - math.exp(-(t - release) / (190 * US))) if t > release else 0.0)

    def rested(t, shift):
        if t < release:
            return 0.92
        return 0.92 + 1.5e-3 + shift + 2.0 * (t - release) - 3e-3 * math.exp(-(t - release) / (3 * US))

    columns = {}
    for pixel in (0, 1):
        ratio = pixels[pixel][0]
        columns[f"light{pixel}"] = Pwl(level + dark).hold(step).to(step + 10e-9, ratio * level + dark)
    columns["dark"] = Pwl(dark)
    columns["rst"] = Digital(high=True).set(release, False)
    columns["vdiff3"] = Sampled(lambda t: rested(t, 0.4e-3), times)
    for node in ("vph", "vbuf", "vdiff"):
        for pixel in range(3):
            if pixel == 2:
                function = {"vph": lambda t: 1.49, "vbuf": common_buffer,
                            "vdiff": lambda t: rested(t, 0.0)}[node]
            else:
                ratio, photoreceptor, buffer, taus, gain = pixels[pixel]
                change = math.log((ratio * level + dark) / (level + dark))
                if node == "vph":
                    function = (lambda t, c=change, g=photoreceptor, r=lags(taus[0]):
                                1.49 + g * c * r(t - step))
                elif node == "vbuf":
                    function = (lambda t, c=change, g=buffer, r=lags(*taus[:2]):
                                common_buffer(t) + g * c * r(t - step))
                else:
                    function = (lambda t, c=change, g=buffer * gain, r=lags(*taus):
                                rested(t, 0.0) - g * c * r(t - step)
                                * math.exp(-leak * max(t - step, 0.0)))
            columns[f"{node}{pixel}"] = Sampled(function, times)
    for kind in ("on", "off"):
        for pixel in range(4):
            columns[f"{kind}{pixel}"] = Digital()
    write(path, 600 * US, columns)


def model_adapt_trace(path, function):
    """Adaptation run: vbuf0 from the step of the other pixels at 20 us, every 5 us for 2 ms."""
    times = [index * 5 * US for index in range(401)]
    write(path, 2e-3, {"light0": Pwl(1e-9), "light": Pwl(1e-9).hold(20 * US).to(20.01 * US, 1.05e-9),
                       "vbuf0": Sampled(function, times)})


def model_probe_traces(prefix, folder, trips, delays, slope, bounce=False):
    """The probe's four runs: offset ramps at 0.5 mV per us for the trips, at slope for the delays.

    trips and delays are (ON, OFF) pairs in volts and seconds. With bounce, the ON output of
    the slow run rises twice.
    """
    span, start = 0.15, 2 * US
    for sign, direction, trip, delay in (("on", -1, trips[0], delays[0]),
                                         ("off", 1, trips[1], delays[1])):
        for kind, rate in (("trip", 500.0), ("delay", slope)):
            end = start + span / rate
            tstop = math.ceil((end + 2 * US) / 1e-7) * 1e-7
            fired = start + trip / rate + (delay if kind == "delay" else 0.0)
            output = Digital().set(fired, True)
            if bounce and kind == "trip" and sign == "on":
                output.set(fired + 5 * US, False).set(fired + 10 * US, True)
            offset = Pwl(0.0).hold(start).to(end, direction * span)
            write(folder / f"{prefix}{kind}_{sign}.dat", tstop, {"offset": offset, sign: output})


def model_ramp_trace(path, events, stray=()):
    """Comparator trace of the transistor ramp: one release at 60 us for every pixel.

    events maps a pixel to (sign, contrast %, event us). The light rises or falls linearly
    from the release through the event and on. stray holds (us, name) rising edges.
    """
    release, tstop = 60 * US, 560 * US
    columns = {}
    pulses = [(when * US, 1 * US, name) for when, name in stray]
    for pixel in range(4):
        sign, contrast, when = events.get(pixel, ("ON" if pixel % 2 == 0 else "OFF", 6.0, None))
        slope = (contrast / 100) / ((when or 300) * US - release)
        slope = slope if sign == "ON" else -slope
        columns[f"light{pixel}"] = Pwl(1e-9).hold(release).to(
            tstop, 1e-9 * (1 + slope * (tstop - release)))
        columns[f"rst{pixel}"] = Digital(high=True).set(release, False)
        if when is not None:
            pulses.append((when * US, 3 * US, f"{'on' if sign == 'ON' else 'off'}{pixel}"))
    outputs = {f"{kind}{pixel}": Digital() for pixel in range(4) for kind in ("on", "off")}
    for when, length, name in sorted(pulses):
        outputs[name].set(when, True).set(when + length, False)
    columns.update(outputs)
    write(path, tstop, columns)


MODEL_FLAT = {
    "LEVEL_10P": 1e-11, "LEVEL_1N": 1e-9, "LEVEL_10N": 1e-8,
    "GAIN_10P": 0.09, "GAIN_1N": 0.09, "GAIN_10N": 0.09,
    "TAU_PR_10P": 2e-6, "TAU_PR_1N": 2e-6, "TAU_PR_10N": 2e-6,
    "OFFSET_10P": 0.0, "OFFSET_1N": 0.0, "OFFSET_10N": 0.0,
    "DRIFT_10P": 0.0, "DRIFT_1N": 0.0, "DRIFT_10N": 0.0,
    "TAU_STACK": 1e-6, "TAU_DIFF": 1e-6, "DIFF_GAIN": 10.0, "LEAK": 0.0,
    "TRIP_ON": 0.045, "TRIP_OFF": 0.05, "DELAY_ON": 0.0, "DELAY_OFF": 0.0, "TAU_ADAPT": 190e-6,
}


def model_parameters(path, changes, drop=()):
    values = {name: value for name, value in {**MODEL_FLAT, **changes}.items() if name not in drop}
    entries = [f"  .{name}({value:.9g})" for name, value in values.items()]
    path.write_text("// Pixel model parameters of a test case, written by make_cases.py.\n"
                    "`define PIXEL_PARAMETERS \\\n"
                    + ", \\\n".join(entries) + "\n")


# CASES

def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    threshold_readout(folder / "threshold_a.dat", 60 * US, [
        (0, "ON", 5.0, 5, 20), (0, "OFF", 4.0, 24, 40),
        (1, "OFF", 3.3, 6, 22), (1, "ON", 7.6, 26, 43),
        (2, "ON", 4.5, 7, 24), (2, "OFF", 5.0, 28, 45),
        (3, "OFF", 6.0, 8, 21), (3, "ON", 6.5, 25, 46),
    ], stray=[(2, 0, "ON")])
    threshold_readout(folder / "threshold_b.dat", 60 * US, [
        (0, "OFF", 7.7, 5, 30), (0, "ON", 5.5, 34, 50),
        (1, "ON", 3.2, 6, 20), (1, "OFF", 4.5, 24, 41),
        (2, "ON", 6.0, 7, 22), (2, "OFF", 5.0, 26, 44),
        (3, "OFF", 7.0, 8, 21), (3, "ON", 4.0, 25, 47),
    ])
    threshold_readout(folder / "threshold_outside.dat", 60 * US, [
        (0, "ON", 8.4, 5, 20), (0, "OFF", 2.4, 24, 40),
        (1, "OFF", 9.0, 6, 22), (1, "ON", 2.0, 26, 43),
        (2, "ON", 5.0, 7, 24), (2, "OFF", 5.0, 28, 45),
        (3, "OFF", 5.5, 8, 21), (3, "ON", 5.5, 25, 46),
    ])
    threshold_readout(folder / "threshold_no_off.dat", 60 * US, [
        (0, "ON", 5.0, 5, 20), (0, "OFF", 4.0, 24, 40),
        (1, "OFF", 3.3, 6, 22), (1, "ON", 7.6, 26, 43),
        (2, "ON", 4.5, 7, 24), (2, "OFF", 5.0, 28, 45),
        (3, "ON", 6.5, 25, 46),
    ])

    slow = {
        0: ("ON", 199, 1.082e-9, [(350, "ON", 7.6), (420, "ON", 10.0)]),
        1: ("OFF", 199, 0.924e-9, [(330, "OFF", 5.0)]),
        2: ("ON", 199, 1.082e-9, [(335, "ON", 5.2)]),
        3: ("OFF", 199, 0.924e-9, [(300, "OFF", 3.4)]),
    }
    threshold_first_release(folder / "threshold_slow_a.dat", 450 * US, slow,
                            stray=[(100, 2, "OFF")])
    threshold_first_release(folder / "threshold_slow_b.dat", 450 * US, {
        0: ("ON", 199, 1.082e-9, [(340, "ON", 5.5)]),
        1: ("OFF", 199, 0.924e-9, [(380, "OFF", 7.7), (440, "OFF", 2.0)]),
        2: ("ON", 199, 1.082e-9, [(290, "ON", 3.3)]),
        3: ("OFF", 199, 0.924e-9, [(345, "OFF", 4.6)]),
    })
    threshold_first_release(folder / "threshold_slow_no_event.dat", 450 * US,
                            {pixel: slow[pixel] for pixel in (0, 1, 2)}
                            | {3: ("OFF", 199, 0.924e-9, [])})
    threshold_first_release(folder / "threshold_slow_wrong_sign.dat", 450 * US,
                            slow | {1: ("OFF", 199, 0.924e-9, [(310, "ON", -4.0)])})
    threshold_first_release(folder / "threshold_slow_free.dat", 450 * US, slow, free=[2])

    threshold_comparators(folder / "mismatch.dat", 150 * US, 1e-9, {
        0: [("ON", 4.2), ("OFF", 5.7)],
        1: [("OFF", 3.8), ("ON", 6.1)],
        2: [("ON", 5.0), ("OFF", 4.4), ("ON", 7.0)],
        3: [("ON", 3.6), ("OFF", 6.6)],
    })

    reference_on, reference_off = [5.0, 5.2, 4.8, 5.1], [4.0, 4.2, 4.0, 3.9]
    scales = {
        "10p": (1e-11, [1.05, 0.98, 1.02, 1.0], [1.0, 1.04, 0.97, 1.01]),
        "100p": (1e-10, [1.0, 1.0, 1.0, 1.1], [1.0, 1.0, 0.75, 1.0]),
        "1n": (1e-9, [1.0] * 4, [1.0] * 4),
        "10n": (1e-8, [1.0, 1.18, 1.0, 1.0], [0.9, 1.0, 1.0, 1.0]),
    }
    for label, (level, on_scale, off_scale) in scales.items():
        pixels = {pixel: [("ON", reference_on[pixel] * on_scale[pixel]),
                          ("OFF", reference_off[pixel] * off_scale[pixel])]
                  for pixel in range(4)}
        threshold_comparators(folder / f"light_{label}.dat", 120 * US, level, pixels)
        if label == "10n":
            pixels[3] = [("ON", reference_on[3])]
            threshold_comparators(folder / "light_10n_no_off.dat", 120 * US, level, pixels)

    # threshold window: one value near or beyond a limit at 10 nA, the rest mid-window
    window = {
        "high": {0: 5.0, 1: 7.7, 2: 5.5, 3: 4.6},
        "above": {0: 8.6, 1: 5.0, 2: 2.9, 3: 5.0},
        "below": {0: 5.0, 1: 8.2, 2: 5.0, 3: 2.4},
    }
    for label, values in window.items():
        pixels = {pixel: [("ON", value), ("OFF", 5.0)] if pixel % 2 == 0
                  else [("OFF", value), ("ON", 5.0)] for pixel, value in values.items()}
        threshold_comparators(folder / f"light_10n_{label}.dat", 120 * US, 1e-8, pixels)

    ramp_on, ramp_off = [5.0, 5.2, 4.8, 5.1], [4.0, 4.2, 4.0, 3.9]
    ramp_scales = {
        "0.05": ([1.0] * 4, [1.0] * 4),
        "0.01": ([1.02, 0.97, 1.0, 1.0], [1.0, 1.0, 0.95, 1.0]),
        "0.002": ([1.0, 1.0, 1.08, 1.0], [1.0, 1.12, 1.0, 1.0]),
    }
    for label, (on_scale, off_scale) in ramp_scales.items():
        pixels = {pixel: [("ON", ramp_on[pixel] * on_scale[pixel]),
                          ("OFF", ramp_off[pixel] * off_scale[pixel])]
                  for pixel in range(4)}
        threshold_comparators(folder / f"ramp_{label}.dat", 120 * US, 1e-9, pixels)
        if label == "0.002":
            pixels[2] = [("OFF", ramp_off[2])]
            threshold_comparators(folder / "ramp_0.002_no_on.dat", 120 * US, 1e-9, pixels)
            pixels[2] = [("ON", ramp_on[2]), ("OFF", ramp_off[2])]
            pixels[1] = [("ON", -1.5), ("OFF", ramp_off[1])]
            threshold_comparators(folder / "ramp_0.002_wrong_sign.dat", 120 * US, 1e-9, pixels)

    up_steps = [(10, 0, True), (10, 1, False), (20, 2, True), (20, 3, False),
                (40, 0, False), (40, 1, True), (50, 2, False), (50, 3, True)]
    up_events = [(12.6, 0, "ON"), (15.9, 0, "ON"), (12.1, 1, "OFF"), (22.2, 2, "ON"),
                 (23.4, 3, "OFF"), (43.1, 0, "OFF"), (44.5, 1, "ON"), (53.0, 2, "OFF"),
                 (52.8, 3, "ON")]
    distractors = [(3, [(60, 1.2e-9), (65, 1.44e-9)]),
                   (2, [(70, 1.0e-9), (70.1, 1.05e-9)])]
    step_trace(folder / "step_up_slow.dat", 80 * US, up_steps, up_events, distractors)

    down_steps = [(when, pixel, not up) for when, pixel, up in up_steps]
    down_events = [(12.6, 0, "OFF"), (15.9, 0, "OFF"), (12.1, 1, "ON"), (22.2, 2, "OFF"),
                   (23.4, 3, "ON"), (43.1, 0, "ON"), (44.7, 1, "OFF"), (53.0, 2, "ON"),
                   (52.8, 3, "OFF")]
    step_trace(folder / "step_down_slow.dat", 80 * US, down_steps, down_events)

    bad_events = up_events + [(5.0, 3, "ON"), (11.0, 0, "OFF"), (15.0, 2, "ON")]
    step_trace(folder / "step_bad.dat", 80 * US, up_steps, bad_events)

    missing_events = [event for event in up_events if event != (53.0, 2, "OFF")]
    step_trace(folder / "step_missing.dat", 80 * US, up_steps,
               missing_events + [(52.0, 2, "ON")])

    step_trace(folder / "step_flat.dat", 80 * US, [], [(12.6, 0, "ON"), (30.0, 1, "OFF")],
               distractors)

    settle_trace(folder / "settle_segments.dat", 6e-3, [
        (0.0, exponential(0.0, 0.9, 0.2e-3)),
        (2e-3, damped(0.75, 0.15, 0.25e-3, 0.03)),
        (4e-3, damped(0.8, -0.05, 0.1e-3, 0.5)),
    ], 5e-6)
    settle_trace(folder / "settle_ringing.dat", 2e-3, [(0.0, damped(0.9, 0.05, 0.1e-3, 0.5))], 5e-6)
    settle_trace(folder / "settle_exponential.dat", 2e-3, [(0.0, exponential(0.0, 0.9, 0.2e-3))],
                 10e-6)
    settle_trace(folder / "settle_slow.dat", 2e-3, [(0.0, exponential(0.0, 0.9, 0.5e-3))], 10e-6)
    settle_trace(folder / "settle_late.dat", 2e-3, [(0.0, exponential(0.0, 0.9, 0.31e-3))],
                 10e-6)
    settle_trace(folder / "settle_near.dat", 2e-3, [(0.0, exponential(0.0, 0.9, 0.29e-3))],
                 10e-6)

    stepped = [(0.9, 0, "ON"), (3.1, 0, "OFF")]
    crosstalk_trace(folder / "crosstalk_quiet.dat", 4.8e-3,
                    stepped + [(0.2, 1, "OFF"), (2.7, 2, "ON")])
    crosstalk_trace(folder / "crosstalk_false.dat", 4.8e-3,
                    stepped + [(1.0, 2, "ON"), (2.7, 1, "ON"), (3.0, 3, "OFF"), (4.5, 3, "ON")])
    crosstalk_trace(folder / "crosstalk_no_off.dat", 4.8e-3, stepped[:1] + [(3.1, 0, "ON")])

    scene = {
        "1n": {2: [("ON", 5.0), ("OFF", 4.0)], 0: [("ON", 6.0), ("OFF", 4.4)],
               1: [("ON", 4.5), ("OFF", 3.0)]},
        "10n": {2: [("ON", 4.0), ("OFF", 5.0)], 0: [("ON", 4.4), ("OFF", 5.5)],
                1: [("ON", 3.8), ("OFF", 5.4)]},
        "10n_missed": {2: [("ON", 4.0), ("OFF", 5.0)], 0: [("ON", 4.4), ("OFF", 5.5)],
                       1: [("ON", 3.8)]},
        "no_reference": {2: [("ON", 5.0)], 0: [("OFF", 5.5)], 1: [("OFF", 5.4)]},
    }
    for label, pixels in scene.items():
        threshold_comparators(folder / f"scene_{label}.dat", 120 * US, 1e-9, pixels)


    model_steps_trace(folder / "model_steps.dat")
    model_adapt_trace(folder / "model_adapt.dat",
                      lambda t: 0.555 - 4e-3 * lags(1 * US, 190 * US)(t - 20 * US))
    model_adapt_trace(folder / "model_adapt_linear.dat",
                      lambda t: 0.555 - 2e-3 * max(t - 20 * US, 0.0) / 1e-3)
    model_probe_traces("model_probe_", folder, (0.0485, 0.052), (0.6 * US, 1.4 * US), 24e3)
    model_probe_traces("model_probe_bounce_", folder, (0.0485, 0.052), (0.6 * US, 1.4 * US), 24e3,
                       bounce=True)
    ramp_events = {0: ("ON", 6.0, 200), 1: ("OFF", 5.3, 180), 2: ("ON", 6.2, 205),
                   3: ("OFF", 5.1, 175)}
    model_ramp_trace(folder / "model_ramp.dat", ramp_events,
                     stray=[(40, "off1"), (250, "off1"), (30, "on0")])
    model_ramp_trace(folder / "model_ramp_no_off.dat",
                     {pixel: event for pixel, event in ramp_events.items() if pixel != 3})
    model_ramp_trace(folder / "model_ramp_wrong_sign.dat", ramp_events, stray=[(120, "on1")])

    model_parameters(folder / "model_flat.svh", {})
    model_parameters(folder / "model_offset.svh",
                     {"OFFSET_10P": 5e-3, "OFFSET_1N": 5e-3, "OFFSET_10N": 5e-3})
    model_parameters(folder / "model_bright.svh", {"GAIN_10N": 0.045})
    model_parameters(folder / "model_step.svh",
                     {"TAU_PR_10P": 10e-6, "TAU_PR_1N": 10e-6, "TAU_PR_10N": 10e-6,
                      "TAU_STACK": 1e-12, "TAU_DIFF": 1e-12})
    model_parameters(folder / "model_missing.svh", {}, drop=("TRIP_ON",))

if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
