import re
from pathlib import Path

import numpy as np

from . import measure
from .netlist import NetlistError, spice_number
from .spice import ROOT, SimulationError

NOISE_SWEEP = "dec 20 10k 10g"
CURRENT_SWEEP = "dec 20 10k 100meg"
RAMP_HOLD_V = 0.78
RAMP_TRIM = 64
COLUMN_RESET_V = 0.85
HELD_OHM = "1e12"
# the comparator on out in benches/ota_loop.sp
COMPARATOR_LOAD = "xcmp out ramp clk az q qb ibc vddc 0 comparator"
# plate nets of each capacitor of the integrator network
CAPACITORS = {"cs": ("sa_r", "sa_l"), "cr": ("r_r", "r_l"), "cf": ("f_t", "f_b"), "cy": ("y_r", "y_l")}

# integrator in orientation 1 holding its residue: Cf across the OTA by c1, every other
# capacitor off the virtual ground
# integrator just after the flip: Cf flipped, Cy between the virtual ground and vcm
FLIP_CONTROLS = {"c1": 1, "c0": 0, "c0o": 0, "tae": 0, "tbe": 0, "r1e": 0, "x1e": 0, "y1e": 1,
                 "y0e": 0, "yc": 1, "yu": 0, "cre": 0, "cu": 0, "r0e": 1, "x0e": 1}
HOLD_CONTROLS = {"c1": 1, "c0": 0, "c0o": 0, "tae": 0, "tbe": 0, "r1e": 0, "x1e": 0, "y1e": 0,
                 "cre": 0, "cu": 0, "r0e": 1, "x0e": 1, "y0e": 1, "yu": 0, "yc": 1}


def instance_size(path, name):
    """w and l of one instance in a netlist file, in metres."""
    lines = [line for line in Path(path).read_text().splitlines()
             if line.split() and line.split()[0].lower() == name.lower()]
    if len(lines) != 1:
        raise NetlistError(f"{path} holds {len(lines)} instances named {name}, not one")
    parameters = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", lines[0].split("$")[0].split(";")[0].lower()))
    if set(parameters) != {"w", "l"}:
        raise NetlistError(f"{name} in {path} lacks w or l")
    return spice_number(parameters["w"]), spice_number(parameters["l"])


def capacitor_units(path, subcircuit, plates):
    """w and l of every cap_cmim unit between the two plate nets, in metres."""
    units = []
    for line in subcircuit_text(path, subcircuit).splitlines():
        fields = line.split("$")[0].split(";")[0].split()
        if len(fields) < 4 or fields[3].lower() != "cap_cmim" or {fields[1], fields[2]} != set(plates):
            continue
        parameters = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", " ".join(fields[4:]).lower()))
        if set(parameters) != {"w", "l"}:
            raise NetlistError(f"{fields[0]} in {path} lacks w or l")
        units.append((spice_number(parameters["w"]), spice_number(parameters["l"])))
    if not units:
        raise NetlistError(f"{subcircuit} in {path} has no cap_cmim between {plates[0]} and {plates[1]}")
    return units


