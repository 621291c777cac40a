# Integrator and OTA, first cut

The integrator is a folded-cascode OTA (`circuits/ota.sp`) inside the switched-capacitor network of
`circuits/integrator.sp`. The network is its own subcircuit, `integrator_network`, with the virtual
ground `vg` as a port, so the loop benches open the loop between `vg` and the OTA input without a
second copy of the switches. Every figure below is from the schematic with estimated wire loads.

## Ports

| Cell | Ports, in order |
|---|---|
| ota | inp inn out ib vdd vss |
| integrator | col vz vrefp vrefn vcm vu0 out sa sa_b sae ta ta_b tae sb sb_b sbe tb tb_b tbe r0e r1e rp rp_b rn rn_b x0e x1e xp xp_b xn xn_b y0e y1e yu yu_b yc yc_b cre cu cu_b c0 c0o c0o_b c1 c1_b ib vdd vss |
| integrator_network | as integrator, with vg after out and without ib |

`ib` takes 10 uA into an NMOS diode inside the OTA. Every bias, the cascode biases included, is a
ratio of it. The OTA draws about 151 uA at tt besides the 10 uA into `ib` (tail 100 uA, two output
branches of 21 uA, three bias branches of 2 to 3 uA). This is well above the 110 uA budget; see below.

A control named X drives the NMOS gate of its switch and X_b the PMOS gate of a transmission gate,
so X high means closed. The capacitor top plates (PLUS) face the virtual ground side.

## Control timing assumed

The benches drive every control from a 100 ohm source with 0.1 ns edges. At each shared edge the
right-plate controls (names ending in e, cre included) open 0.4 ns early, the others open at the
edge, and every control closes 1 ns after it. The step bench uses this sequence:

| Slot | ns | Closed |
|---|---|---|
| reset | 0 to 60 | cre c0 cu r0e rn sae sa sbe sb y0e yu x0e xn |
| phi1 | 60 to 80 | c0 c0o r0e rn sae sa sbe sb y0e yu x0e xn |
| phi2, Cs_A and Cr (rp) | 80 to 130 | c0 c0o r1e rp tae ta sbe sb y0e yu x0e xn |
| phi1 | 130 to 150 | c0 c0o r0e rn sae sa sbe sb y0e yu x0e xn |
| phi2, Cs_B (rn) | 150 to 180 | c0 c0o r1e rn tbe tb sae sa y0e yu x0e xn |
| flip | from 180 | c1 y1e yc x0e xn r0e rn sae sa sbe sb |

The drivers must provide:

- true complements on every _b control, with the break-before-make above;
- edges near 0.1 ns and a low source impedance on rp/rp_b and rn/rn_b, because the Cr left plate
  must reach its reference well inside the settling time (see the failure below);
- cre released 0.4 ns before cu opens and c0o closes at the end of reset;
- y1e opened (and y0e, yu closed) once the flip has settled, before the next transfer, or Cy's 2 pF
  stays on vg and the loop slows by about three times. That release injects a fixed charge that we
  have not simulated.

## Results

Commands from the repository root, `signoff sim signoff/kahcds.toml BENCH --corner tt`. The ss_hot
and ss_cold rows come from the same decks run with plain ngspice in the run folder, with the ss
models, 1.08 V and the corner's temperature.

| Figure | tt | ss_hot | ss_cold | Limit |
|---|---|---|---|---|
| ota_step.settle_ns | 12.50 | 18.28 | not run | at most 16 |
| ota_step.step_mv | 127.59 | 126.58 | not run | |
| ota_step.flip_error_pct | -0.156 | -1.48 | not run | about 0.5 |
| ota_loop.pm_deg | 71.7 | 70.5 | 65.3 | at least 60 |
| ota_loop.ugf_mhz | 103 | 76.7 | 81.1 | |
| ota_loop.dc_gain_db | 51.4 | 49.4 | 47.9 | target 72 |
| ota_reset.pm_deg | 66.9 | 59.7 | not run | at least 60 |

Bench run times at tt: ota_step about 35 s, ota_loop and ota_reset about 2 s each.

The flip error is measured once, against u0 - w with w = -91 mV, so it holds the flip's charge
injection as well as its gain error. Splitting the two needs a second flip at a different w.

The OTA's open-loop gain at ss_hot (run folder, output swept by a servo) is 40.7 dB at 0.30 V,
49.4 dB at 0.55 V and 40.8 dB at 0.80 V. At tt it is 47 to 53 dB across 0.30 to 0.80 V.

## Failures and open items

- Gain is about 20 dB short of the 72 dB target. The NMOS devices in this kit have a poor output
  resistance at low drain voltage (gds/Id of 0.5 to 0.9 per volt at 0.2 to 0.3 V, even at
  L = 1.5 um), so the folding sinks and NMOS cascodes limit the output resistance. A gain-boosted
  NMOS cascode is the likely fix. The integrator leak that follows has not been taken into the model.
- The OTA current is 151 uA against 110 uA. With a 70 uA tail (119 uA in all) the loop reached
  79 MHz and the step settled in 21.8 ns, with an 8 % undershoot. The tail exceeds the sinks, so one
  cascode cuts off while the OTA slews and the folding node and the cascode bias recover slowly.
- A Cr left-plate switch sized small on purpose (PMOS 0.8 um) put a 2 ns input time constant in
  series with the loop and set the settling to 18.7 ns. Its PMOS is now 6 um.
- ota_step at ss_hot takes 18.3 ns, so it misses the 16 ns limit. ota_reset at ss_hot has 59.7
  degrees, so it misses the 60 degree limit.
- The flip error at ss_hot is -1.48 % (charge injection included). The top-plate switches c0o
  (NMOS 3 um, PMOS 4 um) trade the flip error against phase margin. At 1 and 1.5 um, ota_loop at tt
  had 58.6 degrees.
- The Cr left-plate switch rp must stay fast (see the timing needs above).
- ff corners, the output swing check at ss_cold and the Cx and ALIGN steps were not run.
