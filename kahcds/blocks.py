import fcntl
import hashlib
import json
import math
import os
import shutil
from pathlib import Path

import numpy as np

from . import bench, measure, noise
from .netlist import NetlistError
from .spice import ROOT, SimulationError

RAMP_CODES = (0, 1, 2, 4, 8, 16, 32, 64)
PEDESTAL_CODE = 64
# the OTA's share of phi2, after the drivers' non-overlap
PHI2_OTA_NS = 16.0
# ota_step.sp: the transfer starts at 101.05 ns and has settled by 148 ns
TRANSFER_START_NS = 101.05
TRANSFER_BEFORE_NS = 99.0
TRANSFER_SETTLED_NS = 148.0
# a trip this far from zero is the comparator deck's mark that it found none
TRIP_LIMIT_MV = 50.0
NOISE_DECKS = ("transfer", "flip", "hold", "comparator")
PARAMETER_FILE = "model_parameters.json"


# SAMPLING ON THE COLUMN

SAMPLING_VZ = bench.COLUMN_RESET_V - 0.5
# column levels, 0.45 V and 0.30 V above vz
SAMPLING_LEVELS = {"high": 0.80, "low": 0.65}
FIRST_CYCLE_NS = 120.0
CYCLE_NS = 40.0
SAMPLING_CYCLES = 10
# transfers after cycle MEASURED_FROM follow a kick of their own capacitor on a settled pattern
MEASURED_FROM = 4
SETTLE_NS = 250.0
# reference steps in cycles 2 to 10; three in four keep u inside its range at both levels
DECISIONS = (1, 1, 0, 1, 1, 1, 0, 1, 1)
PHI1_READ_NS = 19.0
MODEL_CYCLES = 8
MODEL_FOLLOWER = "20u"


def cycle_start(cycle):
    return FIRST_CYCLE_NS + CYCLE_NS * (cycle - 1)


def schedule_edges(cycles=SAMPLING_CYCLES):
    """Logic edges (ns) of the integration cycles, as rtl/sequencer.sv decodes them."""
    levels = {"lsa": [], "lsb": [], "lta": [], "ltb": [], "lrt": [], "lrp": []}
    state = {"lsa": 1, "lsb": 1}
    for cycle in range(2, cycles + 1):
        start = cycle_start(cycle)
        wanted = {"lsa": cycle % 2 == 1, "lsb": cycle % 2 == 0}
        for name, level in wanted.items():
            if level != state[name]:
                levels[name].append(start)
                state[name] = level
        phi2 = [start + 2 * bench.CLOCK_NS, start + CYCLE_NS]
        if cycle % 2 == 0:
            levels["lta"] += phi2
        else:
            levels["ltb"] += phi2
        levels["lrt"] += phi2
        if DECISIONS[cycle - 2]:
            levels["lrp"] += phi2
    end = cycle_start(cycles + 1)
    for name in ("lsa", "lsb"):
        if state[name]:
            levels[name].append(end)
    return levels


