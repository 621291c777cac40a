import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, schedule
from .netlist import merged_netlist
from .spice import ROOT, SimulationError, corner_files, corner_value, run

CLOCK_NS = 10.0
# The channel powers up from zero. The start-up bench finds the ramp's slope and the OTA's current
# settled 2 us after the supply edge, and the first slot of a conversion begins 2.2 us after it.
POWER_UP_NS = 2000.0
FIRST_EDGE_NS = POWER_UP_NS + 5.0
START_NS = POWER_UP_NS + 208.0
COLUMN_RESET_V = 0.85
# ngspice runs that one bench keeps going at once
WORKERS = int(os.environ.get("KAHCDS_WORKERS", "6"))


class Corner:
    """What signoff states about the corner a command bench runs at."""

    def __init__(self, merge_fingers=False):
        self.header, self.netlist = corner_files()
        self.vdd = corner_value("vdd")
        self.temp = corner_value("temp")
        self.vpix = corner_value("vpix")
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        if merge_fingers:
            self.netlist = merged_netlist(self.netlist, self.header, self.folder)

    def preamble(self, title):
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'circuits' / 'integrator.sp'}",
            ".option method=gear reltol=1e-4",
        ])


def build_sequencer(folder):
    """Compile the sequencer for d_cosim into the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "sequencer.vvp"
    sources = [ROOT / "rtl" / name for name in
               ("kahcds_pkg.sv", "clock_gate.sv", "sequencer.sv", "sequencer_cosim.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed: {result.stderr.strip()}")
    return target


def conversion_times(values=None):
    """Absolute times of the schedule's events for a start pulse at START_NS."""
    values = values or schedule.read_package()
    # start is taken at the edge after START_NS; controls follow one period later
    first_slot = FIRST_EDGE_NS + CLOCK_NS * (1 + (START_NS - FIRST_EDGE_NS) // CLOCK_NS) + CLOCK_NS
    at = lambda slot: first_slot + schedule.slot_start_ns(values, slot)
    return {
        "reset_end": at("RST_INT"),
        "transfer_end": at("SIG_INT"),
        "done": at("DONE") + 2 * CLOCK_NS,
        "end": first_slot + values["TOTAL_LEN"] * CLOCK_NS + 20.0,
        "window": (first_slot, first_slot + 3000.0),
    }


def sources(corner, vz, trim, d_off=0):
    """References, bias and clocks through real source impedances and edges. The sequencer takes
    its trim and D_off from fixed levels and skips its start-up calibration."""
    bits = [(trim >> bit) & 1 for bit in range(7)]
    if not -128 <= d_off <= 127:
        raise ValueError(f"D_off {d_off} is outside -128...127")
    offset_bits = [((d_off & 0xFF) >> bit) & 1 for bit in range(8)]
    lines = [
        "* SUPPLIES AND REFERENCES",
        "vsup vdd_src 0 {vdd}",
        "rsup vdd_src vdd 0.5",
        "cdec vdd 0 100p",
        "vpixsrc vpix 0 {vpix}",
    ]
    for name, level in (("vrefp", 0.85), ("vrefn", 0.35), ("vcm", 0.35), ("vu0", 0.55),
                        ("vramp", 0.85), ("vz", vz)):
        lines += [f"v{name} {name}_src 0 {level:.6f}",
                  f"r{name} {name}_src {name} 50",
                  f"c{name} {name} 0 20p"]
    lines += [
        "iiref vdd iref 5u",
        "riref vdd iref 20meg",
        "ciref iref 0 1p",
        "* CLOCK AND CONTROLS",
        f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n 100p 100p {CLOCK_NS / 2 - 0.1}n {CLOCK_NS}n)",
        "rclk clk_src clk 50",
        f"vrst rst_n 0 pwl(0 0 {POWER_UP_NS + 2}n 0 {POWER_UP_NS + 2.1}n {{vdd}})",
        f"vstart start 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.1}n {{vdd}} {START_NS + 10}n {{vdd}} "
        f"{START_NS + 10.1}n 0)",
    ]
    for bit, level in enumerate(bits):
        lines.append(f"vtr{bit} tr{bit} 0 {'{vdd}' if level else '0'}")
    lines.append("vtst tst 0 {vdd}")
    for bit, level in enumerate(offset_bits):
        lines.append(f"vdoff{bit} doff{bit} 0 {'{vdd}' if level else '0'}")
    return "\n".join(lines)


