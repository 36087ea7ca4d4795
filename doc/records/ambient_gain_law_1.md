# Ambient gain law, attempt 1: the servo as built

## Change
None: rhimir_ambient as drawn in xschem/rhimir_ambient.sch, with CM about 10 pF (41u by 41u, m = 4) and MMC 2 % wider than MMD, so that the servo holds G about 7 mV below VG0 at tt.

## Run
The sign-off run `signoff run signoff/rhimir.toml` on a clean clone, and before it `signoff sim signoff/rhimir.toml ambient_gain --corner tt --samples 0`, `signoff sim signoff/rhimir.toml ambient_gain --corner ss_cold --samples 0`, `signoff sim signoff/rhimir.toml ambient_gain --corner ss_hot --samples 0`, `signoff sim signoff/rhimir.toml ambient_gain --corner ff_cold --samples 0`, `signoff sim signoff/rhimir.toml ambient_gain --corner ff_hot_low --samples 0`, extracted core, the other cells as schematics.

## Figure
Worst gain error over P1 to P7, no light and 10 uA, in the sign-off run with the input pair at 2u/1u: 15.8 % (tt), 14.6 % (ss_cold), 20.0 % (ss_hot, 20.0025 %), 15.4 % (ff_cold) and 24.0 % (ff_hot_low), all at P1 with 10 uA (one-bench runs with the pair at 8u/2u: 19.99 % at ss_hot and 23.9 % at ff_hot_low). At ff_hot_low P1 reads -12.1 % with no light and -24.0 % with 10 uA. MA adds about IA / VC1, 1 mS at 10 uA and VC1 = 10 mV, to S1, against about 0.15 mS of M1, and the core loop's share of the signal falls with it. Missed at ff_hot_low and ss_hot.
