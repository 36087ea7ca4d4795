# Ambient flicker, attempt 1: the servo as built

## Change
None: rhimir_ambient as drawn in xschem/rhimir_ambient.sch, with CM about 10 pF (41u by 41u, m = 4) and MMC 2 % wider than MMD, so that the servo holds G about 7 mV below VG0 at tt.

## Run
The sign-off run `signoff run signoff/rhimir.toml` on a clean clone, and before it `signoff sim signoff/rhimir.toml ambient_response --corner tt --samples 0`, `signoff sim signoff/rhimir.toml ambient_response --corner ss_cold --samples 0`, `signoff sim signoff/rhimir.toml ambient_response --corner ss_hot --samples 0`, `signoff sim signoff/rhimir.toml ambient_response --corner ff_cold --samples 0`, `signoff sim signoff/rhimir.toml ambient_response --corner ff_hot_low --samples 0`, extracted core, the other cells as schematics.

## Figure
100 Hz against 10 kHz on 10 uA: at P1 -24.5 dB (tt), -21.0 dB (ss_cold), -21.9 dB (ss_hot), -27.9 dB (ff_cold), -27.7 dB (ff_hot_low), met; at P6 -14.6 dB, -10.7 dB, -13.5 dB, -16.6 dB and -19.6 dB, missed (sign-off run, input pair at 2u/1u; within 0.2 dB of the one-bench runs with the pair at 8u/2u). At VC1 = 100 mV MA needs little overdrive for 10 uA and sits near weak inversion, so its transconductance per volt of VA, and the servo's corner, are about 2.5 to 3 times lower than at P1.