def conversion_deck(corner, vvp, vfd, vz, qsig, trim, stop_ns, title, d_off=0):
    times = conversion_times()
    code_bits = " ".join(f"v(code{bit})" for bit in range(10, -1, -1))
    return "\n".join([
        corner.preamble(title),
        ".option klu",
        f".include {ROOT / 'circuits' / 'channel.sp'}",
        f".include {ROOT / 'benches' / 'pixel.sp'}",
        # ngspice lowercases this line, so the logic is named from the case's run folder, one below it
        f'.model kahcds_sequencer d_cosim simulation="ivlng" sim_args=["../{Path(vvp).name}"]',
        sources(corner, vz, trim, d_off),
        f"vvfd vfd 0 {vfd:.6f}",
        f"xpix col px_rst px_tx vpix vfd 0 pixel qsig={qsig:.6e}",
        "xch col vz vrefp vrefn vcm vu0 vramp iref clk rst_n start tr6 tr5 tr4 tr3 tr2 tr1 tr0",
        "+ tst doff7 doff6 doff5 doff4 doff3 doff2 doff1 doff0",
        "+ px_rst px_tx code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done",
        "+ vdd 0 channel",
        ".control",
        "set num_threads=1",
        f"save col {code_bits} i(vsup) i(vpixsrc) i(iiref)",
        f"tran 0.5n {stop_ns}n 0 5n uic",
        "rusage all",
        f"meas tran col_reset find v(col) at={times['reset_end'] - 1}n",
        (f"meas tran col_signal find v(col) at={times['transfer_end'] - 1}n"
         if stop_ns > times["transfer_end"] else "echo col_signal = 0"),
        *([f"meas tran bit{bit} find v(code{bit}) at={times['done']}n" for bit in range(11)]
          if stop_ns > times["done"] else []),
        *([f"meas tran supply_q integ i(vsup) from={times['window'][0]}n to={times['window'][1]}n",
           f"meas tran pixel_q integ i(vpixsrc) from={times['window'][0]}n to={times['window'][1]}n",
           "echo supply_charge = $&supply_q",
           "echo pixel_charge = $&pixel_q"]
          if stop_ns >= times["window"][1] else []),
        ".endc",
        ".end",
    ]) + "\n"


def pixel_deck(corner, vfd, charge, title):
    """The bench pixel on the column source, with the sequencer's reset and transfer timing."""
    times = conversion_times()
    values = schedule.read_package()
    reset_start = times["window"][0]
    reset_end = reset_start + values["PX_RST_END"] * CLOCK_NS
    transfer_start = times["transfer_end"] - values["TRANSFER_LEN"] * CLOCK_NS + values["PX_TX_AT"] * CLOCK_NS
    transfer_end = transfer_start + (values["PX_TX_END"] - values["PX_TX_AT"]) * CLOCK_NS
    return "\n".join([
        corner.preamble(title),
        f".include {ROOT / 'benches' / 'pixel.sp'}",
        "vsup vdd 0 {vdd}",
        "vpixsrc vpix 0 {vpix}",
        "iiref vdd iref 5u",
        "riref vdd iref 20meg",
        logic_pwl("px_rst", [reset_start, reset_end]),
        logic_pwl("px_tx", [transfer_start, transfer_end]),
        f"vvfd vfd 0 {vfd:.6f}",
        f"xpix col px_rst px_tx vpix vfd 0 pixel qsig={charge:.6e}",
        "xbias iref ib_ota ib_cmp ib_ramp vbn vbc vdd 0 bias",
        "xcol col vbn vbc 0 colsrc",
        "xlo ib_ota ib_ota 0 0 sg13_lv_nmos w=2u l=1u",
        "xlc ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u",
        "xlr ib_ramp ib_ramp 0 0 sg13_lv_nmos w=2u l=1u",
        ".control",
        "set num_threads=1",
        "save col",
        f"tran 0.5n {times['transfer_end'] + 5}n {times['window'][0] - 100}n 2n",
        f"meas tran col_reset find v(col) at={times['reset_end'] - 1}n",
        f"meas tran col_signal find v(col) at={times['transfer_end'] - 1}n",
        ".endc",
        ".end",
    ]) + "\n"


