#!/usr/bin/env python3
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import bench, measure, noise, spice  # noqa: E402

SAMPLES = 32
RESIDUE_GAIN = 4.0
RAMP_NS = 1320.0
COLUMN_F = 2e-12
WHITE_HZ = 1e6
# at most two ngspice runs at a time on the shared machine
WORKERS = 2


def run_all(corner, folder):
    sizes = noise.capacitor_sizes(corner)
    results = {"capacitors": spice.run(noise.capacitor_deck(corner, sizes), folder / "capacitors",
                                       "capacitors", tuple(f"{name}_f" for name in sizes))}
    decks = noise.noise_decks(corner, results["capacitors"])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(spice.run, deck, folder / name, name, expect)
                   for name, (deck, expect) in decks.items()}
        results.update({name: future.result() for name, future in futures.items()})
    return results


def main():
    corner = bench.Corner()
    folder = corner.folder / "work"
    results = run_all(corner, folder)
    notes = []

    # KT/C OF THE CAPACITORS
    caps = results["capacitors"]
    cs, cr, cf, cy, cc = (caps[f"{name}_f"] for name in ("cs", "cr", "cf", "cy", "cc"))
    terms = {
        # the sampling phase only: the transfer phase's switch noise is part of the OTA term
        "cs": measure.ktc_input_uv(cs, corner.temp, SAMPLES, per_transfer=1),
        "cr": measure.ktc_input_uv(cs ** 2 / cr, corner.temp, SAMPLES, per_transfer=1),
        "comparator_az": measure.ktc_rms_uv(cc, corner.temp, 2) / RESIDUE_GAIN,
        # Cy leaves the output with its own kT/C, which the flip adds to the residue
        "cy_precharge": measure.ktc_rms_uv(cy, corner.temp) * cy / cf / RESIDUE_GAIN,
        # the two reference steps of ALIGN, not averaged, their sampling phases alone as above
        "align_cr": measure.ktc_rms_uv(cs ** 2 / cr, corner.temp, 2) / (SAMPLES / 2),
    }
    notes.append(f"Cs {cs * 1e15:.1f} fF, Cr {cr * 1e15:.1f} fF, Cf {cf * 1e15:.1f} fF, Cy {cy * 1e15:.1f} fF "
                 f"and Cc {cc * 1e15:.1f} fF from an AC run of cap_cmim at {corner.temp:g} C")
    notes.append("the Cf reset noise is not counted, since Cy is charged from the output after the reset "
                 "and the flip takes it out again")

    # OTA SAMPLED AT THE END OF EACH TRANSFER
    # The charge output is already the voltage on Cs that carries the charge of Cs and Cr.
    sampled = noise.sampled_noise(folder, results["comparator"], corner.temp)
    charge_rms = sampled["charge_rms"]
    terms["ota_sampled"] = measure.transfer_input_rms(charge_rms, cs, 0.0, SAMPLES) * 1e6
    terms["align_ota"] = charge_rms * math.sqrt(2) / (SAMPLES / 2) * 1e6

    # FLIP
    flip_rms = sampled["flip_rms"]
    terms["flip"] = flip_rms / (SAMPLES / 2) * 1e6
    notes.append(f"Cy leaves the virtual ground after the flip with {flip_rms * 1e6:.1f} uV rms as volts on Cs, "
                 "switch and OTA noise from 10 kHz to 10 GHz, sampled once")
    frequency, density = noise.spectrum(folder / "transfer" / "vg_noise.txt")
    vg_rms = measure.integrated_rms(frequency, density)
    vg_below = measure.integrated_rms(frequency[frequency <= 1e9], density[frequency <= 1e9])
    notes.append(f"charge of Cs and Cr in the transfer {charge_rms * 1e6:.1f} uV rms on Cs from 10 kHz to 10 GHz")
    notes.append(f"the OTA input node carries {vg_rms * 1e6:.1f} uV rms ({vg_below * 1e6:.1f} uV below 1 GHz) "
                 f"and would give {measure.transfer_input_rms(vg_rms, cs, cr, SAMPLES) * 1e6:.1f} uV "
                 "at the input, but its part above the loop bandwidth stays with Cf")
    notes.append("the transfer switches' noise is counted in the OTA term, so the kT/C of Cs and Cr "
                 "counts only the sampling phase")

    # COMPARATOR DECISION
    terms["comparator_decision"] = sampled["preamp_rms"] / sampled["preamp_gain"] * 1e6 / RESIDUE_GAIN
    notes.append(f"preamplifier gain {sampled['preamp_gain']:.2f} from u and {sampled['preamp_rms'] * 1e3:.3f} mV "
                 "rms at its output in the decision state from 10 kHz to 10 GHz")
    notes.append("the preamplifier's gates are biased for .noise by a copy of the comparator with "
                 "noiseless 1 TOhm resistors in place of its auto-zero switches")
    notes.append(f"the kit's rppd gives {sampled['rppd_ratio']:.3f} times 4kTR in .noise")

    # OTA HOLD SEEN BY THE COMPARATOR
    terms["ota_hold"] = sampled["hold_rms"] * 1e6 / RESIDUE_GAIN
    notes.append(f"integrator hold noise {sampled['hold_rms'] * 1e6:.1f} uV rms at u through the preamplifier's response")

    # RAMP CURRENT
    # The reference loop's bandwidth sits near 1 MHz, so the spectrum is not white there; the term
    # takes the whole spectrum through the ramp's own window, sin(pi f T)/(pi f).
    ramp = results["ramp"]
    frequency, density = noise.spectrum(folder / "ramp" / "ramp_noise.txt")
    ramp_density = measure.density_at(frequency, density, WHITE_HZ)
    white = measure.ramp_trip_rms(ramp_density, RAMP_NS * 1e-9, ramp["ramp_capacitance_f"])
    windowed = (RAMP_NS * 1e-9 / ramp["ramp_capacitance_f"]
                * measure.integrated_rms(frequency, density, np.sinc(frequency * RAMP_NS * 1e-9)))
    terms["ramp"] = windowed * 1e6 / RESIDUE_GAIN
    notes.append(f"the ramp's density at 1 MHz taken as white would give {white * 1e6 / RESIDUE_GAIN:.1f} uV")
    notes.append(f"ramp current {ramp['ramp_current_a'] * 1e9:.1f} nA with {ramp_density * 1e15:.2f} fA "
                 f"per root hertz at 1 MHz, on {ramp['ramp_capacitance_f'] * 1e12:.3f} pF")

    # COLUMN SOURCE
    column = results["column"]
    frequency, density = noise.spectrum(folder / "column" / "column_noise.txt")
    column_density = measure.density_at(frequency, density, WHITE_HZ)
    column_rms = measure.column_rms(column_density, column["column_s"], COLUMN_F)
    terms["column_source"] = column_rms * math.sqrt(SAMPLES) / (SAMPLES / 2) * 1e6
    # cross-check on the whole spectrum through the column's pole, and with 1/gm alone
    pole = column["column_s"] / (2 * math.pi * COLUMN_F)
    shaped = measure.integrated_rms(frequency, density / column["column_s"], 1 / (1 + 1j * frequency / pole))
    follower = measure.column_rms(column_density, column["follower_gm_s"], COLUMN_F)
    averaged = math.sqrt(SAMPLES) / (SAMPLES / 2) * 1e6
    notes.append(f"the column source's spectrum from 10 kHz to 100 MHz through the column's pole would give "
                 f"{shaped * averaged:.1f} uV, and 1/gm of the follower in place of the column conductance "
                 f"{follower * averaged:.1f} uV")
    notes.append(f"column source {column_density * 1e12:.3f} pA per root hertz at 1 MHz taken as white, "
                 f"column conductance {column['column_s'] * 1e6:.0f} uS at {column['column_v']:.3f} V "
                 f"with the floating diffusion floating, follower gm {column['follower_gm_s'] * 1e6:.0f} uS")

    total = measure.quadrature(terms)
    notes.append("an estimate from .noise and kT/C of the cells as simulated here (the drawn network "
                 "extracted, the rest schematic), since ngspice devices are silent in transient")
    for name, value in terms.items():
        print(f"term_{name}_uv = {value:.2f}")
    print(f"input_uv = {total:.2f}")
    for line in notes:
        print(f"note: {line}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, noise.NetlistError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
