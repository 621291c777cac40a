# Integrator and OTA

The integrator is a folded-cascode OTA (`circuits/ota.sp`) inside the switched-capacitor network of
`circuits/integrator_network.sp`. The network has the virtual ground `vg` as a port, so the loop
benches open the loop between `vg` and the OTA input. Each table and record below says whether its
figures come from the schematic or from the extracted layout of both cells.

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
  Each booster draws 9 uA, enough to keep its unity gain above the loop's 80 to 135 MHz. Its loads
  are 0.7/1.4 um, the gate area of 1/1 um with half the output conductance.
- The NMOS cascodes are 48 um wide. Their low gate-source voltage leaves the booster pair about
  0.22 V at out = 0.30 V, and their low vdsat keeps them out of triode there. Wider ones (64 um)
  add 1 dB but leave a slower booster doublet in the step.
- The fold reference `fr` carries a gate capacitor of about 0.7 pF (`xcf`, a 10/5 um PMOS to
  vdd). The booster tails swing with the fold nodes while the OTA slews and pull `fr` through the
  booster pairs' gates. Without the capacitor `fr` moved by 6 mV and came back over some 20 ns,
  and both fold nodes followed it.
- The PMOS booster holds `pb` at `pa`, so the two mirror devices see the same drain voltage. Its
  NMOS pair cannot sit below the cascode gate, so its output drives that gate through an NMOS
  follower, a gate-source voltage lower. The wide loads and the wide follower bring the booster's
  output close to its diode's level, which keeps the pair out of triode and `pb` within 6 to 17 mV
  of `pa` (21 to 32 mV before). The pair is 2/1 um in four fingers, 2 um² of gate on each of `pa`
  and `pb`. At 4/2 um (8 um²) the booster was slow, and it left a 0.2 % bump in the step 17 ns
  after the edge.
- The mirror devices are 32/0.2 um. Their gates are most of the load on `mg`, and at 0.3 um the
  mirror pole cost 2.3 degrees at ss_cold.
- The output PMOS cascode is 48/0.2 um and keeps about 0.11 V at out = 0.80 V on 1.08 V. At
  48/0.3 um with 64 um mirror devices the booster's own loop was slow, and the step settled in
  26 ns at tt.

The OTA draws 209.4 uA at tt with the 10 uA into `ib`, well above the 110 uA of its budget. The load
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
| yu (y_l to out) | N 8/0.3, P 12/0.13 | about 1 kOhm at 0.55 V at ss_cold; out with Cy on it comes within a quarter LSB of its level 46 to 59 ns after c0o closes at tt and 1.08 V, past the 40 ns it has (slots) |
| y0e, y1e | 4/0.13 | y0e is in series with yu while Cy charges, y1e settles the flip within 60 ns |
| yc | N 8/0.13 | 2 pF to vcm in a few ns |
| c0 | 8/0.13 | bottom plate in the loop, its parasitic costs no flip gain |
| c0o | N 3/0.3, P 2/0.13 in two fingers | between phase margin at ss_cold and flip gain error, f_t on the PMOS's inner drain |
| c1t | 2/0.13 in two fingers | the feedback switch for the whole signal half, f_t on the inner drain |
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

The output carries the comparator cell as in the channel: its auto-zero ends at 90 ns, its latch
stays in reset and its ramp input is held at 0.85 V. With az low the comparator puts about 37 fF on
out, where a held coupling capacitor would put 300 fF. The comparator has a supply of its own, so
`ota_current_ua` is still the integrator's.

## Loop gain

`benches/ota_loop.sp` cuts the loop between the network's `vg` and the OTA input, with the network
in its transfer phase (Cs_A and Cr on vg, Cs_B sampling) and the comparator on out as above. The
input pair loads `vg` about as much as the network does, so one series injection reads the margin
about 11 degrees high. The deck injects a series voltage and then a shunt current at the same cut,
and `benches/post.py loops` combines the two (Tian) before it takes the margin. Each half is run,
Cf unflipped with its top plate on out and Cf flipped with its bottom plate on out, at out = 0.30,
0.45, 0.55, 0.60, 0.65 and 0.80 V, and `pm_deg` is the least of the twelve. The open-loop gain is
taken at 1 Hz at 0.30, 0.55 and 0.80 V, Cf unflipped.

