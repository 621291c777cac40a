Design review of the channel plan
=================================

The plan of the channel was reviewed before any circuit existed. The reviewers worked concrete cases
through it by hand and reported only faults they could show. The first review (A1 to C5) was folded into
the plan before design started. A second reading of the corrected plan found five more cases (D1 to D5),
which were checked against the circuits and logic of the first transistor channel. Building that
channel showed one more (E1), building the model and the calibration showed four (H1 to H4), and the
loop bench by two injections one (J1), and the span bench against ALIGN's own steps one (J2).

Severity is serious where the case breaks a limit of the specification, and minor otherwise. "Covered by"
names the bench, row or test that shows the case, or the pending row under which it waits for its part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A1
     - serious
     - At ss, 1.08 V, -20 C a minimum-length switch at 0.55 V has 0.53 V of gate drive against a
       threshold near 0.65 V, so the transfer phase cannot move charge.
     - The virtual ground sits at VCM = 0.35 V behind a PMOS-input OTA, with NMOS switches on it.
       u0 = 0.55 V comes from resetting Cf to VU0. Mid-rail switches are transmission gates.
     - ota_step and slots at ss_cold (both run by signoff at every corner; ota_step misses at ss
       and is pending)
   * - A2, B2, C1
     - serious
     - One noisy comparator read per trim bit and a truncating search leave 14 to 22 % of
       calibrations beyond the span limit.
     - Each bit is decided on the mean of 16 count differences B - A, and the result is rounded
       to the nearer code.
     - the sequencer bench (the RTL's search against the model's, trims within one code of
       best_trim over 20 mismatch draws with noise); model.span_error_pct
   * - C2
     - serious
     - Calibrating the ramp's total drop leaves its start pedestal as a span error.
     - The count difference B - A is blind to the pedestal. On transistors the span bench compares
       slopes, which carry no pedestal either.
     - span.error_pct at every corner
   * - A3
     - serious
     - Charge landing after the last ALIGN decision lifts residues just below zero above the
       ramp's start, so a band of codes collapses at every coarse boundary.
     - A Cx step of about 2 counts follows ALIGN, and the ramp runs 132 counts.
     - channel_tt (boundary_above and boundary_below), slots (ramp counts needed)
   * - A4, B4
     - serious
     - The auto-zero leaves w on the threshold, so the first decision is a coin toss that the
       flip's gain error turns into a 1.3 LSB toggle.
     - The same Cx step follows the auto-zero. Cf's top plate moves to the virtual ground at the
       flip.
     - ota_step.flip_error_pct (printed); the model carries the flip's gain error in every conversion
       and in its noise against cycle count (model bench), and no test isolates the toggle
   * - A5
     - serious
     - One input capacitor kicks the 2 pF column by 56 mV and 14 mV remain at its sampling
       instant, a gain loss that a reference taken at the same instants cannot see.
     - Two input capacitors take turns, each a full cycle on the column, and the main rows
       compare the code with the settled pixel swing.
     - channel and channel_tt (code against the settled swing)
   * - B1
     - serious
     - The first cycle after the flip used the decision taken before it, so the top codes were
       lost for a reset level 10 mV low.
     - The comparator decides again after the flip, before the first transfer of the signal half.
     - channel_tt top_low_reset
   * - B3
     - serious
     - Reset levels spread about 35 mV, wider than the window the first plan converted exactly.
     - ALIGN takes two decisions (up or down, then down), and the window is set at 30 mV.
     - channel_tt with the reset level 30 mV off in both directions
   * - B5
     - minor
     - 40 MHz integration needs 230 MHz of OTA bandwidth and a faster clock.
     - Later work with a 200 MHz master clock.
     - convert_40mhz (stretch, pending)
   * - C3
     - serious
     - Flops at 100 MHz and wide mid-rail switch drivers push the channel past 400 uW.
     - The code counter and the comparator's RAMP clock are gated, and run at 100 MHz only when
       they count.
     - channel.power_uw at tt; the sequencer's power from the stock flow's report (flow bench), far
       above the logic's share and pending as logic_power
   * - C4
     - serious
     - The OTA's sampled noise and its hold noise in RAMP were left out of the budget.
     - The budget carries both, and the preamplifier's bandwidth is limited.
     - noise.input_uv, pending
   * - C5
     - serious
     - Integrator leak at 66 dB of gain adds up to 0.2 LSB of DNL at the boundaries.
     - DC gain of 72 dB over the residue range.
     - row ota_dc_gain (pending at the hot corners); model.dnl_lsb at every corner, with the
       measured gain in the model

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - Cf holds VU0 - VCM as well as w, so swapping its plates inverts the output about VCM and
       asks for 2 VCM - u, 0.4 V below u0 - w and below the OTA's swing.
     - Cy = 2 Cf, precharged between VU0 and VCM, is put on the virtual ground at the flip and its
       far plate moved from VU0 to VCM, which adds exactly 2 Cf (VU0 - VCM).
     - row flip_error (ota_step, pending at three corners); slots (flip settling); every channel
       conversion
   * - D2
     - serious
     - Cr moved its right plate only when a decision asked for charge, so each delivery carried
       OTA offset and switch charge of one sign and ALIGN's up and down steps differed by twice
       that, leaving missing codes.
     - Cr's right plate switches in every transfer phase, idle ALIGN steps included. Only its left
       plate follows the decision.
     - channel_tt boundary pair; the model's flip offset, comparator trip and ramp pedestal from
       the block benches; D_off
   * - D3
     - serious
     - The flip turns the OTA offset into 2 Vos at the residue, and the comparator's latch offset
       adds to it, so dark inputs clip at code 0.
     - A start-up offset measurement without the transfer pulse, subtracted from D before
       saturation, belongs to the calibration logic.
     - the sequencer bench (D_off against the model's, and a known flip offset removed); the
       channel benches subtract the D_off that the model's calibration reaches
   * - D4
     - serious
     - Comparator offset clips the calibration counts A and B at the ends of a 132-count ramp and
       biases the trim toward a wrong slope.
     - Calibration takes about 10 counts of fixed charge before both A and B, and the ramp and
       counter run to about 180 counts in calibration.
     - the sequencer bench (calibration conversions of 5 Cx steps and a 180-count ramp, checked
       against the model's search pair by pair)
   * - D5
     - serious
     - A higher trim code makes the ramp faster and B - A smaller, so a search that keeps a bit
       while the mean is at most 128 walks to the wrong end of the range.
     - The search keeps a bit while the mean of B - A is at least 128.
     - the sequencer bench, and the planted fault that keeps a bit only above 2048 (caught); the
       ramp bench shows the slope rising with the code

Found in the first transistor channel
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - serious
     - The floating diffusion follows the column through the source follower's Cgs, so the column's
       time constant is 2 pF over a fraction of gm. With a 5 um follower on 1.6 fF it was 17 ns and
       20 ns under the input capacitors' kicks, not the 13 ns the schedule assumes. At tt the column
       had not settled at the end of RESET and TRANSFER, and the kicks left the sampled levels 9 mV
       low, so codes came out 20 to 60 LSB off the swing.
     - The bench pixel's follower is 20 um wide, which brings the column to 12 ns, and the transfer
       pulse ends 70 ns before the end of TRANSFER instead of 50 ns. A real pixel with 1.6 fF is
       slower, so the column's settling stays open for the architecture.
     - channel_tt and channel at tt; slots (column settling); pending row column_settling

Review of the first transistor channel
--------------------------------------

The first channel was read as netlists and waveforms (the OTA step at ss_cold and the six channel_tt
conversions at tt). The code and DNL figures of the cases come from an ideal-loop calculation of the
conversion with the named error added.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The OTA's DC gain of 48 to 53 dB leaks 0.5/A of w each cycle, worth 0.49 LSB of DNL at
       50 dB and codes up to 8 LSB low near full scale. At tt the conversions read 4 to 9 LSB low.
     - Gain-boosted NMOS cascodes, 66 dB at the least over an output of 0.30 to 0.80 V.
     - row ota_dc_gain (ota_loop at every corner, at the output's worst level); model.dnl_lsb at
       every corner
   * - F2
     - serious
     - The OTA step at ss_cold has a 0.2 mV tail with a 5 ns time constant and settles in 21 ns,
       because the folding sinks carry less than the tail and the output branches run at 21 uA.
     - Sinks above the tail at every corner, output branches near the input devices' current and
       the mirror pole well above the loop's unity-gain frequency.
     - rows ota_settling, ota_phase_margin and ota_reset_phase_margin at every corner, and
       ota_settling_drawn on the extracted core
   * - F3
     - serious
     - The flip error is -2.3 % at ss_cold and +3.4 % at ff_hot, and it moves codes by up to
       7.5 LSB with the reset misplacement. The one figure also holds the flip's injected charge.
     - Flip gain within 0.5 %, measured from two flips at different w, so that gain and offset are
       separate figures.
     - rows flip_error, flip_gain_error and flip_gain_error_mismatch (ota_step); the offset is
       printed for the model
   * - F4
     - serious
     - The ramp's DAC reference needs 18.7 us from power-up, so every conversion simulated 25 us
       of power-up, 89 % of the channel benches' time.
     - A cascode bias from a stronger branch. The channel benches power up for 2 us.
     - row ramp_start_up (startup deck at every corner); run times in the run notes
   * - F5
     - serious
     - convert misses at four corners, from the leak of F1 and an offset of 3 to 5 LSB.
     - F1 and F3 first, then D_off from the start-up offset measurement.
     - row convert at every corner, with the model's D_off subtracted
   * - F6
     - serious
     - The boundary pair of channel_tt read 1011 and 1017 and crossed no coarse boundary, because
       it was aimed by the settled swing alone.
     - A first conversion gives the channel's offset and the column's swing, and the cases are
       aimed with both. The convert case must read a fine count of 2 to 10 and the pair's coarse
       counts must differ, or the bench aims once more and then fails.
     - channel and channel_tt aim each case with the model and print its raw code and fine count
   * - F7
     - minor
     - The bench pixel's 20 um follower is far from a real pixel. A 1 um follower on 1.6 fF gives the
       column 25 to 30 ns, and the input capacitors' kicks then cost a gain error.
     - The sampling bench measures the input gain error at every corner and against the follower
       width at tt, and the datasheet states the source requirement.
     - row input_gain (sampling, reported); pending row column_settling

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - serious
     - A trim search that ends at t* and rounds between t* and t* - 1 picks a code a whole step fast
       whenever t* ends in binary 00 or 11.
     - The last dropped trial is always t* + 1. Both means are kept and the code nearer 128 wins,
       on 64 pairs.
     - the sequencer bench, with searches whose t* ends in 00 and in 11
   * - G2
     - serious
     - A trim law built from slopes at codes 0, 64 and 127 puts the model's code 32 1.2 steps off
       the transistors' for a DAC within the half-step rule.
     - The slope at code 0 and at each single bit, and the law built from the bit weights.
     - rows ramp_trim_bits and ramp_trim_monotonic (ramp, across mismatch); the model bench builds
       the law from eight ramps (code 0 and each bit)
   * - G3
     - serious
     - Cy precharged from VU0 makes the flip invert about VU0, so the Cf reset noise appears twice
       at the residue, and Cy's own kT/C was not in the estimate.
     - Cy is charged from the integrator output after the Cf reset opens and before the auto-zero
       ends. The estimate adds Cy's kT/C, the flip and the two ALIGN steps.
     - row noise (terms cy_precharge, flip, align_cr and align_ota); rows flip_error and
       flip_gain_error
   * - G4
     - minor
     - A start-up path that lets go at a threshold leaves the weak reference to finish alone.
     - A cascode bias from a stronger branch, always on.
     - row ramp_start_up
   * - G5
     - minor
     - The sampling slots cannot meet the 0.25 LSB rule, since what the column leaves at each
       sampling instant is a gain.
     - The slots bench keeps its slot list, and the input gain is a figure of its own.
     - row input_gain (sampling)

Found with the model and the calibration
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - serious
     - The reference step read at the end of phi2 was 126.67 mV at tt, 1.2 % above the 125.17 mV
       that one decision moves u in phi1, where the comparator and the ramp read it. A trim set
       from it is about four steps off.
     - The block deck reads an idle and a subtracting Cr transfer in phi1 and takes their
       difference, which is what B - A measures.
     - span.error_pct at every corner on the model's trim; model.span_error_pct
   * - H2
     - minor
     - Without noise B - A is the same whole count in every pair, so the search resolves only
       about 2.5 trim steps and a noise-free channel ends two codes above its best trim.
     - None yet. The search relies on the comparator's own noise to dither B - A (0.27 mV at u at
       tt from the block benches); a quieter comparator would need a dither of its own.
     - the sequencer bench's mismatch draws (with noise); the model's tests
   * - H3
     - serious
     - With the model's D_off subtracted the boundary conversion at tt reads 8.6 LSB below its
       settled swing. The transistors' raw codes lie within 0.9 LSB of the swing near both ends
       and 3.6 to 4.9 LSB below it near mid-scale, while the model, with its input gain of 0.9917
       and D_off of 4, agrees near mid-scale and misses by 4 and 14 LSB near the ends.
     - None yet. The short sampling run behind the input gain, the flip offset and the ramp's
       pedestal are the suspects.
     - rows convert and model_agreement (pending); channel_tt prints model_error_lsb
   * - H4
     - serious
     - The sequencer with its calibration takes 1807 cells, and the stock flow reports 766 uW at
       the slow corner at its default activity, against 100 uW for the logic.
     - None yet. The calibration registers and the code register are clock-gated; the slot
       counter and the control word still run at 100 MHz in every conversion.
     - the flow bench's power figures; pending row logic_power


Found with the loop gain by two injections and ALIGN's steps
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - J1
     - serious
     - By two injections with the comparator on out, the transfer loop keeps 39.7 degrees at
       ss_cold in mid-range, where c0o passes about 10 kOhm.
     - None yet. Attempts are in the integrator note.
     - rows ota_phase_margin, ota_settling and slot_settling (pending)
   * - J2
     - serious
     - At ss_cold the reference step, read 19 ns after each switch while the hold loop rang, came
       out 0.74 % large, and the model's trim left the span 1.2 % off ALIGN's steps.
     - Levels are read 69 ns after each switch.
     - span.error_pct; row ota_hold_phase_margin (pending)
   * - J3
     - serious
     - With Cf alone on vg (feedback factor near 0.77) the hold loop keeps 12.7 degrees at ss_cold
       and at most 35.5 at the other corners.
     - None yet. Attempts are in the integrator note.
     - row ota_hold_phase_margin (pending)
