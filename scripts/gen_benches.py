#!/usr/bin/env python3
"""Write the whole-macro testbenches bench/pattern.sp, bench/access.sp and bench/sleep.sp.

The decks are generated because their stimulus and read checks run to a few
hundred lines. Each input is a list of values, one for each rising clk edge,
launched 0.5 ns after the edge before it, so that every time in the decks is
written in clock periods and follows the parameter clock_mhz.
"""

import argparse
import pathlib

WORDS = 16
BITS = 16
LAUNCH_NS = 0.5
EDGE_PS = 100
SAMPLE_BEFORE_NS = 0.15
HIGH_FRACTION = 0.7
LOW_FRACTION = 0.3
NOMINAL_MHZ = 150
SLEEP_US = 1.0
SETTLED_EDGES = 40
WAKE_TRIES = 7
# the written case's clk stops this many edges after the sleep edge and restarts as
# many before sleep falls
CLOCK_STOP_AFTER = 8
CLAMP_GUESS = 0.55
# the sleep deck's step pacer (step_pacer): six phases of one sine. Its drive is off in the
# settled case from edge PACER_SETTLED_FROM to PACER_SETTLED_BEFORE edges before the settled
# window, and in the written case from PACER_OFF_AFTER edges after the clock stops to
# PACER_ON_BEFORE edges before sleep falls.
PACER_GHZ = 1.6
PACER_PHASES = 6
PACER_SETTLED_FROM = 3
PACER_SETTLED_BEFORE = 2
PACER_OFF_AFTER = 1
PACER_ON_BEFORE = 1
# The settled case drops sleep this long after an edge, just too late for the next edge
# at ss and -20 C, so its wake starts one edge later: the worst phase. Sequencer-only runs
# at ss, 1.08 V and -20 C (schematic, sleep falling from a collapsed core rail) took a fall
# 3.9 ns after the edge at the next edge and one 4.0 ns after it at the edge after; from the
# sleep pin the core's rail, awake, the reset release and the clock hold take about 2.8 ns.
SETTLED_SLEEP_FALL_NS = 4.1


def checkerboard(word):
    return 0xAAAA if word % 2 == 0 else 0x5555


def inverse(value):
    return ~value & 0xFFFF


class Schedule:
    """Input values at each rising edge of clk, numbered from 1."""

    def __init__(self):
        self.edges = []
        self.reads = []
        self.holds = []
        self.access_reads = []
        self.wake_reads = []
        self.clock_stop = None
        # (pin, edge) -> launch time after the edge before, where it is not LAUNCH_NS
        self.launch = {}

    def edge(self, **values):
        defaults = {"ce": 0, "we": 0, "addr": 0, "din": 0, "sleep": 0, "rst_n": 1}
        if self.edges:
            last = self.edges[-1]
            defaults.update(addr=last["addr"], din=last["din"])
        defaults.update(values)
        self.edges.append(defaults)
        return len(self.edges)

    def idle(self, count, **values):
        for _ in range(count):
            self.edge(**values)

    def write(self, word, data, **values):
        return self.edge(ce=1, we=1, addr=word, din=data, **values)

    def read(self, word, expect, **values):
        number = self.edge(ce=1, we=0, addr=word, **values)
        self.reads.append((number, expect))
        return number

    def bit_waveform(self, name, bit=None):
        values = []
        for entry in self.edges:
            value = entry[name]
            values.append((value >> bit) & 1 if bit is not None else value)
        points = [f"0 {{{values[0]}*vdd}}"]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                start = f"{index}*per+{self.launch.get((name, index + 1), LAUNCH_NS)}n"
                points.append(f"{{{start}}} {{{values[index - 1]}*vdd}}")
                points.append(f"{{{start}+{EDGE_PS}p}} {{{values[index]}*vdd}}")
        return " ".join(points)


