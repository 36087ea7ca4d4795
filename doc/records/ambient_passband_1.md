# Ambient passband, attempt 1: the servo as built

## Change
None: rhimir_ambient as drawn in xschem/rhimir_ambient.sch, with CM about 10 pF (41u by 41u, m = 4) and MMC 2 % wider than MMD, so that the servo holds G about 7 mV below VG0 at tt.

## Run
The sign-off run `signoff run signoff/rhimir.toml` on a clean clone, and before it `signoff sim signoff/rhimir.toml ambient_response --corner tt --samples 0`, `signoff sim signoff/rhimir.toml ambient_response --corner ss_cold --samples 0`, `signoff sim signoff/rhimir.toml ambient_response --corner ss_hot --samples 0`, `signoff sim signoff/rhimir.toml ambient_response --corner ff_cold --samples 0`, `signoff sim signoff/rhimir.toml ambient_response --corner ff_hot_low --samples 0`, extracted core, the other cells as schematics.

## Figure
10 kHz gain with the mode on against off, no light, worst of P1 and P6: 0.84 % (tt), 0.57 % (ss_cold), 0.94 % (ss_hot), 0.52 % (ff_cold), 2.79 % (ff_hot_low), all at P1 (sign-off run, input pair at 2u/1u; 2.72 % at ff_hot_low with the pair at 8u/2u). At ff_hot_low G sits 22.5 mV above VG0 with the mode off (the channel's own offset, the S1 offset of 0.42 mV there), and the servo pulls it back with about 0.3 uA through MA, whose conductance at S1 then lowers the gain. Missed at ff_hot_low.