def pixel_levels(corner, folder):
    """Floating-diffusion reset level that puts the column's reset level at COLUMN_RESET_V, and the
    column's swing per coulomb of transferred charge, from two short runs of the pixel alone."""
    probe_charge = 0.5e-15
    decks = {
        f"pixel_{index}": pixel_deck(corner, vfd, charge, f"kahcds pixel level {index}")
        for index, (vfd, charge) in enumerate(((1.70, 0.0), (1.80, probe_charge)))
    }
    results = run_parallel(decks, folder, ("col_reset", "col_signal"))
    low, high = results["pixel_0"], results["pixel_1"]
    slope = (high["col_reset"] - low["col_reset"]) / 0.10
    if slope <= 0.3:
        raise SimulationError(f"source follower gain {slope:.3f} is implausible")
    vfd = 1.70 + (COLUMN_RESET_V - low["col_reset"]) / slope
    swing_per_coulomb = (high["col_reset"] - high["col_signal"]) / probe_charge
    return vfd, swing_per_coulomb


def run_parallel(decks, folder, expect):
    """Figures of each deck by name; expect is one tuple for every deck or a tuple by name.
    Decks start in their order, so the longest go first."""
    folder = Path(folder)
    wanted = expect if isinstance(expect, dict) else {name: expect for name in decks}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run, deck, folder / name, name, wanted[name])
                   for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def code_of(figures, vdd):
    return measure.code_from_levels([figures[f"bit{bit}"] for bit in range(10, -1, -1)], vdd)


INTEGRATOR_CONTROLS = ("sa sa_b sae ta ta_b tae sb sb_b sbe tb tb_b tbe r0e r1e rp rp_b rn rn_b "
                       "x0e x1e xp xp_b xn xn_b y0e y1e yu yu_b yc yc_b cre cu cu_b c0 c0o c0o_b c1 c1_b")
LOGIC_INPUTS = ("lsa lta lsb ltb lrt lrp lxt lxp lyt lyc lyu lcr lc0 lc0o lc1 laz lfire lrr lrun "
                "lt6 lt5 lt4 lt3 lt2 lt1 lt0")
# bias, drivers, integrator, comparator and ramp as the channel joins them, for block benches
# that drive the drivers' logic inputs from sources
DRIVEN_BLOCKS = [
    "xbias iref ib_ota ib_cmp ib_ramp vbn vbc vdd 0 bias",
    f"xph {LOGIC_INPUTS}",
    f"+ {INTEGRATOR_CONTROLS} az cclk rrst rrun t6 t5 t4 t3 t2 t1 t0 vdd 0 phases",
    f"xint col vz vrefp vrefn vcm vu0 out {INTEGRATOR_CONTROLS} ib_ota vdd 0 integrator",
    "xcmp out ramp cclk az q qb ib_cmp vdd 0 comparator",
    "xramp ramp vramp rrst rrun t6 t5 t4 t3 t2 t1 t0 ib_ramp vdd 0 ramp",
]


def logic_pwl(name, edges, initial=0):
    """A logic input with 50 ps edges at the given times (ns), toggling from initial."""
    points = [f"0 {'{vdd}' if initial else '0'}"]
    level = initial
    for time in edges:
        points.append(f"{time}n {'{vdd}' if level else '0'}")
        level = 1 - level
        points.append(f"{time + 0.05}n {'{vdd}' if level else '0'}")
    return f"v{name} {name} 0 pwl({' '.join(points)})"


REFERENCES = (("vrefp", 0.85), ("vrefn", 0.35), ("vcm", 0.35), ("vu0", 0.55), ("vramp", 0.85))


def reference_lines(extra=()):
    """The channel's references and any extra levels, each through 50 ohm onto 20 pF."""
    lines = []
    for name, level in (*REFERENCES, *extra):
        lines += [f"v{name} {name}_src 0 {level}", f"r{name} {name}_src {name} 50",
                  f"c{name} {name} 0 20p"]
    return lines