def wake_sequence(schedule):
    # Release reset with sleep low, then wait out the soft, main and iso steps. The
    # sequencer takes one clocked step an edge, so ready rises just after edge 6 (edge 6.15
    # in periods at tt, the pattern deck's first 12 edges run by ngspice, extracted column,
    # 2026-12-28); edges 7 and 8 are spare and the first access is at edge 9, which the
    # pattern runs at every corner and at 200 MHz took with 0 errors (CI run of e801080).
    schedule.idle(2, rst_n=0)
    schedule.idle(6)


def wake_from_sleep(schedule, expect_first):
    # sleep falls here, and the first read is retried until ready lets it in
    schedule.edge(sleep=0, ce=1, we=0, addr=0)
    for _ in range(WAKE_TRIES - 1):
        schedule.edge(ce=1, we=0, addr=0)
    number = len(schedule.edges)
    schedule.reads.append((number, expect_first))
    return number


# Each deck ends one idle edge after its last read: the read checks sample dout 0.15 ns
# before the edge after the read, and the run stops one period after the idle edge.


def pattern_schedule():
    schedule = Schedule()
    wake_sequence(schedule)
    for word in range(WORDS):
        schedule.write(word, checkerboard(word))
    first_alternating = len(schedule.edges) + 1
    for word in range(WORDS):
        number = schedule.read(word, checkerboard(word))
        schedule.write(word, inverse(checkerboard(word)))
        schedule.holds.append((number + 1, checkerboard(word)))
    last_alternating = len(schedule.edges)
    for word in range(WORDS):
        number = schedule.read(word, inverse(checkerboard(word)))
        if word > 0:
            schedule.access_reads.append(number)
    schedule.idle(1)
    return schedule, (first_alternating, last_alternating + 1)


def access_schedule():
    schedule = Schedule()
    wake_sequence(schedule)
    data = 0x5A3C
    schedule.write(3, data)
    schedule.write(12, inverse(data))
    schedule.idle(1)
    for turn in range(4):
        word, expect = (3, data) if turn % 2 == 0 else (12, inverse(data))
        number = schedule.read(word, expect)
        if turn > 0:
            schedule.access_reads.append(number)
    schedule.idle(1)
    return schedule