## Results

Extracted core (both cells from `make layout`), `signoff sim signoff/kahcds.toml BENCH --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` with the comparator on out. Where the least margin
lies is given as half (0 unflipped, 1 flipped) and output level:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| ota_step.settle_ns | 14.20 | 12.57 | 16.75 | 12.51 | 14.62 | at most 16 |
| ota_step.flip_error_pct | -3.20 | -2.80 | -4.65 | -4.26 | -5.88 | -0.5 to 0.5 |
| ota_step.flip_gain_error_pct | 0.18 | -0.18 | -0.01 | 0.25 | 0.27 | -0.5 to 0.5 |
| ota_step.flip_offset_mv | -3.10 | -2.46 | -4.37 | -4.07 | -5.59 | reported |
| ota_step.ota_offset_mv | 0.73 | 1.30 | 0.72 | 0.76 | 0.44 | reported |
| ota_step.ota_current_ua | 207.3 | 185.8 | 207.0 | 209.3 | 229.7 | |
| ota_loop.pm_deg | 56.07 | 39.67 | 52.66 | 57.83 | 60.46 | at least 60 |
| where | 0, 0.80 V | 0, 0.60 V | 0, 0.65 V | 0, 0.80 V | 0, 0.80 V | |
| ota_loop.pm_loop_1 least (flipped) | 60.27 | 45.40 | 57.39 | 60.17 | 61.94 | |
| ota_loop.ugf_mhz at the least | 120 | 88 | 92 | 146 | 119 | |
| ota_loop.dc_gain_030 | 67.2 | 66.5 | 62.7 | 69.9 | 64.2 | |
| ota_loop.dc_gain_055 | 69.9 | 68.6 | 66.4 | 72.2 | 69.4 | |
| ota_loop.dc_gain_080 | 70.8 | 67.4 | 61.5 | 73.5 | 71.1 | |
| ota_loop.dc_gain_db | 67.2 | 66.5 | 61.5 | 69.9 | 64.2 | at least 66 |
| ota_reset.pm_deg | 103.7 | 115.5 | 113.8 | 98.1 | 98.8 | at least 60 |
| startup.ota_current_error_pct | 0 | 0 | 0 | 0 | 0.0007 | at most 1 |

These runs capped the step bench's time step at 10 ps. CI runs it with a 50 ps cap (run notes), and
the clean-clone .ci/run of b6a3112 read settle_ns 14.25, 12.57, 16.80, 12.55 and 14.65,
flip_error_pct -3.19, -2.79, -4.64, -4.26 and -5.84 and flip_gain_error_pct 0.19, -0.18, -0.01,
0.26 and 0.32 at the five corners in the order of the table, and the same loop figures.

The margin and the settling at ss_hot miss. See Transfer loop under the comparator's load, under
Failures and open items. The last two rows are from the runs before the comparator went on out,
since neither bench has it.

The OTA draws 207.4 uA at tt in the step bench. At ss_hot it drew 207.05 uA before the changes
recorded under Failures and open items and draws 207.08 uA now. The flip error is open, see its
entry below.