def reference_step_deck(corner):
    """The integrator, through its drivers, takes an idle Cr transfer, a subtracting one and then
    one Cx step as the schedule makes it, right plate first. Cr's right plate switches in every
    transfer and carries its switch charge into both kinds, so the reference step is the difference
    of the two. The model takes both steps as charges, and the calibration's ramp reads them from
    some 100 ns on, so each level is read 69 ns after its switch opened, once the integrator's loop
    has stopped ringing (some 50 ns at ss_cold)."""
    levels = {name: 0 for name in LOGIC_INPUTS.split()}
    levels.update(lsa=1, lsb=1, lyc=1, lcr=1, lc0=1, laz=1, lrr=1, lt6=1)
    edges = {"lcr": [60], "lc0o": [70], "laz": [80], "lrt": [150, 170, 240, 260], "lrp": [240, 260],
             "lxt": [330, 370], "lxp": [340, 380]}
    lines = [corner.preamble("kahcds reference step"),
             "vsup vdd 0 {vdd}"]
    lines += reference_lines((("vz", 0.35), ("col", 0.60)))
    lines += ["iiref vdd iref 5u", "riref vdd iref 20meg"]
    for name in LOGIC_INPUTS.split():
        lines.append(logic_pwl(name, edges.get(name, []), levels[name]))
    lines += [
        *DRIVEN_BLOCKS,
        ".control",
        "set num_threads=1",
        "save out",
        # steps of at most 0.25 ns read the step within 2 uV of 0.05 ns steps at tt, in half the
        # time, measured when the reads fell 19 ns after each switch; the edges still get their
        # own breakpoints
        "tran 0.05n 450n 0 0.25n",
        "meas tran idle_before find v(out) at=149n",
        "meas tran idle_after find v(out) at=239n",
        "meas tran out_after find v(out) at=329n",
        # the Cx step as the ramp reads it, once x_l is back on vrefn
        "meas tran cx_after find v(out) at=449n",
        "let idle = idle_before - idle_after",
        "let step = idle_after - out_after - idle",
        "let cx = out_after - cx_after",
        "echo idle_step_v = $&idle",
        "echo reference_step_v = $&step",
        "echo cx_step_v = $&cx",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Cr's steps as ALIGN makes them: Cf flipped, each transfer 20 ns, an upward step sampling vrefp in
# the period before it. From the flipped reset level L0: idle, down to L0 - gR, idle, up to L0, idle,
# up to L0 + gR, idle, down to L0. The integrator's loop rings for some 50 ns after a switch opens at
# ss_cold, so each transfer has 80 ns of phi1 after it, and each level is read 11 ns before the next
# transfer, ahead of an upward step's sampling, whose kick through the wiring the transfer takes back.
# A step is the change of a stepping transfer less that of the idle transfer just before it.
ALIGN_STEPS = (("down_from_l0", -1), ("up_from_below", +1), ("up_from_l0", +1), ("down_from_above", -1))
ALIGN_FIRST_NS = 340
ALIGN_PERIOD_NS = 100


def align_step_deck(corner):
    """The integrator, through its drivers, resets, flips Cf with Cy as TRANSFER does, and takes
    Cr's steps over ALIGN's output levels (ALIGN_STEPS)."""
    levels = {name: 0 for name in LOGIC_INPUTS.split()}
    levels.update(lsa=1, lsb=1, lyu=1, lcr=1, lc0=1, laz=1, lrr=1, lt6=1)
    edges = {"lcr": [40], "lyu": [80], "laz": [90],
             # the flip: c0 and c0o open, c1 closes, Cy on vg for 60 ns, its far plate on vcm
             "lc0o": [40, 200], "lc0": [200], "lc1": [200], "lyt": [200, 260], "lyc": [210],
             "lrt": [], "lrp": []}
    transfers = []
    for index, (_, sign) in enumerate(ALIGN_STEPS):
        idle = ALIGN_FIRST_NS + 2 * index * ALIGN_PERIOD_NS
        step = idle + ALIGN_PERIOD_NS
        transfers += [idle, step]
        edges["lrt"] += [idle, idle + 20, step, step + 20]
        # a downward step has the left plate on vrefp through its transfer, an upward one samples
        # vrefp in the period before it
        edges["lrp"] += [step, step + 20] if sign < 0 else [step - 10, step]
    reads = [time - 11 for time in transfers] + [transfers[-1] + ALIGN_PERIOD_NS - 11]
    lines = [corner.preamble("kahcds reference steps at ALIGN"),
             "vsup vdd 0 {vdd}"]
    lines += reference_lines((("vz", 0.35), ("col", 0.60)))
    lines += ["iiref vdd iref 5u", "riref vdd iref 20meg"]
    for name in LOGIC_INPUTS.split():
        lines.append(logic_pwl(name, edges.get(name, []), levels[name]))
    lines += [*DRIVEN_BLOCKS, ".control", "set num_threads=1", "save out",
              f"tran 0.05n {reads[-1] + 1}n 0 0.25n"]
    lines += [f"meas tran at{time} find v(out) at={time}n" for time in reads]
    for index, (name, sign) in enumerate(ALIGN_STEPS):
        before_idle, before_step, after_step = reads[2 * index:2 * index + 3]
        change = f"at{after_step} - at{before_step}"
        lines += [f"let idle = at{before_idle} - at{before_step}",
                  # out falls by step + idle going down and rises by step - idle going up
                  f"let step = {'-(%s) - idle' % change if sign < 0 else '%s + idle' % change}",
                  f"echo {name}_level_v = $&at{before_step}",
                  f"echo {name}_v = $&step"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_slope_deck(corner, codes, window=None):
    """One ramp with its bias, loaded by a comparator, run once for each trim code. The pedestal is
    the ramp's fall below its level at the auto-zero release, on the straight ramp taken back to
    the run edge, where the first decision falls. Decision n falls n periods after the run edge.
    The slope is taken from decision 1 to 129; window, a first decision, adds the slope over the
    128 decisions from it (window_slope_CODE)."""
    stop = 1400 if window is None else max(1400, 100 + CLOCK_NS * (window + 128) + 10)
    # One instance for every code, since a mismatch sample keeps its draw across alterparam and
    # reset; a ramp for each code would give each bit another circuit's mismatch.
    lines = [corner.preamble("kahcds ramp slopes"), "vsup vdd 0 {vdd}",
             "vvramp vramp_src 0 0.85", "rvramp vramp_src vramp 50", "cvramp vramp 0 20p",
             "vu0 u0 0 0.55",
             logic_pwl("rst", [50], 1), logic_pwl("run", [100]),
             logic_pwl("az", [60], 1), "vclk clk 0 0",
             f".param code={codes[0]}"]
    for bit in range(7):
        lines.append(f"vt{bit} t{bit} 0 {{vdd*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}}")
    lines += ["iiref vdd iref 5u", "riref vdd iref 20meg",
              "xbias iref ibo ibc ibr vbn vbc vdd 0 bias",
              "xload ibo ibo 0 0 sg13_lv_nmos w=2u l=1u",
              "xramp ramp vramp rst run t6 t5 t4 t3 t2 t1 t0 ibr vdd 0 ramp",
              "xcmp u0 ramp clk az q qb ibc vdd 0 comparator",
              ".control", "set num_threads=1", "save ramp"]
    for code in codes:
        lines += [f"alterparam code={code}",
                  "reset",
                  # the ramp runs straight, so steps of up to 5 ns read its slope within 10 ppm and its
                  # pedestal within 0.3 uV of 1 ns steps at tt, in a quarter of the time
                  f"tran 1n {stop:g}n 0 5n",
                  "meas tran zero find v(ramp) at=60n",
                  "meas tran first find v(ramp) at=110n",
                  "meas tran last find v(ramp) at=1390n",
                  "let slope = (first - last) / 128",
                  "let pedestal = zero - first - slope",
                  f"echo slope_{code} = $&slope",
                  f"echo pedestal_{code} = $&pedestal"]
        if window is not None:
            start = 100 + CLOCK_NS * window
            lines += [f"meas tran wfirst find v(ramp) at={start:g}n",
                      f"meas tran wlast find v(ramp) at={start + 128 * CLOCK_NS:g}n",
                      "let wslope = (wfirst - wlast) / 128",
                      f"echo window_slope_{code} = $&wslope"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


TIMING_EDGES = {
    "px_rst": [40], "lcr": [40], "lc0o": [40, 400], "lyu": [80], "laz": [90], "lsa": [100, 140],
    "lta": [120, 140], "lrt": [120, 140, 500, 520], "lrp": [500, 520],
    "px_tx": [200, 260], "lc0": [400], "lc1": [400], "lyt": [400, 460], "lyc": [410],
    "lxt": [540, 580], "lxp": [550, 590],
}
TIMING_WINDOWS = {
    # name: (signal, settling starts, slot time available, ns)
    "reset": ("out", 40, 40),
    "transfer": ("out", 120, 20),
    "column": ("col", 260, 90),
    "flip": ("out", 400, 60),
    "flip_release": ("out", 460, 20),
    "align": ("out", 500, 20),
}
# Each window's switches stay as they are for this long after its end, so that the value it
# settles to is known and a slot still moving when its switches change reads as short of time.
TIMING_HOLD_NS = 60.0


def held(time_ns, hold_ns=TIMING_HOLD_NS):
    """Time of a schedule event once every window that ends at or before it is held for hold_ns."""
    ends = [start + length for _, start, length in TIMING_WINDOWS.values()]
    return time_ns + hold_ns * sum(end <= time_ns for end in ends)


def held_windows(hold_ns=TIMING_HOLD_NS):
    """Each window as (signal, start, slot time, end of its hold) in the held schedule, ns."""
    windows = {}
    for name, (signal, start, length) in TIMING_WINDOWS.items():
        begin = held(start, hold_ns)
        windows[name] = (signal, begin, length, begin + length + hold_ns)
    return windows


def timing_deck(corner, charge, vfd, hold_ns=TIMING_HOLD_NS):
    """Short run of the integrator on a real column through each settling event of the schedule,
    each window held for hold_ns at its end."""
    levels = {name: 0 for name in LOGIC_INPUTS.split()}
    levels.update(lsa=1, lsb=1, lyu=1, lcr=1, lc0=1, laz=1, lrr=1, lt6=1)
    lines = [corner.preamble("kahcds slot settling"),
             f".include {ROOT / 'benches' / 'pixel.sp'}",
             "vsup vdd 0 {vdd}", "vpixsrc vpix 0 {vpix}"]
    lines += reference_lines((("vz", COLUMN_RESET_V - 0.5),))
    lines += ["iiref vdd iref 5u", "riref vdd iref 20meg"]
    edges = {name: [held(time, hold_ns) for time in times] for name, times in TIMING_EDGES.items()}
    for name in LOGIC_INPUTS.split():
        lines.append(logic_pwl(name, edges.get(name, []), levels[name]))
    lines += [
        logic_pwl("px_rst", edges["px_rst"], 1),
        logic_pwl("px_tx", edges["px_tx"]),
        f"vvfd vfd 0 {vfd:.6f}",
        f"xpix col px_rst px_tx vpix vfd 0 pixel qsig={charge:.6e}",
        "xcol col vbn vbc 0 colsrc",
        *DRIVEN_BLOCKS,
        ".control",
        "set num_threads=1",
        "save out col",
        f"tran 0.1n {held(620, hold_ns):g}n",
        "wrdata timing.txt v(out) v(col)",
        f"meas tran gr_step find v(out) at={held(499, hold_ns):g}n",
        f"meas tran gr_after find v(out) at={held(539, hold_ns):g}n",
        # Cx step as the ramp reads it, after x_r has left vg and x_l is back on vrefn. While Cx is
        # on vg the output also holds the charge of x1e's channel and of x_l's wiring to vg.
        f"meas tran cx_after find v(out) at={held(619, hold_ns):g}n",
        "let reference = gr_step - gr_after",
        "let cx = gr_after - cx_after",
        "echo reference_step_v = $&reference",
        "echo cx_step_v = $&cx",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
