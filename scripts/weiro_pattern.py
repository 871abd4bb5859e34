from dataclasses import dataclass, field

PERIOD_NS = 10.0
EDGE_NS = 0.1          # input and clock edges
SAMPLE_EARLY_NS = 0.1  # read data is sampled this long before the next rising edge
WORDS = 16
BITS = 16
PORTS = ("A", "B", "C")

INPUTS = (["RST_N", "STANDBY"]
          + [f"A_ADDR{i}" for i in range(3, -1, -1)] + ["A_RE", "A_WE"]
          + [f"A_DIN{i}" for i in range(BITS - 1, -1, -1)]
          + [f"B_ADDR{i}" for i in range(3, -1, -1)] + ["B_RE"]
          + [f"C_ADDR{i}" for i in range(3, -1, -1)] + ["C_RE"])


@dataclass
class Cycle:
    a_read: int | None = None
    a_write: tuple[int, int] | None = None
    b_read: int | None = None
    c_read: int | None = None
    standby: bool = False


@dataclass
class Check:
    port: str
    word: int
    sample_ns: float
    edge_ns: float
    address: int | None  # None for a port that holds its data out


@dataclass
class Program:
    edges_ns: list[float]
    cycles: list[Cycle]
    reset: tuple[float, float]                 # RST_N low from, to
    clock_stops: list[tuple[float, float]] = field(default_factory=list)  # CLK held high from, to
    standby_pin: list[tuple[float, float]] = field(default_factory=list)  # STANDBY high from, to
    stop_ns: float = 0.0


def checkerboard(word):
    return 0x5555 if word % 2 == 0 else 0xAAAA


def pattern_program():
    """The 34-cycle pattern after a one-cycle reset."""
    cycles = []
    for k in range(1, 35):
        cycle = Cycle()
        if k <= 16:
            cycle.a_write = (k - 1, checkerboard(k - 1))
        elif k <= 32:
            cycle.a_write = (k - 17, checkerboard(k - 17) ^ 0xFFFF)
        if 2 <= k <= 33:
            previous = (k - 2) % WORDS
            cycle.b_read = previous
            cycle.c_read = previous
        if k == 33:
            cycle.a_read = 14
        if k == 34:
            cycle.a_read = 15
        cycles.append(cycle)
    edges = [PERIOD_NS * k for k in range(1, 35)]
    return Program(edges_ns=edges, cycles=cycles, reset=(0.3, 8.0),
                   stop_ns=edges[-1] + PERIOD_NS)


def hazards_program():
    """Read-modify-write, all ports on one cell, an unchanged word read three times on every port."""
    cycles = [
        Cycle(a_write=(3, 0x1234)),
        Cycle(a_write=(5, 0x5A5A), b_read=3, c_read=3),
        Cycle(a_read=3, a_write=(3, 0xEDCB), b_read=5, c_read=5),
        Cycle(a_read=3, b_read=3, c_read=3),

        # unchanged word read three times on every port
        Cycle(a_read=5, b_read=5, c_read=5),
        Cycle(a_read=5, b_read=5, c_read=5),
        Cycle(a_read=5, b_read=5, c_read=5),
    ]
    edges = [PERIOD_NS * k for k in range(1, len(cycles) + 1)]
    return Program(edges_ns=edges, cycles=cycles, reset=(0.3, 8.0), stop_ns=edges[-1] + PERIOD_NS)


def rwa_program():
    """Reads right after writes of all ones and all zeros, read then idle, idle holds."""
    cycles = [
        # Word 5 is read on every port first, so that the ports hold mixed data
        # through the writes and the later read of word 5 changes port B's output.
        Cycle(a_write=(5, 0x5A5A)),
        Cycle(a_read=5, b_read=5, c_read=5),

        # port-A reads right after writes of all zeros and all ones
        Cycle(a_write=(9, 0xFFFF)),
        Cycle(a_write=(6, 0x0000)),
        Cycle(a_read=9, a_write=(9, 0x0000)),
        Cycle(a_read=9, a_write=(9, 0xFFFF), b_read=9, c_read=9),
        Cycle(a_read=6, a_write=(6, 0xFFFF)),
        Cycle(a_read=6, b_read=6, c_read=6),

        # read then idle, outputs held
        Cycle(b_read=5),
        Cycle(),
    ]
    edges = [PERIOD_NS * k for k in range(1, len(cycles) + 1)]
    return Program(edges_ns=edges, cycles=cycles, reset=(0.3, 8.0), stop_ns=edges[-1] + PERIOD_NS)


