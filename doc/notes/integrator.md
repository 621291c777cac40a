# Integrator and OTA

The integrator is a folded-cascode OTA (`circuits/ota.sp`) inside the switched-capacitor network of
`circuits/integrator_network.sp`. The network has the virtual ground `vg` as a port, so the loop
benches open the loop between `vg` and the OTA input. Every figure below is from the schematic of
both cells.

## OTA

The input is a PMOS pair at VCM = 0.35 V, folded into NMOS sinks. Both NMOS cascodes are gain-boosted,
and so is the output-side PMOS cascode of the load mirror. All biases are ratios of the 10 uA that
the bias block puts into `ib`.

- Tail 74 uA at tt, 16 fingers of the PMOS reference. Each sink is 18 fingers of the `ib` diode,
  80 uA at tt, so a sink carries more than the whole tail at every corner and no cascode cuts off
  while the OTA slews. The output branches carry 43 uA, a little more than an input device.
- The input devices run in weak inversion (192 um in 8 um fingers). Wider single fingers are a
  trap in this kit: one 96 um finger needs 0.28 V more gate drive than eight 12 um fingers.
- Each NMOS booster is a five-transistor PMOS-input amplifier that holds its fold node at `fr`,
  about 0.15 V, made by a follower from the cascode bias diode. The booster pair's body is on vdd,
  which raises its threshold and leaves the booster's output device room above the cascode gate.
  Each booster draws 9 uA, enough to keep its unity gain above the loop's 90 to 150 MHz.
- The PMOS booster holds `pb` at `pa`, so the two mirror devices see the same drain voltage. Its
  NMOS pair cannot sit below the cascode gate, so its output drives that gate through an NMOS
  follower, a gate-source voltage lower.

The OTA draws 209 uA at tt with the 10 uA into `ib`, well above the 110 uA of its budget. The load
seen by the loop is C_eff/beta = 1.4 pF, so 0.05 % in 16 ns needs about 0.85 mS at ss_hot, where a
weak-inversion input device gives no more than 23 per volt: that is 37 uA a side, and a sink above
the tail doubles it. With a 60 uA tail (13 fingers, 183 uA in all at tt) an earlier version
settled in 15.7 ns at ss_hot.

| Port | Use |
|---|---|
| inp | non-inverting input, vcm |
| inn | inverting input, vg |
| out | output, 0.30 to 0.80 V |
| ib | 10 uA in from the bias block |
| vdd, vss | supply |

## Network switches

A control named X drives the NMOS gate of its switch and X_b the PMOS gate, so X high means
closed. The sizes that changed with this OTA and the new Cy precharge:

| Switch | Size (um) | Reason |
|---|---|---|
| yu (y_l to out) | N 8/0.3, P 12/0.13 | Cy follows out within the 40 ns after c0o closes |
| y0e, y1e | 4/0.13 | y0e is in series with yu while Cy charges, y1e settles the flip within 60 ns |
| yc | N 8/0.13 | 2 pF to vcm in a few ns |
| c0 | 8/0.13 | bottom plate in the loop, its parasitic costs no flip gain |
| c0o | N 3/0.3, P 3/0.13 | between phase margin at ss_cold and flip gain error |
| c1t | 2/0.13 | the feedback switch for the whole signal half |
| c1d | 4/0.13, both ends on vg | dummy on c1, takes back the charge c0 and y0e leave on vg |

## Sequence

The step bench drives the sequencer's events, from the start of the RESET slot:

| ns | Event |
|---|---|
| 0 to 40 | Cf reset (cre, cu, c0 closed); Cy precharge from out (yu, y0e closed) |
| 40 | cre and cu open, c0o closes |
| 80 | yu opens, y_l floats |
| 101 to 150 | Cs_A and Cr transfer one reference step |
| 171 to 200 | Cs_B transfers about 35 mV |
| 200 | flip: c0, c0o and y0e open, c1 and y1e close |
| 210 | yc closes, y_l to vcm |
| 260 | y1e opens, y0e closes |

A second run without the reference step flips a w 125 mV higher. The two flips give the flip's
gain error and its offset against 2 u0 - u, and the first alone gives the locked flip error.

## Results

