# Run times

These come from the clean-clone run of .ci/run on 8 cores, with the drawn core extracted in every
bench. The whole run took 67 minutes. The integrator configuration (DRC, LVS, extraction, ota_step
at five corners and the layout fault) took about 7 minutes, and the channel configuration's spec
check 3723 s (62 minutes). In the channel configuration signoff keeps about eight simulations
running at once, and the channel benches start several ngspice runs of their own, so the times
below include waiting for a core.

| Bench | Time at each corner |
|---|---|
| ota_step on the extracted core | about 5 min (2 to 3 min alone) |
| ota_loop, ota_reset, comparator, colsrc, startup | under 1 min |
| noise | about 2 min |
| span | about 4 min |
| slots | about 6 min |
| one channel conversion (3 us of power-up, then 3 us) | 12 to 30 min |
| channel (trim search, aim conversion, boundary conversion) | about 60 min |
| channel_tt (trim search, aim conversion, six conversions) | about 60 min |

The two conversions in a row of the channel benches set the length of that run.

## One conversion at tt

We timed single conversions at tt with the drawn core extracted, the other blocks as schematics
and trim 64. A1 and B1 are the aim and boundary conversions of `signoff sim signoff/kahcds.toml
channel --corner tt` before the changes below. A2, A3 and B2 rerun their decks with the same
charges (6.548 fC and 6.690 fC). Each is one ngspice run on one thread, on a machine shared with
other runs (load average 5 to 12), so the times hold to about 10 %. A1 and A2 ran side by side.

| Run | Netlist | Power-up | Solver | Time (s) | Points accepted / rejected | Matrix load (s) | Factor (s) | Code | Swing (mV) |
|---|---|---|---|---|---|---|---|---|---|
| A1 | as extracted | 3 us | Sparse | 1320 | 26778 / 7024 | 1165 | 90 | 1008 | 247.248 |
| A2 | fingers merged | 3 us | Sparse | 1005 | 26757 / 6988 | 888 | 65 | 1007 | 247.038 |
| A3 | fingers merged | 2 us | KLU | 965 | 26607 / 6994 | 879 | 34 | 1006 | 246.941 |
| B1 | as extracted | 3 us | Sparse | 851 | 18488 / 3869 | 746 | 60 | 1030 | 252.248 |
| B2 | fingers merged | 2 us | KLU | 770 | 18501 / 3862 | 687 | 25 | 1030 | 252.244 |

The conversion decks now run as in A3 and B2, which saves 27 % against A1. B2 ran while the machine
was busier than during B1, so its gain reads smaller.

- Evaluating the transistors takes 88 to 91 % of the time. The extraction lists each finger as a
  device of its own (225 in the OTA, 66 in the integrator network). Fingers that share every net
  and every parameter are merged into one device with m, which PSP scales exactly, leaving 50 and
  40. The drivers' 300 transistors are now the largest group.
- KLU halves the factor time of Sparse 1.3, which ngspice picks by default here.
- Time points fall where the channel switches. In A2 the 3 us of power-up took 813 of 26757 points
  (3 %), the two integration slots 38 % and the RAMP slot 47 %, at 9.5 points per ns while the
  comparator fires every period. After the trip the slot drops to 2.7 per ns (B1), so a
  conversion that trips early costs about two thirds of one that trips late. Shortening the
  power-up to 2 us saved 150 points (A2 against A3).
- Every waveform of A2 and A3 agrees within a few microvolts up to the pixel's transfer pulse, so the
  blocks have settled when the conversion starts 2.2 us after power-up. The bench pixel's transfer
  then leaves the settled column 0.1 to 0.2 mV apart between runs that differ only in their time
  steps (A1 to A2 0.21 mV, 0.86 LSB), and the code follows the column. From A2 to A3 the residue at
  the start of RAMP moved 0.48 mV (0.49 ramp counts) for 0.40 LSB of swing, so the channel's own
  response moved 0.09 LSB. B1 and B2 read the same code with swings 4 uV apart, and the power from
  their supply charges is 379.78 uW in both.

## Channel benches at tt

C1 is `signoff sim signoff/kahcds.toml channel --corner tt` before the changes above, and T2 is
`signoff sim signoff/kahcds.toml channel_tt --corner tt` after them, both with the drawn core
extracted. T2 ran with KAHCDS_WORKERS=2, so it kept two ngspice runs going where it keeps six in
CI. The load average was 4 to 6 during T2's cases.

| Run | Pixel and trim search | Aim conversion | Cases | Whole bench |
|---|---|---|---|---|
| C1, channel | 2.5 min | 22.0 min (A1, code 1008) | boundary 14.2 min (B1, code 1030) | 38.8 min |
| T2, channel_tt | 2.5 min | 15.8 min (code 1006) | six, two at a time, 10.4 to 16.6 min each, 42 min in all | 60.8 min |

T2's aim conversion had A1's charge and read A3's code. Its boundary pair read 1031 and 1019
(coarse counts 8 and 7) with no second aim, and code_error_lsb was 5.39. The bench took 97 minutes
of CPU. The channel bench after the changes was not run whole, and its parts (A3 and B2) add up to
about 31 minutes at tt. CI has not been rerun with these changes.
