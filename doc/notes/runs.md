# Run times

These come from the first whole `signoff run signoff/kahcds.toml` on 8 cores, with about 10 to 15
simulations running at once for most of it. The spec check took 2140 s (36 min) in all. The run of
.ci/run on a clean clone that followed took 2626 s (44 min) for the spec check, because the channel
benches had grown a probe run. Both are above the 30 minutes that CI aims at. Times are the spans between the first and last file each run wrote, so
they include waiting for a core.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ota_step, ota_loop, ota_reset, comparator, colsrc (each) | under 1 min | under 1 min | under 1 min | under 1 min | under 1 min |
| noise | 0.1 min | 0.1 min | 0.1 min | 0.2 min | 0.1 min |
| span | 3.1 min | 3.1 min | 3.1 min | 3.2 min | 3.1 min |
| slots | 12.8 min | 11.1 min | 11.7 min | 13.0 min | 12.4 min |
| channel | about 23 min | about 23 min | about 23 min | about 23 min | about 23 min |
| channel_tt | about 32 min | | | | |

One conversion is a 28 us transient (25 us of power-up, then 3 us of conversion) and takes 13 to
15 minutes of one core at tt. A conversion that stops on 'timestep too small' and is run again with
the strict trtol takes about twice that. In this run every boundary conversion was run twice.

The slots bench spends its time in a 600 ns transient with a 20 ps step, which the settling
measurement does not need; a coarser step is the first place to save time.