def subcircuit_text(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    return match.group(0)


def control_block(*lines):
    return "\n".join([".control", "set num_threads=1", *lines, ".endc", ".end"]) + "\n"


def bias_lines():
    """IREF into the bias block, with the outputs no deck uses ending in NMOS diodes."""
    return [
        "vsup vdd 0 {vdd}",
        "iiref vdd iref 5u",
        "riref vdd iref 20meg",
        "xbias iref ib_ota ib_cmp ib_ramp vbn vbc vdd 0 bias",
    ]


def diode_load(port):
    return (f"xload_{port} {port} {port} 0 0 sg13_lv_nmos w=2u l=1u "
            "as=0.58p ad=0.58p ps=4.58u pd=4.58u")


# CAPACITORS

def capacitor_deck(corner, sizes):
    """The cap_cmim units of each named capacitor in parallel, read by a 1 MHz AC run."""
    lines = [corner.preamble("kahcds noise capacitors")]
    for name, units in sizes.items():
        lines.append(f"v{name} n{name} 0 dc 0 ac 1")
        lines += [f"x{name}{index} n{name} 0 cap_cmim w={width:.6g} l={length:.6g}"
                  for index, (width, length) in enumerate(units)]
    body = ["ac lin 1 1meg 1meg"]
    for name in sizes:
        body += [f"let {name} = abs(imag(i(v{name}))) / 6.283185307e6",
                 f'echo "{name}_f = $&{name}"']
    return "\n".join(lines) + "\n" + control_block(*body)


# OTA

def loop_body(netlist):
    """The network and OTA of benches/ota_loop.sp without its title, include and analyses.
    Its injection source is 0 V, so for .noise the loop is closed. The comparator on out is the
    held one, as in the comparator's own deck: with auto-zero released its gates float on Cc, and
    at some mismatch draws no operating point was found at all."""
    path = ROOT / "benches" / "ota_loop.sp"
    lines = path.read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower().startswith(".control"):
            break
        if line.strip().lower().startswith(".include"):
            continue
        body.append(line)
    text = "\n".join(body)
    for needed in ("vinj vgo vgn", "xota vcm vgo out", "lservo srv vgn", COMPARATOR_LOAD):
        if needed not in text:
            raise NetlistError(f"{path} no longer holds '{needed}'")
    text = text.replace(COMPARATOR_LOAD, f"{COMPARATOR_LOAD}_held")
    return held_comparator(netlist) + "\n" + text


def set_controls(text, levels):
    for name, closed in levels.items():
        for control, level in ((name, closed), (f"{name}_b", 1 - closed)):
            pattern = re.compile(rf"^vc_{control} {control} 0 .*$", re.M)
            if control == name and not pattern.search(text):
                raise NetlistError(f"the loop bench has no control {control}")
            text = pattern.sub(f"vc_{control} {control} 0 {'{vdd}' if level else '0'}", text)
    return text


def ota_sampled_deck(corner, ratio):
    """Noise at the virtual ground in the transfer configuration, and the noise of the charge
    that Cs and Cr take away when they open, as volts on Cs (ratio is Cr/Cs).

    Above the loop's bandwidth the virtual ground carries the kT/C of its own small capacitance.
    That charge stays with Cf, so only the voltage across Cs and Cr counts."""
    charge = (f"echarge charge 0 poly(2) xnet.sa_r xnet.sa_l xnet.r_r xnet.r_l 0 1 {ratio:.6f}")
    return "\n".join([corner.preamble("kahcds noise of the transfer"), loop_body(corner.netlist), charge]) + "\n" + control_block(
        "op",
        "print v(out) v(vgo)",
        f"noise v(vgo) vinj {NOISE_SWEEP}",
        "setplot noise1",
        "wrdata vg_noise.txt onoise_spectrum",
        f"noise v(charge) vinj {NOISE_SWEEP}",
        "setplot noise3",
        "wrdata charge_noise.txt onoise_spectrum",
        "setplot noise4",
        'echo "charge_total = $&onoise_total"',
    )


def flip_deck(corner, ratio):
    """Noise of the charge that Cy takes from the virtual ground when it leaves after the flip,
    as volts on Cs (ratio is Cy/Cs)."""
    body = set_controls(loop_body(corner.netlist), FLIP_CONTROLS)
    charge = f"echarge charge 0 xnet.y_r xnet.y_l {ratio:.6f}"
    return "\n".join([corner.preamble("kahcds noise of the flip"), body, charge]) + "\n" + control_block(
        "op",
        "print v(out) v(vgo)",
        f"noise v(charge) vinj {NOISE_SWEEP}",
        "setplot noise1",
        "wrdata flip_noise.txt onoise_spectrum",
        "setplot noise2",
        'echo "flip_total = $&onoise_total"',
    )


def ota_hold_deck(corner):
    """Output noise of the integrator holding its residue in orientation 1."""
    body = set_controls(loop_body(corner.netlist), HOLD_CONTROLS)
    return "\n".join([corner.preamble("kahcds noise of the hold"), body]) + "\n" + control_block(
        "op",
        "print v(out) v(vgo)",
        f"noise v(out) vinj {NOISE_SWEEP}",
        "setplot noise1",
        "wrdata hold_noise.txt onoise_spectrum",
        "setplot noise2",
        'echo "hold_total = $&onoise_total"',
    )


# COMPARATOR

def held_comparator(netlist):
    """The comparator with its auto-zero switches replaced by noiseless 1 TOhm resistors.

    After auto-zero the preamplifier gates float on Cc, which has no operating point; the
    resistors set each gate to its drain's DC level and are open above a few hertz."""
    text = subcircuit_text(netlist, "comparator")
    replaced = 0
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() in ("xsa", "xsb"):
            lines.append(f"r{tokens[0][1:]}_held {tokens[1]} {tokens[3]} {HELD_OHM} noisy=0")
            replaced += 1
        else:
            lines.append(line)
    if replaced != 2:
        raise NetlistError("the comparator's auto-zero switches xsa and xsb were not found")
    lines[0] = re.sub(r"comparator\b", "comparator_held", lines[0], count=1, flags=re.I)
    lines[-1] = ".ends comparator_held"
    return "\n".join(lines)


def comparator_deck(corner):
    """Preamplifier gain and output noise in the decision state, and a check that the
    kit's rppd makes thermal noise in .noise."""
    lines = [corner.preamble("kahcds noise of the comparator"), held_comparator(corner.netlist),
             *bias_lines(), diode_load("ib_ota"), diode_load("ib_ramp"),
             "vinp inp 0 dc 0.55 ac 1",
             "vinn inn 0 dc 0.85",
             "vclk clk 0 0",
             "vaz az 0 0",
             "xcmp inp inn clk az q qb ib_cmp vdd 0 comparator_held",
             "irchk 0 rchk dc 1u ac 1",
             "xrchk rchk 0 0 rppd w=0.5u l=110u"]
    return "\n".join(lines) + "\n" + control_block(
        "op",
        "let rppd_ohm = v(rchk) / 1u",
        'echo "rppd_ohm = $&rppd_ohm"',
        "let common = (v(xcmp.oa) + v(xcmp.ob)) / 2",
        'echo "preamp_common_v = $&common"',
        f"ac {NOISE_SWEEP}",
        "let gain = mag(v(xcmp.oa) - v(xcmp.ob))",
        "wrdata preamp_gain.txt gain",
        f"noise v(xcmp.oa, xcmp.ob) vinp {NOISE_SWEEP}",
        "setplot noise1",
        "wrdata preamp_noise.txt onoise_spectrum",
        "noise v(rchk) irchk lin 2 1meg 2meg",
        "setplot noise3",
        "let density = onoise_spectrum[0]",
        'echo "rppd_density = $&density"',
    )


# RAMP AND COLUMN SOURCE

def ramp_deck(corner):
    """Ramp current noise with out held mid-ramp, read by a CCVS, and the capacitance on out."""
    bits = " ".join("{vdd}" if (RAMP_TRIM >> bit) & 1 else "0" for bit in range(6, -1, -1))
    lines = [corner.preamble("kahcds noise of the ramp"), *bias_lines(),
             diode_load("ib_ota"), diode_load("ib_cmp"),
             "vrampref vramp 0 0.85",
             "vrst rst 0 0",
             "vrun run 0 {vdd}"]
    lines += [f"vt{6 - index} t{6 - index} 0 {level}" for index, level in enumerate(bits.split())]
    lines += [f"vhold out 0 dc {RAMP_HOLD_V} ac 1",
              "hsense sense 0 vhold 1",
              "xramp out vramp rst run t6 t5 t4 t3 t2 t1 t0 ib_ramp vdd 0 ramp"]
    return "\n".join(lines) + "\n" + control_block(
        "op",
        "let current = abs(i(vhold))",
        'echo "ramp_current_a = $&current"',
        "ac lin 1 1meg 1meg",
        "let capacitance = abs(imag(i(vhold))) / 6.283185307e6",
        'echo "ramp_capacitance_f = $&capacitance"',
        f"noise v(sense) vhold {CURRENT_SWEEP}",
        "setplot noise1",
        "wrdata ramp_noise.txt onoise_spectrum",
    )


def column_deck(corner):
    """Column conductance of the pixel at the reset level, and the column source's current
    noise with its drain held at that level.

    The floating diffusion floats as it does while the channel samples, so the source
    follower's gate follows the column through Cgs and the column conductance is well below gm."""
    lines = [corner.preamble("kahcds noise of the column"),
             f".include {ROOT / 'benches' / 'pixel.sp'}",
             *bias_lines(), diode_load("ib_ota"), diode_load("ib_cmp"), diode_load("ib_ramp"),
             "vpixsrc vpix 0 {vpix}",
             "vpxr px_rst 0 0",
             "vpxt px_tx 0 0",
             "vvfd vfd 0 1.75",
             "xpix col px_rst px_tx vpix vfd 0 pixel",
             "xcol col vbn vbc 0 colsrc",
             "iprobe 0 col dc 0 ac 1",
             f"vhold hcol 0 {COLUMN_RESET_V}",
             "hsense sense 0 vhold 1",
             "xcolh hcol vbn vbc 0 colsrc"]
    return "\n".join(lines) + "\n" + control_block(
        "dc vvfd 1.2 2.4 0.005",
        f"meas dc vfd_reset when v(col)={COLUMN_RESET_V}",
        "alter vvfd dc = vfd_reset",
        "op",
        "let level = v(col)",
        'echo "column_v = $&level"',
        "let gm = @n.xpix.xsf.nsg13_hv_nmos[gm]",
        'echo "follower_gm_s = $&gm"',
        "ac lin 1 100k 100k",
        "let conductance = real(1 / v(col))",
        'echo "column_s = $&conductance"',
        f"noise v(sense) iprobe {CURRENT_SWEEP}",
        "setplot noise1",
        "wrdata column_noise.txt onoise_spectrum",
    )


# DECK SET

def capacitor_sizes(corner):
    """Units of the network's capacitors as signoff simulates the cell, so the drawn network gives
    its extracted units, and the comparator's Cc."""
    sizes = {name: capacitor_units(corner.netlist, "integrator_network", plates)
             for name, plates in CAPACITORS.items()}
    sizes["cc"] = [instance_size(ROOT / "circuits" / "comparator.sp", "xcca")]
    return sizes


def noise_decks(corner, capacitors, names=None):
    """The .noise decks by name, with the figures each must print, once the capacitor deck has
    given the capacitances (name_f)."""
    decks = {
        "transfer": (lambda: ota_sampled_deck(corner, capacitors["cr_f"] / capacitors["cs_f"]), ("charge_total",)),
        "flip": (lambda: flip_deck(corner, capacitors["cy_f"] / capacitors["cs_f"]), ("flip_total",)),
        "hold": (lambda: ota_hold_deck(corner), ("hold_total",)),
        "comparator": (lambda: comparator_deck(corner), ("rppd_ohm", "rppd_density", "preamp_common_v")),
        "ramp": (lambda: ramp_deck(corner), ("ramp_current_a", "ramp_capacitance_f")),
        "column": (lambda: column_deck(corner), ("column_v", "column_s", "follower_gm_s", "vfd_reset")),
    }
    return {name: (build(), expect) for name, (build, expect) in decks.items()
            if names is None or name in names}


def spectrum(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise SimulationError(f"{path} holds no spectrum")
    return data[:, 0], data[:, -1]


def sampled_noise(folder, comparator, temperature_c):
    """Rms figures that the decks in folder wrote, in volts: charge_rms (Cs and Cr in the
    transfer, as volts on Cs), flip_rms (Cy leaving after the flip, as volts on Cs), preamp_rms
    and preamp_gain (preamplifier output noise and its gain from u), hold_rms (the integrator
    holding, at u through the preamplifier's response), and the kit's rppd against 4kTR."""
    folder = Path(folder)
    figures = {"charge_rms": measure.integrated_rms(*spectrum(folder / "transfer" / "charge_noise.txt")),
               "flip_rms": measure.integrated_rms(*spectrum(folder / "flip" / "flip_noise.txt"))}

    gain_frequency, gain = spectrum(folder / "comparator" / "preamp_gain.txt")
    frequency, density = spectrum(folder / "comparator" / "preamp_noise.txt")
    if not np.allclose(gain_frequency, frequency, rtol=1e-6):
        raise SimulationError("preamplifier gain and noise are on different frequencies")
    figures["preamp_rms"] = measure.integrated_rms(frequency, density)
    figures["preamp_gain"] = float(gain[0])
    kt = measure.BOLTZMANN * (temperature_c + 273.15)
    figures["rppd_ratio"] = comparator["rppd_density"] ** 2 / (4 * kt * comparator["rppd_ohm"])
    if not 0.8 < figures["rppd_ratio"] < 1.25:
        raise SimulationError(f"rppd gives {figures['rppd_ratio']:.2f} times 4kTR in .noise")

    hold_frequency, hold_density = spectrum(folder / "hold" / "hold_noise.txt")
    if not np.allclose(hold_frequency, frequency, rtol=1e-6):
        raise SimulationError("hold noise and preamplifier gain are on different frequencies")
    figures["hold_rms"] = measure.integrated_rms(hold_frequency, hold_density, gain)
    return figures