def wake_program():
    """Standby with the clock stopped high, a 1 us reset in standby, then reads after wake."""
    cycles = [
        Cycle(a_write=(3, 0xEDCB)),
        Cycle(a_write=(5, 0x5A5A), b_read=3, c_read=3),
        Cycle(a_read=5),
        Cycle(standby=True),
        Cycle(a_read=3, b_read=5, c_read=3),
        Cycle(a_read=5, b_read=3, c_read=5),
    ]
    entry = next(index for index, cycle in enumerate(cycles) if cycle.standby)
    edges = [PERIOD_NS * k for k in range(1, entry + 2)]

    # clock stopped high from the standby edge, then a 1 us reset in standby
    stop_from = edges[-1]
    reset = (stop_from + 100.0, stop_from + 1100.0)
    restart = reset[1] + 10.0
    edges += [restart + PERIOD_NS * k - PERIOD_NS / 2 for k in range(1, len(cycles) - entry)]
    program = Program(edges_ns=edges, cycles=cycles, reset=(0.3, 8.0),
                      clock_stops=[(stop_from, restart)],
                      standby_pin=[(stop_from - PERIOD_NS / 2, reset[0] + 50.0)],
                      stop_ns=edges[-1] + PERIOD_NS)
    program.second_reset = reset
    return program


def power_program():
    """Port A writes while B and C read, every cycle; the supply is averaged over cycles 3 to 7."""
    full = pattern_program()
    cycles = full.cycles[:8]
    edges = full.edges_ns[:8]
    return Program(edges_ns=edges, cycles=cycles, reset=(0.3, 8.0), stop_ns=edges[-1] + PERIOD_NS)


def standby_program():
    """One write, then standby with the clock stopped high until the end."""
    cycles = [Cycle(a_write=(0, 0x5555)), Cycle(b_read=0, c_read=0), Cycle(standby=True)]
    edges = [PERIOD_NS * k for k in range(1, 4)]
    stop = 200.0
    return Program(edges_ns=edges, cycles=cycles, reset=(0.3, 8.0),
                   clock_stops=[(edges[-1], stop + PERIOD_NS)],
                   standby_pin=[(edges[-1] - PERIOD_NS / 2, stop + PERIOD_NS)],
                   stop_ns=stop)


def expected_checks(program):
    """Reference model: reads precede the write of their cycle, idle ports hold."""
    memory = [None] * WORDS
    held = {port: None for port in PORTS}
    checks = []
    for index, (edge, cycle) in enumerate(zip(program.edges_ns, program.cycles)):
        if index + 1 < len(program.edges_ns):
            next_edge = program.edges_ns[index + 1]
        else:
            next_edge = edge + PERIOD_NS
        sample = min(next_edge, edge + PERIOD_NS) - SAMPLE_EARLY_NS
        reads = {"A": cycle.a_read, "B": cycle.b_read, "C": cycle.c_read}
        if cycle.standby:
            reads = {port: None for port in PORTS}
        for port in PORTS:
            address = reads[port]
            if address is not None:
                if memory[address] is None:
                    raise ValueError(f"cycle {index + 1} reads word {address} before it is written")
                held[port] = memory[address]
            if held[port] is not None:
                checks.append(Check(port, held[port], sample, edge, address))
        if cycle.a_write is not None and not cycle.standby:
            address, data = cycle.a_write
            memory[address] = data
    return checks


def _pwl(points):
    text = " ".join(f"{t:.4f}n {v}" for t, v in points)
    return f"pwl({text})"