def sleep_schedule():
    schedule = Schedule()
    sleep_edges = int(round(SLEEP_US * NOMINAL_MHZ))

    # settled case: the run starts asleep from its DC state, so a short window suffices
    schedule.idle(2, rst_n=0, sleep=1)
    schedule.idle(SETTLED_EDGES - 2, sleep=1)
    window = (SETTLED_EDGES // 2, SETTLED_EDGES)
    settled_wake = len(schedule.edges) + 1
    schedule.launch[("sleep", settled_wake)] = SETTLED_SLEEP_FALL_NS
    number = wake_from_sleep(schedule, checkerboard(0))
    schedule.wake_reads.append((settled_wake, number, checkerboard(0)))
    for word in range(1, WORDS):
        schedule.read(word, checkerboard(word))
    settled_reads = len(schedule.reads)

    # written case: new data, the last word written at the edge that takes sleep
    schedule.idle(1)
    for word in range(WORDS - 1):
        schedule.write(word, inverse(checkerboard(word)))
    sleep_edge = schedule.write(WORDS - 1, inverse(checkerboard(WORDS - 1)), sleep=1)
    schedule.idle(sleep_edges - 1, sleep=1)
    written_wake = len(schedule.edges) + 1
    schedule.clock_stop = (sleep_edge + CLOCK_STOP_AFTER, written_wake - CLOCK_STOP_AFTER)
    number = wake_from_sleep(schedule, inverse(checkerboard(0)))
    schedule.wake_reads.append((written_wake, number, inverse(checkerboard(0))))
    for word in range(1, WORDS):
        schedule.read(word, inverse(checkerboard(word)))
    schedule.idle(1)
    return schedule, window, settled_reads


def header(title, schedule):
    lines = [title]
    lines.append("* generated by scripts/gen_benches.py; edit the generator, not this file")
    lines.append(".include netlist/kouretainram.spice")
    lines.append(".include netlist/column.spice")
    lines.append(".include netlist/wire_loads.spice")
    lines.append("")
    lines.append(f".param clock_mhz={NOMINAL_MHZ}")
    lines.append(".param per={1u/clock_mhz}")
    lines.append(".csparam per={per}")
    lines.append(".csparam vsup={vdd}")
    lines.append(".options method=gear klu")
    lines.append("")
    lines.append("* supplies: the macro through 1 ohm, drivers and loads from their own rail")
    lines.append("vmacro vfeed 0 {vdd}")
    lines.append("rfeed vfeed vdd 1")
    lines.append("vbench vbench 0 {vdd}")
    lines.append("")
    lines.append("* clock, rising at every whole period")
    if schedule.clock_stop is None:
        lines.append("vclk clk_source 0 pulse(0 {vdd} {per-50p} 100p 100p {per/2-100p} {per})")
    else:
        # One piecewise-linear source with the running edges only: a running pulse source
        # gated to zero still puts four breakpoints a cycle into the still microsecond, and
        # each breakpoint cuts the step to a tenth and the order to one.
        stop, restart = schedule.clock_stop
        last = len(schedule.edges) + 1
        lines.append(f"* stopped low from edge {stop} to edge {restart}, inside the written case's sleep;")
        lines.append("* each running period is the pulse pulse(0 vdd per-50p 100p 100p per/2-100p per)")
        lines.append("vclk clk_source 0 pwl(0 0")
        for k in [*range(1, stop), *range(restart, last + 1)]:
            lines.append(f"+ {{{k}*per-50p}} 0 {{{k}*per+50p}} {{vdd}} "
                         f"{{{k}*per+per/2-50p}} {{vdd}} {{{k}*per+per/2+50p}} 0")
        lines.append("+ )")
    lines.append("xclk clk clk_source vbench 0 sg13g2_buf_2")
    lines.append("")
    lines.append("* inputs through kit buffers")
    drivers = [("ce", None), ("we", None), ("sleep", None), ("rst_n", None)]
    drivers += [(f"addr{bit}", ("addr", bit)) for bit in range(4)]
    drivers += [(f"din{bit}", ("din", bit)) for bit in range(BITS)]
    for pin, field in drivers:
        waveform = schedule.bit_waveform(pin) if field is None else schedule.bit_waveform(*field)
        lines.append(f"v{pin} {pin}_source 0 pwl({waveform})")
        lines.append(f"x{pin} {pin} {pin}_source vbench 0 sg13g2_buf_1")
    lines.append("")
    pins = ["clk", "ce", "we"] + [f"addr{b}" for b in range(4)] + [f"din{b}" for b in range(BITS)]
    pins += [f"dout{b}" for b in range(BITS)] + ["sleep", "rst_n", "ready", "vdd", "0"]
    lines.append("xmacro " + " ".join(pins) + " kouretainram")
    lines.append("")
    lines.append("* output loads: a kit cell input and 10 fF")
    for pin in [f"dout{b}" for b in range(BITS)] + ["ready"]:
        lines.append(f"x{pin}_load {pin}_sink {pin} vbench 0 sg13g2_inv_1")
        lines.append(f"c{pin}_load {pin} 0 10f")
    lines.append("")
    return lines


def read_checks(lines, checks, counter):
    """Count every dout bit that is not at its expected rail just before the next edge."""
    if not checks:
        return
    lines.append(f"compose {counter}_edges values " + " ".join(str(n) for n, _ in checks))
    # one expected bit a check and a dout bit, in check-major order
    values = " ".join(str((value >> bit) & 1) for _, value in checks for bit in range(BITS))
    lines.append(f"compose {counter}_expected values {values}")
    lines.append(f"let {counter} = 0")
    lines.append("let index = 0")
    lines.append(f"while index lt length({counter}_edges)")
    lines.append(f"  let when = {counter}_edges[index]*per + per - {SAMPLE_BEFORE_NS}n")
    lines.append(f"  foreach bit {' '.join(str(b) for b in range(BITS))}")
    # a read that the run never reached leaves level at mid-supply, which is wrong either way
    lines.append(f"    let level = {(HIGH_FRACTION + LOW_FRACTION) / 2}*vsup")
    lines.append("    meas tran level find v(dout$bit) at=$&when")
    lines.append(f"    let position = index*{BITS} + $bit")
    lines.append(f"    let expected = {counter}_expected[position]")
    lines.append(f"    let wrong = (expected gt 0.5)*(level lt {HIGH_FRACTION}*vsup) + (expected lt 0.5)*(level gt {LOW_FRACTION}*vsup)")
    lines.append(f"    let {counter} = {counter} + wrong")
    lines.append("  end")
    lines.append("  let index = index + 1")
    lines.append("end")


def access_checks(lines, edges, result, changing=None):
    """Clock pin at half supply to each dout bit at half supply, the slowest bit and read."""
    lines.append(f"let {result} = 0")
    lines.append(f"compose {result}_edges values " + " ".join(str(n) for n in edges))
    lines.append("let index = 0")
    lines.append(f"while index lt length({result}_edges)")
    lines.append(f"  let start = {result}_edges[index]*per - per/4")
    lines.append(f"  foreach bit {' '.join(str(b) for b in range(BITS))}")
    lines.append("    let delay = 1")
    lines.append("    meas tran delay trig v(clk) val=$&half rise=1 td=$&start targ v(dout$bit) val=$&half cross=1 td=$&start")
    lines.append(f"    let {result} = max({result}, delay)")
    lines.append("  end")
    lines.append("  let index = index + 1")
    lines.append("end")


def split_checks(lines, edges, first, last):
    """vddp's lowest level over the reads, and the smallest bitline split of column 0 at sae."""
    lines.append("* vddp droop over the reads and the bitline split as sae crosses half supply")
    lines.append(f"let from = {first}*per")
    lines.append(f"let to = {last}*per")
    lines.append("meas tran vddp_min_v min v(xmacro.vddp) from=$&from to=$&to")
    lines.append("meas tran vssa_max_v max v(xmacro.vssa) from=$&from to=$&to")
    lines.append("let vssa_bounce_mv = vssa_max_v*1e3")
    lines.append("let split = 1")
    lines.append("compose split_edges values " + " ".join(str(n) for n in edges))
    lines.append("let index = 0")
    lines.append("while index lt length(split_edges)")
    lines.append("  let start = split_edges[index]*per")
    # a failed measure keeps its old value, so a sae that never fires gives no split
    lines.append("  let bl_sense = 0")
    lines.append("  let blb_sense = 0")
    lines.append("  meas tran bl_sense find v(xmacro.xcolumn0.bl) when v(xmacro.sae)=$&half rise=1 td=$&start")
    lines.append("  meas tran blb_sense find v(xmacro.xcolumn0.blb) when v(xmacro.sae)=$&half rise=1 td=$&start")
    lines.append("  let split = min(split, abs(bl_sense - blb_sense))")
    lines.append("  let index = index + 1")
    lines.append("end")
    lines.append("let split_mv = split*1e3")
    lines.append("")


def write_pulse_checks(lines, schedule):
    """The shortest wordline pulse of the writes to word 0, between its 50% points at wl0."""
    edges = [number for number, entry in enumerate(schedule.edges, start=1)
             if entry["ce"] and entry["we"] and entry["addr"] == 0]
    lines.append("* the control's write pulse at the wordline, for the write time rows")
    lines.append("let write_pulse = 1")
    lines.append("compose pulse_edges values " + " ".join(str(n) for n in edges))
    lines.append("let index = 0")
    lines.append("while index lt length(pulse_edges)")
    lines.append("  let start = pulse_edges[index]*per")
    # a failed measure keeps its old value, so a wordline that never moves gives no pulse
    lines.append("  let wl_up = 0")
    lines.append("  let wl_down = 0")
    lines.append("  meas tran wl_up when v(xmacro.wl0)=$&half rise=1 td=$&start")
    lines.append("  meas tran wl_down when v(xmacro.wl0)=$&half fall=1 td=$&start")
    lines.append("  let write_pulse = min(write_pulse, wl_down - wl_up)")
    lines.append("  let index = index + 1")
    lines.append("end")
    lines.append("let write_pulse_ns = write_pulse*1e9")


def control_start(lines, stop_edges, saves, paced=False):
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("save " + " ".join(saves))
    lines.append(f"let stop = {stop_edges}*per")
    if paced:
        lines.append("* A 1 ns step ceiling, at every corner, for the two stretches of sleep where the step")
        lines.append("* pacer above is off; everywhere else it holds every step under 0.05 ns, which the")
        lines.append("* whole-macro decks need.")
    else:
        lines.append("* A 0.05 ns step ceiling, at every corner. Without one ngspice caps every step at tstep.")
    lines.append("* With 1 ns the Newton solve failed as vddp came up through 0.45 V at ff and sf; with")
    lines.append("* 0.25 ns the update blew up (timestep too small at node vdd) where the headers turn off")
    lines.append("* in the sleep deck at sf and ff (542.2 ns) and where the sequencer's core leaves reset in")
    lines.append("* the pattern deck at ss (18.3 ns); with 0.1 ns it blew up in the 16 sense latches as")
    lines.append("* they regenerate in a read on the drawn column's 11 fF bitlines (pattern at ss, 182.874 ns).")
    lines.append("* The compiled transistor model has no limit on a step's update, so a long step across")
    lines.append("* the latches' negative conductance diverges; 0.05 ns ran that deck through.")
    lines.append("tran 100p $&stop 0 1n" if paced else "tran 100p $&stop 0 0.05n")
    lines.append("rusage totiter traniter tranpoints trantime time")
    lines.append("let half = vsup/2")


def step_pacer(lines, schedule, window_from):
    """Hold every step under 0.05 ns except where the sleeping macro needs no fine step."""
    stop, _ = schedule.clock_stop
    written_wake = schedule.wake_reads[-1][0]
    # sleep falls half a nanosecond after the edge before the wake edge
    windows = [(PACER_SETTLED_FROM, window_from - PACER_SETTLED_BEFORE),
               (stop + PACER_OFF_AFTER, written_wake - 1 - PACER_ON_BEFORE)]
    (settled_off, settled_on), (off, on) = windows
    lines.append("* Step pacer. ngspice holds one step ceiling for a whole run, and the sleeping macro")
    lines.append("* needs none where nothing but the clock's pin stage and the rails move: with a 0.05 ns")
    lines.append("* ceiling the written case's stopped clock alone made about 18,000 of the run's 37,000")
    lines.append("* timepoints (sleep runs of the CI run of dc42f26, extracted column).")
    lines.append("* Six 1 pF capacitors on nodes of their own, driven by six phases of a")
    lines.append(f"* {PACER_GHZ} GHz sine, hold every step under 0.05 ns through ngspice's own truncation-error")
    lines.append("* control (0.047 ns on average and 0.0494 ns at most in a deck of the pacer alone at a")
    lines.append("* 1 ns ceiling, 2026-12-27). Their drive is zero, and the run's 1 ns ceiling holds, in")
    lines.append(f"* two stretches of sleep: from edge {settled_off} to edge {settled_on}, before the settled case's window,")
    lines.append(f"* and from edge {off}, after the written case's headers have turned off and its clock has")
    lines.append(f"* stopped, to edge {on}, one edge before sleep falls. The reads, the sleep entry's header")
    lines.append("* turn-off and the wake's reset release, where the solve needs the fine step (design note")
    lines.append("* \"Whole-macro runs stopped with 'timestep too small'\"), and the settled window, whose")
    lines.append("* average current rests on the step over the clock's edges (design note \"Whole-macro run")
    lines.append("* time\"), keep it. The capacitors carry no current into the macro. Against the pacer that")
    lines.append("* ran from edge 1 and stopped only inside the stopped clock, these two stretches gave the")
    lines.append("* same errors, wake, rail levels and drift at tt and ff and a sleep current within 0.03 nA")
    lines.append("* (26.2654 against 26.2655 nA at tt, 289.716 against 289.745 nA at ff) in 8% and 7% fewer")
    lines.append("* iterations (ngspice on the sleep decks of the CI run of 3465ac8 with this pacer line,")
    lines.append("* extracted column, 2026-12-28).")
    lines.append(f"* {PACER_GHZ} GHz: the frequency alone sets the pacer's step, and this one puts the largest")
    lines.append("* at 0.0494 ns. 1 pF: its current (10 mA at the peak) stays far above abstol over")
    lines.append("* reltol, so the truncation test is relative and the value should not set the step;")
    lines.append("* no other value was run. Six phases keep the step steady, where one or two let it")
    lines.append("* swing and reject steps (same note).")
    points = ["0 1"]
    for start, end in windows:
        points.append(f"{{{start}*per}} 1 {{{start}*per+1n}} 0 {{{end}*per}} 0 {{{end}*per+1n}} 1")
    lines.append(f"vpace pace 0 pwl({' '.join(points)})")
    for phase in range(PACER_PHASES):
        lines.append(f"bpace{phase} pace{phase} 0 v=v(pace)*sin(2*pi*{PACER_GHZ}e9*time+{phase}*pi/{PACER_PHASES})")
        lines.append(f"cpace{phase} pace{phase} 0 1p")
    lines.append("")


def cell_contents(lines, words, low_only=False):
    """Start every bitcell holding the given word values, near the clamp level.

    The runs start in reset with the headers off. Left alone, the operating point puts every
    cell at its metastable point, which no real array shows and which left the solver a
    perfectly balanced latch in each of 256 cells as vdda came up. With low_only, only the
    node that stores a zero is held, so the high node and vdda take their own DC levels.
    It is tied to vssa by 1 uS that fades out over the first 10 ps of the transient, because an
    .ic at 0 V would pin vssa to ground through the cell's pull-down. A switch broke the source
    stepping of the operating point at sf, and a tie of 1 S left the matrix too wide in scale
    for any stepping to converge at ss, where the array's nodes see picoamps.
    """
    for word, value in enumerate(words):
        for bit in range(BITS):
            one = (value >> bit) & 1
            # The column is simulated from its flat extracted netlist, where the
            # cell's inner net xcell0/q is named xcell0_q. signoff renames probes
            # that start at a block instanced in the deck, but not these, which
            # pass through the top level that the deck includes.
            cell = f"xmacro.xcolumn{bit}.xcell{word}"
            if low_only:
                low = f"{cell}_{'qb' if one else 'q'}"
                lines.append(f"bhold{bit}_{word} {low} xmacro.vssa i=v({low},xmacro.vssa)*1u*max(0,1-time/10p)")
            else:
                lines.append(f".ic v({cell}_q)={{{one}*{CLAMP_GUESS}*vdd}} v({cell}_qb)={{{1 - one}*{CLAMP_GUESS}*vdd}}")
    lines.append("")


def first_writes_inverted(schedule):
    """Each word's start value: the inverse of the first data written to it, so every first
    write must flip every cell; a word that is never written starts with the checkerboard."""
    start = {}
    for entry in schedule.edges:
        if entry["ce"] and entry["we"] and entry["addr"] not in start:
            start[entry["addr"]] = inverse(entry["din"])
    return [start.get(word, checkerboard(word)) for word in range(WORDS)]


def powered_periphery(lines):
    lines.append("* vddp starts charged. In reset the headers are off, and at the cold corners the")
    lines.append("* periphery's nodes then have no DC path, so the operating point of the pattern deck")
    lines.append("* at ss did not converge by gmin or source stepping.")
    lines.append(".ic v(xmacro.vddp)={vdd}")
    lines.append("")


def pattern_deck(path):
    schedule, (first, last) = pattern_schedule()
    lines = header("kouretainram pattern testbench", schedule)
    lines.append("* power-up contents: the inverse of the first data written to each word")
    cell_contents(lines, first_writes_inverted(schedule))
    powered_periphery(lines)
    saves = ["clk", "i(vmacro)", "xmacro.wl0"] + [f"dout{b}" for b in range(BITS)]
    control_start(lines, len(schedule.edges) + 1, saves)
    lines.append("")
    write_pulse_checks(lines, schedule)
    lines.append("")
    lines.append("* reads, then dout held through the write after each alternating read")
    read_checks(lines, schedule.reads, "read_errors")
    read_checks(lines, schedule.holds, "hold_errors")
    lines.append("let errors = read_errors + hold_errors")
    lines.append("")
    lines.append("* supply power over the alternating reads and writes")
    lines.append(f"let from = {first}*per - per/4")
    lines.append(f"let to = {last}*per - per/4")
    lines.append("meas tran supply_current avg i(vmacro) from=$&from to=$&to")
    lines.append("let power_mw = -supply_current*vsup*1e3")
    lines.append("")
    access_checks(lines, schedule.access_reads, "access")
    lines.append("let access_ns = access*1e9")
    lines.append("")
    lines.append('echo "read_errors = $&read_errors"')
    lines.append('echo "hold_errors = $&hold_errors"')
    lines.append('echo "errors = $&errors"')
    lines.append('echo "power_mw = $&power_mw"')
    lines.append('echo "access_ns = $&access_ns"')
    lines.append('echo "write_pulse_ns = $&write_pulse_ns"')
    lines.append(".endc")
    lines.append(".end")
    path.write_text("\n".join(lines) + "\n")


def access_deck(path):
    schedule = access_schedule()
    lines = header("kouretainram access testbench", schedule)
    lines.append("* power-up contents: the inverse of the first data written to each word")
    cell_contents(lines, first_writes_inverted(schedule))
    powered_periphery(lines)
    saves = ["clk", "xmacro.vddp", "xmacro.vssa", "xmacro.sae", "xmacro.xcolumn0.bl", "xmacro.xcolumn0.blb"]
    saves += [f"dout{b}" for b in range(BITS)]
    control_start(lines, len(schedule.edges) + 1, saves)
    lines.append("")
    read_checks(lines, schedule.reads, "errors")
    access_checks(lines, schedule.access_reads, "access")
    lines.append("let access_ns = access*1e9")
    lines.append("")
    read_edges = [number for number, _ in schedule.reads]
    split_checks(lines, schedule.access_reads, min(read_edges), max(read_edges) + 1)
    lines.append('echo "errors = $&errors"')
    lines.append('echo "access_ns = $&access_ns"')
    lines.append('echo "vddp_min_v = $&vddp_min_v"')
    lines.append('echo "vssa_bounce_mv = $&vssa_bounce_mv"')
    lines.append('echo "split_mv = $&split_mv"')
    lines.append(".endc")
    lines.append(".end")
    path.write_text("\n".join(lines) + "\n")


def sleep_deck(path):
    schedule, (window_from, window_to), settled_reads = sleep_schedule()
    lines = header("kouretainram sleep testbench", schedule)
    lines.append("* settled sleep state: the cells hold the checkerboard")
    lines.append("* A .nodeset lost the cells to their metastable point during gmin stepping, so the")
    lines.append("* operating point ties the low node of each cell to vssa and lets go at the start of")
    lines.append("* the transient. The high nodes, vdda and vssa take their DC sleep levels.")
    cell_contents(lines, [checkerboard(word) for word in range(WORDS)], low_only=True)
    saves = ["clk", "sleep", "i(vmacro)", "xmacro.vddp", "xmacro.vdda", "xmacro.vssa", "xmacro.xcolumn0.bl"]
    saves += [f"dout{b}" for b in range(BITS)]
    step_pacer(lines, schedule, window_from)
    control_start(lines, len(schedule.edges) + 1, saves, paced=True)
    lines.append("")
    lines.append("* settled window: current, rail levels and drift")
    lines.append(f"let from = {window_from}*per")
    lines.append(f"let to = {window_to}*per")
    lines.append("meas tran sleep_current avg i(vmacro) from=$&from to=$&to")
    lines.append("let sleep_na = -sleep_current*1e9")
    lines.append("meas tran vddp_start find v(xmacro.vddp) at=$&from")
    lines.append("meas tran vddp_end find v(xmacro.vddp) at=$&to")
    lines.append("meas tran vdda_start find v(xmacro.vdda) at=$&from")
    lines.append("meas tran vdda_end find v(xmacro.vdda) at=$&to")
    lines.append("let window_us = (to - from)*1e6")
    lines.append("let vddp_drift_mv_per_us = (vddp_end - vddp_start)*1e3/window_us")
    lines.append("let vdda_drift_mv_per_us = (vdda_end - vdda_start)*1e3/window_us")
    lines.append("let vdda_drift_abs_mv_per_us = abs(vdda_drift_mv_per_us)")
    lines.append("meas tran vssa_start find v(xmacro.vssa) at=$&from")
    lines.append("meas tran vssa_end find v(xmacro.vssa) at=$&to")
    lines.append("meas tran bitline_sleep_v find v(xmacro.xcolumn0.bl) at=$&to")
    lines.append("let vssa_drift_mv_per_us = (vssa_end - vssa_start)*1e3/window_us")
    lines.append("let vdda_sleep_v = vdda_end")
    lines.append("let vssa_sleep_v = vssa_end")
    lines.append("let retention_v = vdda_end - vssa_end")
    lines.append("")
    read_checks(lines, schedule.reads[:settled_reads], "errors_settled")
    read_checks(lines, schedule.reads[settled_reads:], "errors_written")
    lines.append("let errors = errors_settled + errors_written")
    lines.append("")
    lines.append("* wake: sleep pin falling to the last dout bit of the first read that must rise")
    for case, (wake_edge, read_edge, value) in zip(("settled", "written"), schedule.wake_reads):
        rising = [bit for bit in range(BITS) if (value >> bit) & 1]
        lines.append(f"let wake_{case} = 0")
        lines.append(f"let start = {wake_edge - 1}*per")
        lines.append(f"foreach bit {' '.join(str(b) for b in rising)}")
        lines.append("  let delay = 1")
        lines.append("  meas tran delay trig v(sleep) val=$&half fall=1 td=$&start targ v(dout$bit) val=$&half rise=1 td=$&start")
        lines.append(f"  let wake_{case} = max(wake_{case}, delay)")
        lines.append("end")
        lines.append(f"let wake_{case}_ns = wake_{case}*1e9")
    lines.append("let wake_ns = max(wake_settled_ns, wake_written_ns)")
    lines.append("")
    for name in ("errors_settled", "errors_written", "errors", "wake_settled_ns", "wake_written_ns", "wake_ns",
                 "sleep_na", "vdda_sleep_v", "vssa_sleep_v", "retention_v", "bitline_sleep_v",
                 "vddp_drift_mv_per_us", "vdda_drift_mv_per_us", "vdda_drift_abs_mv_per_us", "vssa_drift_mv_per_us"):
        lines.append(f'echo "{name} = $&{name}"')
    lines.append(".endc")
    lines.append(".end")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="bench", type=pathlib.Path)
    arguments = parser.parse_args()
    pattern_deck(arguments.out / "pattern.sp")
    access_deck(arguments.out / "access.sp")
    sleep_deck(arguments.out / "sleep.sp")


if __name__ == "__main__":
    main()