The table below is the schematic of the OTA before the extracted core was brought under the
settling and margin rows (booster pair 4/2 um, mirror 32/0.3 um, no capacitor on `fr`),
`signoff sim signoff/kahcds.toml BENCH --corner C --schematic --samples 0`, schematic without wire
loads (the network's estimated loads were removed when it was drawn).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| ota_step.settle_ns | 13.00 | 14.91 | 15.08 | 12.04 | 13.15 | at most 16 |
| ota_step.flip_error_pct | 1.65 | 3.76 | 1.14 | 0.31 | -0.36 | -0.5 to 0.5 |
| ota_step.flip_gain_error_pct | 0.45 | -0.10 | 0.27 | 0.53 | 0.61 | -0.5 to 0.5 |
| ota_step.flip_offset_mv | 1.10 | 3.61 | 0.81 | -0.20 | -0.89 | reported |
| ota_step.ota_offset_mv | 0.67 | 1.33 | 0.71 | 0.67 | 0.40 | reported |
| ota_step.ota_current_ua | 209.4 | 189.4 | 211.5 | 209.6 | 231.1 | |
| ota_loop.pm_deg | 75.7 | 64.2 | 71.6 | 75.8 | 76.7 | at least 60 |
| ota_loop.ugf_mhz | 108 | 88 | 81 | 135 | 111 | |
| ota_loop.dc_gain_030 | 67.1 | 67.4 | 62.3 | 69.7 | 63.5 | |
| ota_loop.dc_gain_055 | 70.0 | 69.5 | 66.9 | 72.1 | 69.4 | |
| ota_loop.dc_gain_080 | 71.2 | 68.2 | 62.3 | 73.8 | 71.4 | |
| ota_loop.dc_gain_db | 67.1 | 67.4 | 62.3 | 69.7 | 63.5 | at least 66 |
| ota_reset.pm_deg | 103.3 | 118.1 | 114.2 | 97.5 | 98.6 | at least 60 |

Across 8 mismatch samples at tt (`--samples 8`) the flip gain error stays at 0.42 to 0.45 %, the
settling at 11.95 to 13.03 ns and the current at 206.9 to 219.3 uA. The OTA offset spreads over
-2.8 to 2.5 mV (sigma 1.8 mV), and the flip offset follows it four times over (-12.8 to 8.4 mV).

## Failures and open items

- Transfer loop under the comparator's load. The loop bench used to take the margin from one series
  injection, with a held 300 fF capacitor on out and at out = 0.55 V only, and read 62.1 to 77.9
  degrees. By Tian's two injections, with the comparator on out and across the output range, the
  least margin is 39.7 degrees at ss_cold (Cf unflipped, 0.60 V) and 52.7 to 60.5 at the other
  corners (Results). The step bench with the comparator on out settles in 16.75 ns at ss_hot. The
  records below are on a copy of the extracted network with the named devices replaced, and the
  margins are at ss_cold by the same two injections.
  - Cause at mid-range. c0o passes 4.7 kOhm at 0.55 V and 9 to 10 kOhm at 0.60 to 0.65 V at ss_cold,
    where neither half of the gate has much drive. With the about 230 fF on out (121 fF of the
    OTA's output, 58 fF of the comparator and its wire, 48 fF of the network's switches) it puts a
    pole next to the crossover. c0o replaced by 10 ohm gives 73 to 74 degrees over the whole range,
    and with c0 replaced as well 78. Flipped, c1t (2/0.13 um on vg) costs 17 degrees at every level
    and c1's gate the rest at mid-range. At tt and ff the least margin lies at 0.80 V instead.
  - Attempt 1: c0o's PMOS in an n-well of its own at vu0, so that its body effect falls (the wells
    stay within 0.25 V of forward bias at out = 0.80 V). 46.9 degrees at 0.60 V, and the flip gain
    error 0.11 % higher at tt.
  - Attempt 2: c0o at N 6/0.3 and P 12/0.13 um (well at vu0), c0 at 8/0.3 um, c1 at N 8/0.4 and
    P 16/0.13 um (well at vu0), c1t at 3/0.3 um. 64.5 degrees unflipped and 63.9 flipped, but the
    flip gain error rose to 1.7 to 2.7 %, from c0o's channel charge and junctions on f_t. A 10 fF
    capacitor from out to vg, which takes 2 Cc/Cf off the flip's gain, brought it to -0.10 % at
    ss_cold and 0.12 % at ss_hot, and to 0.30 and 0.53 % with typical MOS at 27 C and fast MOS at
    85 C, both at 1.08 V. The step then settled in 17.2 ns at ss_cold and 16.7 ns at ss_hot: the
    strong switch shows the OTA the whole series capacitance of Cf and vg, and the loop slows.
  - Attempt 3: c0o at N 3/0.3 and P 8/0.13 um (well at vu0) with a 6 fF capacitor from out to vg, the
    rest as drawn. 57.7 degrees unflipped, flip gain error -0.29 % at ss_cold and -0.11 % at ss_hot,
    settling 15.3 ns at ss_cold and 16.5 ns at ss_hot.
  - Settling at ss_hot stayed at 16.5 to 16.9 ns through all three, while the margin there rose to
    67 degrees in attempt 3. In that waveform the tail after 110 ns follows the boosters' outputs
    (gb and fb, and gp, pa and pb of the PMOS booster), which recover over 15 to 20 ns.
  None of the three is kept. The out-side switch of the unflipped half sits on f_t, whose capacitance
  and channel charge set the flip's gain, so its conductance at mid-range cannot grow without a
  balancing element whose spread over the corners (0.6 % at 2 % of balance) uses most of the flip
  gain row. The settling at ss_hot needs faster boosters, and the power row leaves 20 uW at tt. Both
  rows stay open for a redesign of the flip switches and the OTA's boosters.
