# Ambient THD, attempt 1: the servo as built

## Change
None: rhimir_ambient as drawn in xschem/rhimir_ambient.sch, with CM about 10 pF (41u by 41u, m = 4) and MMC 2 % wider than MMD, so that the servo holds G about 7 mV below VG0 at tt.

## Run
The sign-off run `signoff run signoff/rhimir.toml` on a clean clone, and before it `signoff sim signoff/rhimir.toml ambient_thd --corner tt --samples 0`, `signoff sim signoff/rhimir.toml ambient_thd --corner ss_cold --samples 0`, `signoff sim signoff/rhimir.toml ambient_thd --corner ss_hot --samples 0`, `signoff sim signoff/rhimir.toml ambient_thd --corner ff_cold --samples 0`, `signoff sim signoff/rhimir.toml ambient_thd --corner ff_hot_low --samples 0`, extracted core, the other cells as schematics.

## Figure
THD of 0.2 uA on 10 uA at +20 dB: 0.36 % (tt), 0.34 % (ss_cold), 0.39 % (ss_hot), 0.31 % (ff_cold), 1.16 % (ff_hot_low), sign-off run with the input pair at 2u/1u (1.14 % at ff_hot_low with the pair at 8u/2u). The core loop's gain against S1's conductance is least at ff_hot_low, so S1 and X follow the signal most there. Missed at ff_hot_low.
