import numpy as np

import weiro_pattern as pattern


class CheckError(RuntimeError):
    pass


def vector(data, name):
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in data:
            return data[candidate]
    raise CheckError(f"vector {name} is missing")


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise CheckError(f"no data at {when * 1e9:.3f} ns")
    return float(np.interp(when, time, values))


def crossings(time, values, level, rising):
    """Interpolated times where values cross level in the given direction."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_edges(data, vdd):
    time = vector(data, "time")
    return crossings(time, vector(data, "CLK"), vdd / 2, rising=True)


def nearest_edge(edges, nominal_ns):
    if len(edges) == 0:
        raise CheckError("the clock never rises")
    index = int(np.argmin(np.abs(edges - nominal_ns * 1e-9)))
    if abs(edges[index] - nominal_ns * 1e-9) > 1e-9:
        raise CheckError(f"no clock edge near {nominal_ns} ns")
    return edges[index]


def read_window(time, edges, check):
    """From the clock edge that starts a read to its sample time, in seconds."""
    start = nearest_edge(edges, check.edge_ns)
    stop = check.sample_ns * 1e-9
    if stop <= start or stop > time[-1]:
        raise CheckError(f"no data from the clock edge near {check.edge_ns} ns to the sample at {check.sample_ns} ns")
    return start, stop


def first_rise(time, values, start, stop, level, name):
    rises = crossings(time, values, level, rising=True)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) == 0:
        raise CheckError(f"{name} does not rise between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(rises[0])


def reads_of(checks):
    reads = [check for check in checks if check.address is not None]
    if not reads:
        raise CheckError("no read to measure")
    return reads


def bit_errors(data, checks, vdd):
    """Bits that do not read back; a sample past the end of the run is an error too."""
    time = vector(data, "time")
    errors = 0
    for check in checks:
        for bit in range(pattern.BITS):
            values = vector(data, f"{check.port}_DOUT{bit}")
            want = (check.word >> bit) & 1
            try:
                got = value_at(time, values, check.sample_ns * 1e-9) > vdd / 2
            except CheckError:
                errors += 1
                continue
            errors += int(got != want)
    return errors


def access_ns(data, checks, vdd):
    """Worst clock-to-data-out over every read bit that settles to its value."""
    time = vector(data, "time")
    edges = clock_edges(data, vdd)
    worst = None
    for check in checks:
        if check.address is None:
            continue
        edge = nearest_edge(edges, check.edge_ns)
        sample = check.sample_ns * 1e-9
        for bit in range(pattern.BITS):
            values = vector(data, f"{check.port}_DOUT{bit}")
            inside = (time >= edge) & (time <= sample)
            if not inside.any():
                raise CheckError(f"no data between {check.edge_ns} ns and the sample")
            window_time = time[inside]
            window = values[inside]
            times = np.concatenate([crossings(window_time, window, vdd / 2, True),
                                    crossings(window_time, window, vdd / 2, False)])
            if len(times) == 0:
                continue
            delay = (times.max() - edge) * 1e9
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise CheckError("no data-out transition to time")
    return worst


BITLINE = {"A": "xmacro.xarray.bla{}", "B": "xmacro.xarray.rblb{}", "C": "xmacro.xarray.rblc{}"}
WORDLINE = {"A": "xmacro.wla{}", "B": "xmacro.wlb{}", "C": "xmacro.wlc{}"}


def swing_mv(data, checks, vdd):
    """Worst peak-to-peak read bitline voltage from the wordline's rise to the end of the read phase."""
    time = vector(data, "time")
    read_phase = vector(data, "xmacro.read")
    worst = None
    for check in checks:
        if check.address is None:
            continue
        edge = check.edge_ns * 1e-9
        wordline = vector(data, WORDLINE[check.port].format(check.address))
        rises = crossings(time, wordline, vdd / 2, rising=True)
        rises = rises[(rises > edge) & (rises < edge + pattern.PERIOD_NS * 1e-9)]
        ends = crossings(time, read_phase, vdd / 2, rising=False)
        ends = ends[ends > edge]
        if len(rises) == 0 or len(ends) == 0:
            raise CheckError(f"port {check.port} wordline {check.address} or read phase missing after {check.edge_ns} ns")
        inside = (time >= rises[0]) & (time <= ends[0])
        for column in range(pattern.BITS):
            values = vector(data, BITLINE[check.port].format(column))[inside]
            if len(values) == 0:
                raise CheckError("empty swing window")
            swing = (values.max() - values.min()) * 1e3
            worst = swing if worst is None else max(worst, swing)
    if worst is None:
        raise CheckError("no read to measure")
    return worst


def dout_glitches(data, checks, vdd):
    """Data-out pins that cross mid-supply more than once between the clock edge and the sample of a read."""
    time = vector(data, "time")
    edges = clock_edges(data, vdd)
    glitches = 0
    for check in reads_of(checks):
        start, stop = read_window(time, edges, check)
        inside = (time > start) & (time < stop)
        window_time = np.concatenate(([start], time[inside], [stop]))
        for bit in range(pattern.BITS):
            values = vector(data, f"{check.port}_DOUT{bit}")
            above = np.interp(window_time, time, values) > vdd / 2
            glitches += int(np.count_nonzero(above[1:] != above[:-1]) > 1)
    return glitches


DUMMY_WORDLINE = {"A": "xmacro.dwla", "B": "xmacro.dwlb", "C": "xmacro.dwlc"}
SENSE_ENABLE = {"A": "xmacro.sena", "B": "xmacro.senb", "C": "xmacro.senc"}


def lead_ns(data, checks, vdd, lines):
    """Per port, the largest time by which a line rises ahead of the selected wordline in a read."""
    time = vector(data, "time")
    edges = clock_edges(data, vdd)
    worst = {port: None for port in pattern.PORTS}
    for check in reads_of(checks):
        start, stop = read_window(time, edges, check)
        wordline = WORDLINE[check.port].format(check.address)
        row = first_rise(time, vector(data, wordline), start, stop, vdd / 2, wordline)
        line = lines[check.port]
        lead = (row - first_rise(time, vector(data, line), start, stop, vdd / 2, line)) * 1e9
        if worst[check.port] is None or lead > worst[check.port]:
            worst[check.port] = lead
    for port, lead in worst.items():
        if lead is None:
            raise CheckError(f"port {port} never reads")
    return worst


READ_BITLINES = {"A": ("xmacro.xarray.bla{}", "xmacro.xarray.blab{}"),
                 "B": ("xmacro.xarray.rblb{}",),
                 "C": ("xmacro.xarray.rblc{}",)}
BITLINE_BIAS = "xmacro.xbias.vbl"


def bl_offset_at_wl_mv(data, checks, vdd):
    """Worst distance of a reading port's bitlines from VBL as its selected wordline rises."""
    time = vector(data, "time")
    edges = clock_edges(data, vdd)
    bias = vector(data, BITLINE_BIAS)
    worst = None
    for check in reads_of(checks):
        start, stop = read_window(time, edges, check)
        wordline = WORDLINE[check.port].format(check.address)
        rise = first_rise(time, vector(data, wordline), start, stop, vdd / 2, wordline)
        level = value_at(time, bias, rise)
        for name in READ_BITLINES[check.port]:
            for column in range(pattern.BITS):
                bitline = value_at(time, vector(data, name.format(column)), rise)
                offset = abs(bitline - level) * 1e3
                worst = offset if worst is None else max(worst, offset)
    return worst