- Hold loop. With Cs and Cr off vg (phi1, and the whole RAMP slot) the feedback factor is about 0.77
  and the same loop crosses at 140 to 250 MHz. The ota_loop deck with Cs_A, Cs_B and Cr off vg gives
  a least margin of 27.8 degrees at tt, 12.7 at ss_cold, 22.3 at ss_hot, 32.0 at ff_cold and 35.4 at
  ff_hot (Cf unflipped; 31.7, 13.7, 25.7, 34.3 and 37.0 flipped), and about 40 to 46 degrees with
  c0o replaced by 10 ohm. The comparator's kicks in RAMP land on an output that rings for several
  nanoseconds at ss_cold. The ota_loop bench now takes this loop too (section HOLD LOOP, each half
  at six levels) for the row ota_hold_phase_margin: 27.77 degrees at tt, 12.72 at ss_cold, 22.32 at
  ss_hot, 32.03 at ff_cold and 35.45 at ff_hot, least with Cf unflipped at 0.60 to 0.80 V
  (`signoff sim signoff/kahcds.toml ota_loop --corner C`, extracted core); it crosses at 205 MHz at
  ff_hot. At ss_cold, after a Cr transfer, out still rings by up to 0.5 mV 30 ns after the switch
  opened (Cf unflipped, out near 0.65 V) and comes within 10 uV of its level 35 to 45 ns after it
  (Cf flipped, 0.42 to 0.67 V; Cr steps run outside CI on the extracted core with the drivers).
  Every figure read from u within that time at ss_cold carries the ringing.
  Three attempts, none kept and nothing drawn. Each ran on a scratch copy of the ota_loop deck on the
  extracted core, each half at the bench's six levels unless named; corners other than ss_cold took
  the same deck with their own models, supply and temperature.
  - Attempt 1: a hold capacitor Cd from vg to vcm through a 2/0.13 um NMOS switch, closed in hold and
    open in every transfer, lowers the hold loop's feedback factor to that of the transfer loop or
    below. Least margin at ss_cold: 38.9 degrees with 0.5 pF, 57.1 with 1 pF, 67.7 with 1.5 pF
    (76 MHz) and 74.3 with 2 pF, Cf unflipped at 0.60 V each time; at tt 53.6 with 0.5 pF and 73.8
    with 1 pF (the 0.5 pF runs and the 1 pF run at tt over 0.30, 0.55, 0.60, 0.65 and 0.80 V only).
    With 1.5 pF the other corners keep 86.0 (tt), 84.2 (ss_hot), 83.0 (ff_cold) and 83.9 degrees
    (ff_hot). The cost is noise. Each time Cd leaves vg it carries the virtual ground's noise of
    that moment, and over a conversion what stays on Cf is Cd times the difference of its first and
    last samples in each half: three samples, besides the one at the readout that the hold term
    already holds. `.noise` in the hold configuration with Cd on vg gives 98.4 uV across Cd at
    ss_cold with 1.5 pF (125.1 uV at tt) and 120.7 uV with 1 pF, so Cd adds sqrt(3) Cd/Cs/16 of
    that at the column: about 64 uV at ss_cold and 81 uV at tt with 1.5 pF, 52 uV at ss_cold with
    1 pF. The noise bench with 1.5 pF left on vg (schematic) raises the hold term from 52.9 to
    71.8 uV at tt and from 55.5 to 70.9 uV at ss_cold. Added in quadrature to the extracted
    estimates, which puts figures of separate runs together, these take ss_cold from 182.9 to about
    199 uV and tt from 209.7 to about 230 uV; the noise bench itself was not run with a switched
    Cd, nor were the sequencer's extra control and the transfer rows.
  - Attempt 2: a load of 200, 400 or 800 fF from out to vss, to lower both crossovers. At ss_cold the
    hold loop keeps 15.8, 20.9 and 30.4 degrees and the transfer loop 41.0, 42.4 and 45.3. As out
    carries more, c0o's pole moves from 1/(R (C_out in series with Cf and vg's capacitance)) toward
    1/(R (Cf in series with vg's capacitance)) and falls about as fast as the crossover.
  - Attempt 3: c0o at N 6/0.3 um and P 12/0.13 um with its wells at vu0, as in attempt 2 on the
    transfer loop, by devices added beside the extracted c0o, together with Cd. Without Cd the hold
    loop keeps 13.5 degrees at ss_cold; with 0.5 pF 43.5 (57.7 at tt) and with 1 pF 61.7, least now
    with Cf flipped at 0.60 V, where c1t and c1 are in the loop. The flip was not run; in the
    transfer loop's attempt 2, with this c0o and larger c0, c1 and c1t, the flip gain error was 1.7
    to 2.7 %, mostly from c0o's channel charge and junctions on f_t. 1 pF of Cd costs the noise
    above.
  At ss_cold c0o's resistance in mid-range sets both loops, and at the other corners the OTA's own
  phase at the hold loop's 140 to 250 MHz does. A capacitor that lowers the hold loop's feedback
  factor costs noise in proportion to its size, and a load on out is met by c0o's pole. The row
  stays open for the same redesign of the OTA's compensation and the flip switches as the transfer
  loop.
- Start-up at ss_cold. In the channel the OTA rested with bn at 0.14 V, fr at 0 V and 76 uA from the
  supply, and the conversion read 0. The cascode xmb1c of the PMOS reference had its gate on bn, and
  bn took its current from xmp2, a mirror of that same reference, so both could stay off. xmp2 now
  mirrors bp (0.5/1 um against the 0.4/1 um diode, 2.2 uA as before), whose branch hangs on ib alone.
  The startup bench powers the OTA up from the bias block and prints its supply current at 2 us
  against 20 us (row ota_start_up): 15.4 uA at 20 us and 11 % apart before the change, 177.9 uA and
  0 % after, at ss_cold on the schematic (`signoff sim signoff/kahcds.toml startup --corner ss_cold
  --schematic`). The boundary conversion at ss_cold then read 1029, 0.31 LSB off (`signoff sim
  signoff/kahcds.toml channel --corner ss_cold`, drawn core extracted, before the OTA's settling
  changes).
- Gain at the ends of the swing. The row is met at tt, ss_cold and ff_cold and missed at the hot
  corners, 62.3 dB at ss_hot (0.30 and 0.80 V) and 63.5 dB at ff_hot (0.30 V). At 0.30 V the sink
  and the NMOS cascode share 0.30 V, and at 85 C both sit near their vdsat, so the fold side's
  output resistance (1.8 Mohm at ss_hot against 10 Mohm on the PMOS side) sets the gain. At 0.80 V
  on 1.08 V the mirror keeps 0.16 V and the PMOS cascode 0.11 V. Records, ota_loop on the schematic:
  - 24 um NMOS cascodes, 24/0.3 um PMOS cascode: 64.8 (tt), 64.2 (ss_cold), 54.0 (ss_hot), 60.6 dB
    (ff_hot).
  - NMOS cascodes of 32/0.4 um: tt 67.3 dB at 0.30 V, 3 degrees less at ss_cold.
  - A booster on the PMOS cascode alone lifts the middle of the range, not 0.80 V at ss_hot.
  - The design above (48 um NMOS cascodes, PMOS booster evened, 48/0.2 um PMOS cascode, booster
    loads 0.7/1.4 um): 67.1, 67.4, 62.3, 63.5 dB.
  - NMOS cascodes of 64 um: about 1 dB more at 0.30 V, but ss_hot settles in 15.5 ns.
  - Sinks, their diode and every `ib` mirror at L = 2 um with the same currents: 64.2 dB at ss_hot
    and 64.4 dB at ff_hot, but 58.3 degrees at ss_cold.
  - Sinks 1.5 times wider, with the diode and mirrors scaled to keep the currents: 0.7 to 1.3 dB
    less at 0.30 V.
  - Fold reference lower (xmfx 0.5/2 um): 56.0 dB at ss_hot, the sinks leave saturation. Higher
    (xmfx 1.2 um): 61.1 dB at ss_hot at 0.30 V.
  - Booster pairs at 4/1 um: 0.7 dB more at ss_hot and 61.2 degrees at ss_cold. Loads of 0.5/2 um:
    0.6 to 1.8 dB less at 0.30 V at ss_hot.
  - PMOS cascode diode xmbp at 0.3 um: 50.8 dB at 0.80 V at ss_hot. At 0.6 um: 51.4 degrees at
    ss_cold, the mirror then runs in triode and its pole drops.
  - Mirror devices of 64 um with the PMOS cascode at 48/0.3 um: 63.8 dB at 0.80 V at ss_hot with
    the 32 um booster loads below. With the first cut's PMOS booster the step settled in 26 ns at tt.
  - Extracted core as now (final_loop): 61.5 dB at ss_hot (0.80 V) and 64.2 dB at ff_hot
    (0.30 V). The 0.2 um mirror costs about 0.9 dB at 0.80 V at ss_hot (ota_loop deck with sizes
    edited), traded for 2.3 degrees at ss_cold.
- OTA offset in the flip. The flip gives 2 u0 - u + 4 Vos. The PMOS booster leaves `pb` 6 to 17 mV
  below `pa` (13 to 32 mV in the first cut), and the systematic offset of 0.4 to 1.3 mV (0.7 to
  2.2 mV before) follows that difference. Booster loads and follower of 32 um brought `pb` within
  2 to 10 mV, but their gates put a slow pole on the booster's diode node and tt settled in
  15.2 ns. Loads of 8/0.3 um with 64 um mirror devices made the booster's loop ring, 47 ns at tt.
  Driving both PMOS cascodes from the booster against a replica reference halved the offset but
  cost 8 to 20 dB of gain, because the mirror side then moves with the output.
- Flip error. The row is met at ff_cold and ff_hot and missed at tt (1.65 %), ss_cold (3.76 %)
  and ss_hot (1.14 %). At w = -91 mV the row allows +-0.46 mV for offset and gain error
  together, and the flip offset spreads from -0.9 to 3.6 mV over the corners, so no size of the
  dummy c1d centres it. tt needs the offset at least 1.05 mV lower, ff_cold no more than 0.74 mV
  lower. Its largest part is four OTA offsets at ss_cold. Records, ota_step on the schematic:
  - First cut: 2.03, 6.15, 2.63, -0.13, -1.00 % (tt, ss_cold, ss_hot, ff_cold, ff_hot).
  - c0 opening 0.4 ns before c0o: -1.97 % at tt, 3.07 % at ss_cold.
  - PMOS booster evened and c0o's PMOS at 2 um: 1.06, 3.29, 0.66, -0.39, -1.07 %.
  - Then c1t in two fingers (kept): 1.65, 3.76, 1.14, 0.31, -0.36 %. The narrower fingers move the
    flip offset by 0.5 to 0.7 mV.
- Flip gain error. The row is met at tt (0.45 %), ss_cold and ss_hot and missed at ff_cold (0.53 %)
  and ff_hot (0.61 %). What remains is the top plate's parasitic, the junctions and overlaps of
  c0o, c1t and cu, and the channel charge of c0o, which follows u and grows with the supply. At
  0.55 V at ss_cold the NMOS of c0o passes 51 uS per um of width and the PMOS 4, so the NMOS cannot
  shrink. Records, ota_step and ota_loop on the schematic:
  - c0o at N 3/0.3, P 3/0.13 um: 0.70, 0.12, 0.49, 0.82, 0.91 %.
  - c0 opening 0.4 ns before c0o (an early output), so that f_b floats when c0o opens: 0.78 % at tt
    and 0.50 % at ss_cold, and the flip offset at tt moved from 1.21 to -2.50 mV. The charge of c0o
    is not the larger part, and the order stays as it was.
  - Every top-plate switch in two fingers with f_t on the inner drain: 0.55 % at tt against 0.68 %
    with the same OTA, but 61.9 degrees at ss_cold against 64.7, because the 1.5 um fingers of
    c0o's NMOS have a higher threshold.
  - c0o's PMOS at 2/0.13 um in two fingers (kept): 0.49, -0.06, 0.31, 0.58, 0.66 %. At out = 0.80 V
    at ss_cold, where the NMOS is off, the loop keeps 70.1 degrees (74.8 before). At 1 um it keeps
    60.1.
  - Then c1t in two fingers with f_t on the inner drain (kept): 0.45, -0.10, 0.27, 0.53, 0.61 %.
  - c0o's NMOS at 2/0.3 um: 56.4 degrees at ss_cold. At 3/0.2 um 55.0, at 3/0.15 um 40.7 and at
    4/0.2 um 61.4 degrees. Short NMOS in this kit have the higher threshold.
- Flip error on the extracted core. It is -2.7 to -5.7 % over the corners (final_step), with a flip
  offset of -2.6 to -5.4 mV, and was -4.76 % at ss_hot before the OTA changes above. It is open.
- Flip offset. c0 and y0e open onto vg at the flip and y1e opens onto vg 60 ns later, about 9 mV at
  tt before the dummy c1d. The remainder spreads from -0.9 to 3.6 mV over the corners.
- Cy precharge. With yu at 2/4 um and y0e at 2 um, y_l was 16 mV short of u0 at ss_hot when yu
  opened, and the flip missed by -29 %.
- Booster mirror pole. NMOS loads of 1/2 um put the booster's own mirror pole at 230 MHz, and the
  step rang at that frequency until 16 ns. The loads are 0.7/1.4 um, the area of 1/1 um.
- Booster speed. A booster unity gain near the loop's (4 uA into a 32/0.4 um cascode) cost 16 degrees.
- Open-loop operating point. With an unlimited servo, the operating point at 0.80 V settled at ff_hot
  with vgo 0.4 V below ground and the tail collapsed. The servo is limited to vcm +- 0.1 V.
- Settling. The step rings near 250 MHz after the slew at every corner, with or without the
  NMOS boosters. On the schematic of the earlier OTA a booster doublet left a 0.3 mV tail at
  ss_hot that decayed with about 2.5 ns, so the settling lay between 12.0 and 15.1 ns. A 256 um
  input pair moved ss_hot to 13.8 ns but ff_hot to 16.4 ns. Cutting the PMOS booster's follower
  to 3.6 uA, to save current, made the step ring at ff_hot until 15.7 ns.
- Settling and phase margin on the extracted core. Both locked rows were missed once the OTA was
  drawn: 20.29 ns at ss_hot and 58.5 degrees at ss_cold (ota_step and ota_loop on the extracted
  core as committed before the records below). In the waveform the ring had died by 114 ns, but
  `fr` had been pulled 6 mV by the booster tails and came back over 20 ns, the fold nodes with it,
  and `pb` and `gp` rang slowly against `pa`, which left a bump of 0.2 to 0.3 % that peaked 17 ns
  after the edge. Records, ss_hot for settling and ss_cold for margin, extracted core:
  - Cascodes xmca, xmcb, xm9 and xm10 without end dummies (the extractor counted about 33 um² of
    diffusion once more on each fold node, see Integrator core layout, under Failures met):
    20.11 ns, 60.0 degrees. The same for the input pair (tail) changed nothing, and its dummies
    stay.
  - The following were tried on a copy of that extracted deck with device sizes edited, 150 ns
    of the step: PMOS booster loads at 10/0.3 um 18.31 ns, booster pair at 2/1 um 20.07 ns, 1 pF
    on `fr` 18.81 ns, 30 fF more on `po` 21.26 ns, the three together 14.86 ns, those with the
    booster tail doubled to 8 uA 15.29 ns, with 0.3 pF on `fr` 14.71 ns.
  - Drawn: booster pair 2/1 um, loads 10/0.3 um, `xcf` on `fr`: 14.81 ns, 59.3 degrees. The faster
    booster cost 0.7 degrees.
  - On the ota_loop deck at ss_cold with sizes edited: mirror at 32/0.2 um 61.7 degrees and
    0.2 dB less at 0.30 V, at 24/0.2 um 61.4, NMOS cascodes at 48/0.2 um 60.2 (and 62.5 dB at
    0.30 V with the shorter mirror). Loads back at 16/0.5 um added 0.4 degrees.
  - Drawn with the 0.2 um mirror: 14.32 ns at ss_hot, 13.78 ns at ff_hot, 61.7 degrees.
  - On the step deck at ss_hot: loads at 13/0.4 um 13.88 ns, back at 16/0.5 um 13.31 ns, and the
    booster pair back at 4/2 um with them 17.21 ns. The smaller pair alone is what the booster
    needed, so the loads stay at 16/0.5 um (0.9 dB more at 0.80 V at ss_hot than 10/0.3 um).
  - Drawn as now: the Results table, 15.30 ns at ss_cold at worst and 62.1 degrees at ss_cold.
    The ss_cold step still carries a 0.6 % bump at 111 ns from the lower margin.
  Across 8 mismatch samples at tt (`--samples 8`, run final_step_mismatch, extracted core) the
  settling spreads over 14.05 to 15.67 ns, the flip gain error over 0.11 to 0.13 % and the OTA
  offset over -1.7 to 3.7 mV (sigma 2.2 mV against 1.8 mV on the earlier schematic). The
  smaller booster pair and the shorter mirror are the likely cause.
  The ota_loop deck at ss_cold with a .noise added gives 593 uV of output noise up to 10 GHz for
  the present OTA and 617 uV for the earlier booster and mirror without `xcf`, so the OTA's
  sampled noise did not grow.
- The signal-half loop (c1 and c1t closed) is not a bench. With c1t at 1 um it had 56.5 degrees at
  ss_cold. At 2 um in two fingers it has 63.4 degrees at ss_cold (64.5 in one finger) in a copy of
  ota_loop with c1 closed and c0 and c0o open.