def _levels(changes, start):
    """PWL points for a logic input from (time, level) changes."""
    points = [(0.0, "{vdd}" if start else "0")]
    level = start
    for time, new in changes:
        if new == level:
            continue
        points.append((time, "{vdd}" if level else "0"))
        points.append((time + EDGE_NS, "{vdd}" if new else "0"))
        level = new
    return points


def input_levels(program):
    """Per input pin, the list of (time, level) changes."""
    changes = {name: [] for name in INPUTS}
    for edge, cycle in zip(program.edges_ns, program.cycles):
        setup = edge - PERIOD_NS / 2
        values = {name: 0 for name in INPUTS}
        values["RST_N"] = 1
        values["STANDBY"] = 1 if cycle.standby else 0
        if cycle.a_read is not None or cycle.a_write is not None:
            address = cycle.a_read if cycle.a_read is not None else cycle.a_write[0]
            if cycle.a_write is not None:
                address = cycle.a_write[0]
                for bit in range(BITS):
                    values[f"A_DIN{bit}"] = (cycle.a_write[1] >> bit) & 1
                values["A_WE"] = 1
            if cycle.a_read is not None:
                values["A_RE"] = 1
            for bit in range(4):
                values[f"A_ADDR{bit}"] = (address >> bit) & 1
        for port, address in (("B", cycle.b_read), ("C", cycle.c_read)):
            if address is not None:
                values[f"{port}_RE"] = 1
                for bit in range(4):
                    values[f"{port}_ADDR{bit}"] = (address >> bit) & 1
        for name in INPUTS:
            if name in ("RST_N", "STANDBY"):
                continue
            changes[name].append((setup, values[name]))
    return changes


def write_stimulus(program, path):
    changes = input_levels(program)
    lines = ["* Generated by scripts/weiro_pattern.py; do not edit."]

    # clock
    clock = [(0.0, "0")]
    stops = sorted(program.clock_stops)
    time = PERIOD_NS - PERIOD_NS / 2
    edges = sorted(program.edges_ns)
    for edge in edges:
        stopped = next((s for s in stops if s[0] < edge and s[1] >= edge), None)
        if stopped:
            continue
        clock.append((edge, "0"))
        clock.append((edge + EDGE_NS, "{vdd}"))
        fall = edge + PERIOD_NS / 2
        stop = next((s for s in stops if s[0] == edge), None)
        if stop:
            fall = stop[1]
        clock.append((fall, "{vdd}"))
        clock.append((fall + EDGE_NS, "0"))
    lines.append(f"vclk clk_src 0 {_pwl(clock)}")
    lines.append("rclk clk_src CLK 100")

    # reset and standby
    resets = [program.reset] + ([program.second_reset] if hasattr(program, "second_reset") else [])
    reset_changes = []
    for low, high in resets:
        reset_changes += [(low, 0), (high, 1)]
    standby_changes = []
    for high, low in program.standby_pin:
        standby_changes += [(high, 1), (low, 0)]
    lines.append(f"vrst_n RST_N_src 0 {_pwl(_levels(reset_changes, 1))}")
    lines.append("rrst_n RST_N_src RST_N 100")
    lines.append(f"vstandby STANDBY_src 0 {_pwl(_levels(standby_changes, 0))}")
    lines.append("rstandby STANDBY_src STANDBY 100")

    for name in INPUTS:
        if name in ("RST_N", "STANDBY"):
            continue
        lines.append(f"v{name.lower()} {name}_src 0 {_pwl(_levels(changes[name], 0))}")
        lines.append(f"r{name.lower()} {name}_src {name} 100")

    # stored data before the first write
    lines.append("* cells start at 0")
    for column in range(BITS):
        for row in range(WORDS):
            cell = f"xmacro.xarray.xcol{column}.xcell{row}"
            lines.append(f".ic v({cell}.Q)=0 v({cell}.QB)={{vdd}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    import sys
    programs = {"pattern": pattern_program, "hazards": hazards_program, "rwa": rwa_program,
                "wake": wake_program, "power": power_program, "standby": standby_program}
    write_stimulus(programs[sys.argv[1]](), sys.argv[2])
