# Comparator

## Design

Each input reaches the preamplifier through Cc = 300 fF (cap_cmim 14 x 14 um, top plate on the
gate side). The preamplifier is an NMOS pair (8/1 um, weak inversion) with rppd loads of about
57 kOhm and a 10 uA tail mirrored at twice the 5 uA that enters `ib`. A cap_cmim of about 40 fF
on each output, with the latch's input gates, puts the output pole near 50 MHz by hand estimate.
The loads hold the output common mode near 0.9 V at tt, so the auto-zero switches are single PMOS
devices (1/0.4 um).

While `az` is high each gate is shorted to its own drain, and the pair sits in unity gain. Each
Cc then stores its input level minus the preamplifier's operating point and offset. The offset
left after auto-zero is the preamplifier's own divided by one plus its gain.

A StrongARM latch reads the preamplifier outputs. It evaluates while `clk` is high and
precharges its outputs and both inner nodes while `clk` is low. Two equal inverters buffer the latch
outputs into a NOR SR latch, which holds `q` and `qb` while `clk` is low.

| Port | Direction | Meaning |
|---|---|---|
| inp | in | integrator output u (0.30 to 0.80 V) |
| inn | in | ramp output |
| clk | in | high: evaluate, low: reset; q and qb change only after a rising edge |
| az | in | high: auto-zero |
| q, qb | out | q = 1 when (u - u0) - (ramp - VRAMP) >= 0 |
| ib | in | 5 uA flowing into the port, to vss through an internal NMOS diode |
| vdd, vss | supply | |

Here u0 and VRAMP are the levels on `inp` and `inn` at the falling edge of `az`. A difference of
exactly zero decides at random.

## Use in the channel

- Release `az` while `clk` is low, well after a falling edge of `clk`. The latch kicks the
  preamplifier outputs by about 90 mV of common mode at every clock edge, and Cc stores whatever
  is present when `az` falls. The bench releases `az` 20 ns after a falling edge and 10 ns before
  the next rising edge. We did not try other spacings.
- Step u at least 20 ns before the rising edge. This spacing is what the bench tests, including
  recovery from +-250 mV steps.
- In RAMP the clock is 100 MHz at 50 % duty. The decision reaches `q` 0.5 ns after the rising
  edge at tt and 0.9 ns at ss_cold, against the 4 ns that is allowed.
- Input capacitance at 1 MHz is about 294 fF while `az` is high and 37 fF while it is low (inp
  driven alone, inn at AC ground). Both are from a scratch `.ac` run at tt.
- The current at tt is 20.5 uA with the 100 MHz clock and 18.3 uA with the 25 MHz integration
  clock. Both include the 5 uA that enters `ib`. The budget is about 20 uA.

## Bench

`benches/comparator.sp` drives `inp` through 1 kOhm with 0.5 pF on the node. It drives `inn`
from a 2 pF node, which is held at 0.85 V through 1 kOhm (a bench switch) and is then discharged by
0.2 uA. The clock and `az` come through two kit inverters each. The figures are:

- `pm_deg`: phase margin of the differential auto-zero loop. A second instance has its own
  switches open, and bench replicas of the switches (same size) close the loop through a probe on
  each side, driven in antiphase. Tian's voltage and current injections are combined. The replica
  must follow any change to the size of the cell's auto-zero switches.
- `errors`: wrong values of `q` 4 ns after each rising edge and again just before the next edge,
  over 15 decisions at -2, +1, -1, +0.5, -0.5, +250, -0.5, -250, +0.5, -1, +1, -0.5, +0.5, -2 and
  +2 mV at u.
- `delay_ns`: rising edge of `clk` to `q` (or `qb`) at half supply, for the +1 mV and -1 mV
  decisions. The worse of the two is printed.
- `trip_mv`: the midpoint of the input differences at the last edge that read 0 and the first edge
  that read 1 during the ramp. Its resolution is the 1 mV step between edges.
- `preamp_zero_mv`: the input difference at which the preamplifier output, read just before each
  edge, crosses zero. It is interpolated between edges.
- `current_ua`: average `vdd` current with the 100 MHz clock, including the bias current.

## Results

Schematic, `signoff sim signoff/kahcds.toml comparator --corner CORNER`, final circuit.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pm_deg | 94.6 | 91.2 | 95.5 | 93.7 | 97.9 |
| loop_gain_dc | 4.98 | 5.76 | 4.40 | 5.53 | 4.18 |
| unity_mhz | 38.3 | 35.5 | 25.5 | 54.3 | 38.9 |
| errors | 0 | 0 | 0 | 0 | 0 |
| delay_ns | 0.46 | 0.88 | 0.81 | 0.29 | 0.32 |
| trip_mv | 0.34 | 0.35 | 0.37 | 0.30 | 0.32 |
| preamp_zero_mv | 0.24 | 0.27 | 0.28 | 0.21 | 0.14 |
| current_ua | 20.5 | 18.2 | 18.9 | 22.3 | 22.9 |
| current_int_ua | 18.3 | 16.5 | 17.1 | 19.6 | 20.0 |

