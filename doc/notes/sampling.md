# Sampling on the column

## Bench

Each input capacitor kicks the column when it connects, by Cs/(Cs + 2 pF) of v_col - VZ, and the
column has one cycle (40 ns) to recover before that capacitor samples. What is left scales with
v_col - VZ, so it is a gain error of the channel. benches/sampling.py measures it.

The bench pixel (benches/pixel.sp) on the column source, with bias, drivers, integrator, comparator
and ramp as the channel joins them, runs ten integration cycles on the 100 MHz schedule of the
sequencer: 4 clocks a cycle, phi1 then phi2, Cs_A and Cs_B taking turns. The reference capacitor
takes a step in seven of the nine transfers, the same in every run, so that u stays inside
0.35 to 0.69 V. VZ is 0.35 V. The pixel is set, from a short run of the pixel alone, to column levels
of 0.80 and 0.65 V. After the last cycle both capacitors leave the column, which settles for 250 ns
to its own level, since the floating diffusion keeps its charge.

The same deck with the column driven by a 50 Ohm source at 0.80 and 0.65 V is the reference. For
each deck, the change of u over transfers 5 to 10, all of them after a kick of their own capacitor,
is taken against the column's own level at the two levels. gain_error_pct is one minus the ratio of
the pixel's slope to the stiff column's. Offsets and the reference steps drop out of the difference.
The first two transfers of each half see no kick, so the channel's error over 16 transfers is about
14/16 of the figure.

## Results

All figures are from the schematic, `signoff sim signoff/kahcds.toml sampling --corner C`. The tt
run let the column settle for 400 ns at the end, the others for 250 ns.

| Corner | gain_error_pct, 20 um follower |
|---|---|
| tt | 0.68 |
| ss_cold | -0.71 |
| ss_hot | 1.27 |
| ff_cold | 0.52 |
| ff_hot | 0.84 |

| Follower width, tt | gain_error_pct |
|---|---|
| 20 um | 0.68 |
| 5 um | 1.61 |
| 1 um | 3.44 |

At tt with the 20 um follower the column sits 3.2 mV below its own level at every sampling instant
from the third cycle on (0.7 % of 0.45 V), and with 1 um 16 mV. The kick is about 40 mV 3 ns after
the switch closes and has settled to this steady shift well before the sampling instant. The
capacitors take about 2.8 uA on average from the column at 0.8 V, which the follower supplies only
with a larger Vgs while its gate floats. The stiff column reads its level to 0.1 mV.

At ss_cold, judged from u, each transfer takes a column 4.7 mV below its own level at 0.80 V and
5.4 mV below at 0.65 V, so most of the shift does not scale with v_col - VZ. It acts as an offset,
which the two halves of the conversion share, and the part that scales is small and of the other
sign (gain_error_pct -0.71). The column itself reads 5.0 and 4.2 mV low at the sampling instants,
so about 1 mV of the shift is in how the capacitor settles onto the column rather than in the
column. We have not isolated it further.

The small-signal estimate of the architecture, 0.11 exp(-40 ns / tau), gives 0.4 % at 12 ns. The
bench finds more because it also holds that average current. The gain error enters the model as a
gain of the input, and the datasheet states it against the follower width.

## Time step

The deck's print step went from 0.1 ns to 0.5 ns to bring the bench within CI's time once the core
was drawn. At tt the figure moved from 0.68 % (0.1 ns, schematic core) to 0.88 % (0.5 ns, extracted
core, clean-clone CI run). The two changes were not separated, so the step's share of that 0.2 % is
not known.