`signoff sim signoff/kahcds.toml BENCH --corner C --schematic --samples 0`, schematic without wire
loads (the network's estimated loads were removed when it was drawn).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| ota_step.settle_ns | 13.52 | 14.99 | 15.44 | 12.00 | 13.47 | at most 16 |
| ota_step.flip_error_pct | 2.03 | 6.15 | 2.63 | -0.13 | -1.00 | -0.5 to 0.5 |
| ota_step.flip_gain_error_pct | 0.70 | 0.12 | 0.49 | 0.82 | 0.91 | -0.5 to 0.5 |
| ota_step.flip_offset_mv | 1.21 | 5.59 | 1.99 | -0.86 | -1.74 | reported |
| ota_step.ota_offset_mv | 1.11 | 2.15 | 1.37 | 0.97 | 0.71 | reported |
| ota_step.ota_current_ua | 209.4 | 189.3 | 211.1 | 209.9 | 231.1 | |
| ota_loop.pm_deg | 75.4 | 64.2 | 72.5 | 74.4 | 76.4 | at least 60 |
| ota_loop.ugf_mhz | 120 | 99 | 91 | 151 | 123 | |
| ota_loop.dc_gain_030 | 64.8 | 65.3 | 58.5 | 68.0 | 60.6 | |
| ota_loop.dc_gain_055 | 68.1 | 67.8 | 64.2 | 70.6 | 67.6 | |
| ota_loop.dc_gain_080 | 68.9 | 64.2 | 54.0 | 72.0 | 69.4 | |
| ota_loop.dc_gain_db | 64.8 | 64.2 | 54.0 | 68.0 | 60.6 | at least 66 |
| ota_reset.pm_deg | 105.1 | 121.3 | 117.0 | 99.1 | 100.1 | at least 60 |

Across 8 mismatch samples at tt the flip gain error stays at 0.68 to 0.71 % and the OTA offset
spreads over -2.5 to 2.9 mV (sigma 1.9 mV). The flip offset follows it four times over.

## Failures and open items

- Gain at the ends of the swing. At 0.30 V the fold node (0.17 V at ss_hot) and the cascode both
  sit at their vdsat, and at 0.80 V the PMOS cascode and mirror share 0.28 V at 1.08 V. The gain row
  is met only at ff_cold. NMOS cascodes of 32/0.4 um add 3 dB at 0.30 V (tt 67.3 dB) but cost 3
  degrees at ss_cold. A booster on the PMOS cascode alone lifts the middle of the range, not 0.80 V
  at ss_hot, where the cascode is in triode.
- OTA offset in the flip. The flip gives 2 u0 - u + 4 Vos. The PMOS booster leaves `pb` 13 to 32 mV
  below `pa`, and the systematic offset of 0.6 to 2.1 mV follows that difference. Driving both PMOS
  cascodes from the booster against a replica reference halved the offset but cost 8 to 20 dB of
  gain, because the mirror side then moves with the output.
- Flip gain error. The channel charge of c0o follows u when c0o opens, which is about 0.55 % per um2
  of its gate. At 0.55 V at ss_cold the NMOS passes 51 uS per um of width and the PMOS 4, so c0o
  cannot shrink: 2/2 um left 56 degrees at ss_cold, and with the OTA alone the loop has 86.
- Flip offset. c0 and y0e open onto vg at the flip and y1e opens onto vg 60 ns later, about 9 mV at
  tt before the dummy c1d. The remainder spreads from -1.7 to 5.6 mV over the corners.
- Cy precharge. With yu at 2/4 um and y0e at 2 um, y_l was 16 mV short of u0 at ss_hot when yu
  opened, and the flip missed by -29 %.
- Booster mirror pole. NMOS loads of 1/2 um put the booster's own mirror pole at 230 MHz, and the
  step rang at that frequency until 16 ns. The loads are 1/1 um.
- Booster speed. A booster unity gain near the loop's (4 uA into a 32/0.4 um cascode) cost 16 degrees.
- Open-loop operating point. With an unlimited servo, the operating point at 0.80 V settled at ff_hot
  with vgo 0.4 V below ground and the tail collapsed. The servo is limited to vcm +- 0.1 V.
- Settling. The step rings near 250 MHz after the slew at every corner, with or without the
  NMOS boosters, which puts the settling between 12 and 15.4 ns and leaves little margin for layout. A
  256 um input pair moved ss_hot to 13.8 ns but ff_hot to 16.4 ns.
- The signal-half loop (c1 and c1t closed) is not a bench. With c1t at 1 um it had 56.5 degrees at
  ss_cold. At 2 um the top plate carries about 1 fF more.