def sampling_deck(corner, column, title, cycles=SAMPLING_CYCLES):
    """The integrator through its drivers on a column; column holds the pixel or the stiff source."""
    levels = {name: 0 for name in bench.LOGIC_INPUTS.split()}
    levels.update(lsa=1, lsb=1, lyu=1, lcr=1, lc0=1, laz=1, lrr=1, lt6=1)
    edges = {"lcr": [40], "lc0o": [40], "lyu": [80], "laz": [90], **schedule_edges(cycles)}
    lines = [corner.preamble(title),
             f".include {ROOT / 'benches' / 'pixel.sp'}",
             "vsup vdd 0 {vdd}", "vpixsrc vpix 0 {vpix}"]
    lines += bench.reference_lines((("vz", SAMPLING_VZ),))
    lines += ["iiref vdd iref 5u", "riref vdd iref 20meg"]
    for name in bench.LOGIC_INPUTS.split():
        lines.append(bench.logic_pwl(name, edges.get(name, []), levels[name]))
    lines += column
    lines += bench.DRIVEN_BLOCKS
    end = cycle_start(cycles + 1)
    lines += [
        ".control",
        "set num_threads=1",
        "save out col",
        f"tran 0.5n {end + SETTLE_NS}n",
        "wrdata sampling.txt v(out) v(col)",
        # u is read in phi1, where the comparator reads it, after the right plates have left vg
        f"meas tran u_from find v(out) at={cycle_start(MEASURED_FROM + 1) + PHI1_READ_NS}n",
        f"meas tran u_to find v(out) at={end + PHI1_READ_NS}n",
        f"meas tran col_level find v(col) at={end + SETTLE_NS - 1}n",
        "let u_change = u_to - u_from",
        "echo u_change = $&u_change",
        "echo col_level = $&col_level",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pixel_column(vfd, width):
    return [bench.logic_pwl("px_rst", [40], 1), "vpx_tx px_tx 0 0", f"vvfd vfd 0 {vfd:.6f}",
            f"xpix col px_rst px_tx vpix vfd 0 pixel follower_width={width}",
            "xcol col vbn vbc 0 colsrc"]


def stiff_column(level):
    return [f"vcol col_src 0 {level:.6f}", "rcol col_src col 50"]


def pixel_level_deck(corner, width):
    """The pixel on the column source alone: column level for two diffusion levels."""
    lines = [corner.preamble("kahcds sampling pixel levels"),
             f".include {ROOT / 'benches' / 'pixel.sp'}",
             "vsup vdd 0 {vdd}", "vpixsrc vpix 0 {vpix}",
             "iiref vdd iref 5u", "riref vdd iref 20meg",
             bench.logic_pwl("px_rst", [40], 1), "vpx_tx px_tx 0 0", "vvfd vfd 0 1.7",
             f"xpix col px_rst px_tx vpix vfd 0 pixel follower_width={width}",
             "xbias iref ib_ota ib_cmp ib_ramp vbn vbc vdd 0 bias",
             "xcol col vbn vbc 0 colsrc",
             "xlo ib_ota ib_ota 0 0 sg13_lv_nmos w=2u l=1u",
             "xlc ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u",
             "xlr ib_ramp ib_ramp 0 0 sg13_lv_nmos w=2u l=1u",
             ".control", "set num_threads=1", "save col",
             "tran 0.5n 600n", "meas tran col_a find v(col) at=599n", "echo col_a = $&col_a",
             "alter vvfd dc=1.9", "tran 0.5n 600n", "meas tran col_b find v(col) at=599n",
             "echo col_b = $&col_b",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def diffusion_level(found, level):
    """Floating-diffusion reset level that puts the column at level, from the pixel level deck."""
    gain = (found["col_b"] - found["col_a"]) / 0.2
    if gain <= 0.3:
        raise SimulationError(f"source follower gain {gain:.3f} is implausible")
    return 1.7 + (level - found["col_a"]) / gain


# DECK BENCHES RUN AS COMMAND DECKS

def file_deck(corner, name, skip=()):
    """A deck bench of benches/ with the corner's header and cells in place of its own includes,
    and without each section of its control block headed by one of skip, up to the next heading."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    body = [line for line in lines[1:] if not line.strip().lower().startswith(".include")]
    for title in skip:
        heading = f"* {title}"
        starts = [index for index, line in enumerate(body) if line.startswith(heading)]
        if len(starts) != 1:
            raise NetlistError(f"{name} holds no single section headed '{heading}'")
        end = next((index for index in range(starts[0] + 1, len(body))
                    if body[index].startswith("* ") and body[index][2:].isupper()
                    or body[index].strip().lower() == ".endc"), len(body))
        body = body[:starts[0]] + body[end:]
    return corner.preamble(lines[0]) + "\n" + "\n".join(body) + "\n"


# BLOCK RUNS

def run_blocks(corner, folder):
    """Figures of every block deck by name, all at the corner and seed that signoff gives."""
    folder = Path(folder)

    # capacitors and pixel levels first, since the noise and sampling decks are built from them
    sizes = noise.capacitor_sizes(corner)
    first = bench.run_parallel(
        {"capacitors": noise.capacitor_deck(corner, sizes),
         "pixel_levels": pixel_level_deck(corner, MODEL_FOLLOWER)},
        folder, {"capacitors": tuple(f"{name}_f" for name in sizes), "pixel_levels": ("col_a", "col_b")})

    # longest first
    decks = {
        "ramp_slopes": (bench.ramp_slope_deck(corner, RAMP_CODES),
                        tuple(f"{kind}_{code}" for code in RAMP_CODES for kind in ("slope", "pedestal"))),
        "ota_step": (file_deck(corner, "ota_step.sp"), ("flip_gain_error_pct", "flip_offset_mv")),
    }
    for level_name, level in SAMPLING_LEVELS.items():
        vfd = diffusion_level(first["pixel_levels"], level)
        decks[f"sampling_{level_name}"] = (
            sampling_deck(corner, pixel_column(vfd, MODEL_FOLLOWER), f"kahcds sampling {level_name}", MODEL_CYCLES),
            ("u_change", "col_level"))
    decks.update({
        "reference_step": (bench.reference_step_deck(corner), ("reference_step_v", "cx_step_v")),
        # the model takes the open-loop gain alone, not the margins
        "ota_loop": (file_deck(corner, "ota_loop.sp", skip=("LOOP GAIN", "HOLD LOOP")), ("dc_gain_db",)),
        "comparator_trip": (file_deck(corner, "comparator.sp"), ("trip_mv", "ramp_errors")),
    })
    # the .noise decks keep their names, since noise.sampled_noise reads their folders
    decks.update(noise.noise_decks(corner, first["capacitors"], NOISE_DECKS))
    results = bench.run_parallel({name: deck for name, (deck, _) in decks.items()}, folder,
                                 {name: expect for name, (_, expect) in decks.items()})
    results.update(first)
    return results


# SHARED BLOCK RUNS
# The model, span and channel benches take the same block decks at a corner and seed. The first
# bench to reach a set runs it in a folder beside the benches' own run folders, and the others
# wait on its lock and read its figures, so that CI runs each set once. The set's name holds a
# digest of all that its decks are built from, so a changed source never reads an old set.

RESULTS_FILE = "results.json"


def source_digest(corner, seed):
    """Digest of the corner's header and netlist, the seed and the sources that build the decks.
    Each bench has its own copies of the header and netlist, whose comment lines name the bench,
    so these count without their comments."""
    digest = hashlib.sha256()
    digest.update(f"{corner.name}|{seed}|{corner.vdd}|{corner.temp}|{corner.vpix}".encode())
    for path in (corner.header, corner.netlist):
        lines = Path(path).read_text().splitlines()
        digest.update("\n".join(line for line in lines if not line.lstrip().startswith("*")).encode())
    for pattern in ("circuits/*.sp", "benches/*.sp", "kahcds/*.py"):
        for path in sorted(ROOT.glob(pattern)):
            digest.update(str(path.relative_to(ROOT)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def shared_folder(corner, seed):
    """The folder of this corner's block set, two levels above the bench's own run folder."""
    return corner.folder.parent.parent / "blocks" / f"{corner.name or 'corner'}-{seed}-{source_digest(corner, seed)}"


def shared_blocks(corner, seed):
    """Figures of every block deck and the folder that holds their runs, run here or read."""
    folder = shared_folder(corner, seed)
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(folder.parent / f"{folder.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = folder / RESULTS_FILE
        if done.is_file():
            return json.loads(done.read_text()), folder
        # a set without its results file was left by a bench that failed; run it again
        shutil.rmtree(folder, ignore_errors=True)
        results = run_blocks(corner, folder)
        partial = folder / f"{RESULTS_FILE}.part"
        partial.write_text(json.dumps(results, indent=2) + "\n")
        partial.replace(done)
        return results, folder


def parameters(corner, seed):
    """The model's parameter set at this corner from the block runs, and notes on their figures,
    the first naming the folder of those runs."""
    results, folder = shared_blocks(corner, seed)
    notes = [f"block runs in {folder}"]

    # STEPS
    step = results["reference_step"]["reference_step_v"]
    cx = results["reference_step"]["cx_step_v"]
    if not 0.05 < step < 0.25 or not 0 < cx < step:
        raise SimulationError(f"reference step {step * 1e3:.2f} mV and Cx step {cx * 1e3:.3f} mV are implausible")

    # RAMP
    ramp = results["ramp_slopes"]
    slopes = [ramp[f"slope_{code}"] for code in RAMP_CODES]
    if min(slopes) <= 0:
        raise SimulationError("a ramp slope is not positive")
    pedestal = ramp[f"pedestal_{PEDESTAL_CODE}"]
    pedestals = ", ".join(f"{ramp['pedestal_' + str(code)] * 1e3:.3f}" for code in RAMP_CODES)
    notes.append(f"ramp pedestals {pedestals} mV at trims {', '.join(map(str, RAMP_CODES))}; "
                 f"the model takes trim {PEDESTAL_CODE}'s")

    # OTA
    gain_db = results["ota_loop"]["dc_gain_db"]
    if not 20 < gain_db < 200:
        raise SimulationError(f"the loop deck found no DC gain ({gain_db:g} dB)")
    flip = results["ota_step"]
    data = np.loadtxt(folder / "ota_step" / "ota_step.txt", ndmin=2)
    time, keep = np.unique(data[:, 0], return_index=True)
    settling = measure.missing_fraction(time, data[keep, 1], TRANSFER_BEFORE_NS * 1e-9,
                                        (TRANSFER_START_NS + PHI2_OTA_NS) * 1e-9, TRANSFER_SETTLED_NS * 1e-9)
    if settling < 0:
        # the model takes no overshoot; one this small is settled
        notes.append(f"the transfer overshoots by {-settling * 100:.4f} % of its step at the end of phi2, taken as 0")
        settling = 0.0

    # INPUT GAIN
    high, low = results["sampling_high"], results["sampling_low"]
    transfers = MODEL_CYCLES - MEASURED_FROM
    input_gain = measure.input_gain((high["u_change"], low["u_change"]), (high["col_level"], low["col_level"]),
                                    transfers, step)
    notes.append(f"input gain from transfers {MEASURED_FROM + 1} to {MODEL_CYCLES} with the {MODEL_FOLLOWER} "
                 f"follower, column at {high['col_level']:.4f} and {low['col_level']:.4f} V")

    # COMPARATOR
    trip = results["comparator_trip"]
    if abs(trip["trip_mv"]) >= TRIP_LIMIT_MV:
        raise SimulationError("the comparator deck found no ramp trip")
    if trip["ramp_errors"]:
        notes.append(f"the comparator fell back {trip['ramp_errors']:g} times after its ramp trip")

    # NOISE
    # From the .noise decks of kahcds/noise.py run here, referred to u once an event; the ramp's
    # current noise and the column source's are not model parameters and stay in the noise bench.
    caps = results["capacitors"]
    cs, cr, cf, cy, cc = (caps[f"{name}_f"] for name in ("cs", "cr", "cf", "cy", "cc"))
    sampled = noise.sampled_noise(folder, results["comparator"], corner.temp)
    kt = measure.BOLTZMANN * (corner.temp + 273.15)
    comparator_noise = math.hypot(sampled["preamp_rms"] / sampled["preamp_gain"], sampled["hold_rms"])
    transfer_noise = math.hypot(math.sqrt(kt * (cs + cr)) / cf, sampled["charge_rms"] * cs / cf)
    reset_noise = math.sqrt(kt * cy / cf ** 2 + 2 * kt / cc + (sampled["flip_rms"] * cs / cf) ** 2)
    notes.append(f"Cs {cs * 1e15:.1f} fF, Cr {cr * 1e15:.1f} fF, Cf {cf * 1e15:.1f} fF, Cy {cy * 1e15:.1f} fF, "
                 f"Cc {cc * 1e15:.1f} fF")

    values = {
        "corner": corner.name,
        "seed": seed,
        "temp_c": corner.temp,
        "vdd": corner.vdd,
        "reference_step_v": step,
        "cx_step_v": cx,
        "ramp_slope_v": slopes,
        "ramp_pedestal_v": pedestal,
        "ota_dc_gain_db": gain_db,
        "flip_gain_error": flip["flip_gain_error_pct"] / 100,
        "flip_offset_v": flip["flip_offset_mv"] * 1e-3,
        "input_gain": input_gain,
        "comparator_trip_v": -trip["trip_mv"] * 1e-3,
        "comparator_noise_v": comparator_noise,
        "transfer_noise_v": transfer_noise,
        "reset_noise_v": reset_noise,
        "settling_error": settling,
    }
    return values, notes


def seed():
    """The mismatch sample's seed. signoff sets SIGNOFF_SEED empty for the nominal run, which
    draws no mismatch, and the model takes seed 0 there."""
    if "SIGNOFF_SEED" not in os.environ:
        raise SimulationError("SIGNOFF_SEED is not set; run this bench through signoff")
    value = os.environ["SIGNOFF_SEED"].strip()
    if not value:
        return 0
    if not value.isdigit():
        raise SimulationError(f"SIGNOFF_SEED is {value!r}, not an integer")
    return int(value)


def describe(values):
    """Block figures in the units the notes use."""
    step = values["reference_step_v"]
    slopes = values["ramp_slope_v"]
    return [
        f"reference step {step * 1e3:.3f} mV, Cx step {values['cx_step_v'] * 1e3:.3f} mV "
        f"({values['cx_step_v'] / step * 128:.2f} counts)",
        f"ramp slope {', '.join(f'{slope * 1e6:.3f}' for slope in slopes)} uV a count at trims "
        f"{', '.join(map(str, RAMP_CODES))}, span at trim 0 {100 * (128 * slopes[0] / step - 1):+.2f} % "
        f"against the reference step, pedestal {values['ramp_pedestal_v'] * 1e3:.3f} mV",
        f"OTA DC gain {values['ota_dc_gain_db']:.2f} dB, flip gain error {values['flip_gain_error'] * 100:+.4f} %, "
        f"flip offset {values['flip_offset_v'] * 1e3:+.3f} mV, settling error {values['settling_error']:.2e}",
        f"input gain {values['input_gain']:.5f}, comparator trip {values['comparator_trip_v'] * 1e3:+.3f} mV",
        f"noise at u: decision {values['comparator_noise_v'] * 1e6:.1f} uV, transfer "
        f"{values['transfer_noise_v'] * 1e6:.1f} uV, reset {values['reset_noise_v'] * 1e6:.1f} uV",
    ]


def write_parameters(values, path):
    Path(path).write_text(json.dumps(values, indent=2) + "\n")