Each corner takes about 35 to 40 s of wall time (34 s at tt).

Output noise of the preamplifier from a scratch `.noise` run at tt (1 kHz to 10 GHz, `az` low,
operating point held by 1 GOhm noiseless resistors) is 0.77 mV rms differential. With a gain of
4.03 from u, this is 190 uV rms at u, against 200 uV in the noise budget. The figure includes 1/f
noise down to 1 kHz, which auto-zero partly removes. We have not checked whether the kit's rppd
contributes its thermal noise in `.noise`. A hand estimate with that noise included agrees with the
total.

In a scratch transient at tt, the latch's kick reached 0.77 mV peak on `inp` and 0.24 mV on `inn`
while it was held. Under 20 uV of either remained 19 ns after the edge.

## Open problem: latch offset

The latch offset divided by the preamplifier gain is not small against 1 mV at u. We ran six
mismatch samples of the bench at tt on the final circuit, outside signoff, with mos_tt_mismatch and
ngspice seeds 1 to 6. The following figures are from the schematic.

| Seed | errors | trip_mv | preamp_zero_mv |
|---|---|---|---|
| 1 | 10 | 1.31 | 0.50 |
| 2 | 6 | 1.33 | -0.04 |
| 3 | 6 | -0.64 | 1.07 |
| 4 | 12 | 3.28 | -0.55 |
| 5 | 14 | -1.63 | 0.42 |
| 6 | 14 | -3.59 | -0.02 |

The preamplifier's residue after auto-zero stays within about 1 mV. The trip moves by about 2 mV
rms at u, which puts the latch offset near 8 mV rms at its input. Larger latch devices did not
help enough. A 4/0.5 um input pair with 1.5/0.2 um regeneration devices gave a similar spread
(trip -2.7 to +2.2 mV over the same seeds). A 6/1 um pair without the output capacitors made the
kickback worse, so at tt it shifted the trip by 10 mV and gave 8 errors. We have not found the
dominant term. Possible fixes are more preamplifier gain, storing the latch offset during auto-zero
as well, or a trim.

### Through signoff

The comparator_trip row reports trip_mv across eight mismatch samples at tt with signoff's fixed
seeds (`signoff sim signoff/kahcds.toml comparator --corner tt --samples 8`, schematic). The ramp
test now runs 68 edges instead of 38, because one sample tripped more than 8 mV late and the bench
printed its 99 mV marker for a trip not found.

| Sample | errors | trip_mv | preamp_zero_mv |
|---|---|---|---|
| nominal | 0 | 0.34 | 0.24 |
| 1 | 12 | 9.17 | 0.53 |
| 2 | 14 | -1.63 | -0.40 |
| 3 | 14 | -6.54 | 0.27 |
| 4 | 0 | 0.34 | 0.30 |
| 5 | 12 | 4.27 | 0.15 |
| 6 | 14 | -4.57 | 0.28 |
| 7 | 12 | 4.26 | -0.33 |
| 8 | 14 | -1.62 | -0.22 |

The spread is wider than in the six runs above, 5.2 mV rms at u, and seven of eight samples fail
decisions at 0.5 to 2 mV of overdrive. The preamplifier's own residue stays within 0.6 mV, so the
latch offset is the term to remove.

## Problems found and fixed

- The SR latch first hung directly on the StrongARM outputs. Its gates load each side according
  to the stored state, so the comparator kept its previous decision up to about 6 mV at u. All
  decisions at +-1 mV failed, and the ramp tripped at +6.2 mV. The equal inverters in front of a
  NOR latch removed the effect.
- The first bench released `az` on a rising clock edge, so the kickback was stored on Cc. `az` now
  falls while `clk` is low.
- `>` in an ngspice control line redirects output, so the comparisons in the bench use `gt`.
  `compose ... values` needs negative numbers in parentheses.
- With the 4/0.5 um latch pair, the kick at the falling clock edge lifted a preamplifier output
  to 1.59 V at ff_hot when a -250 mV step had turned its side off. This turned the PMOS
  auto-zero switch on from the output side and left about 6 mV on Cc, so 6 decisions failed and
  the trip moved by -6.7 mV. A longer switch (1/0.4 um instead of 0.5/0.13 um) reduced this only to
  4.9 mV. Returning to the 2/0.4 um pair removed it (0 errors, trip 0.32 mV at ff_hot). The longer
  switch was kept.
- Two `signoff sim` runs of the same bench share one output folder, so corners must run one
  after the other.

## Not run

- The mismatch spread was not run at other corners.
- No transient noise was run (ngspice devices are silent in transient).
- The timing between `az` and `clk` was tested only at the spacing given above.
