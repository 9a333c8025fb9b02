# powerup_pad, attempt 4: midpoint strap shielded from the pad collector

Change: the replica midpoint strap crosses the middle channel on met3 alone,
under a VSSA strip of met4, in place of met3 and met4 right under the met5 pad
collector. The extracted coupling from `mid` to `pad` fell from 17.9 to 0.7 fF.

Run: `signoff sim signoff/zq_driver.toml powerup --corner C --samples 0` at
tt, slow, fast and slow_cold, legs extracted, other blocks schematic, then the
whole CI run of the release (`.ci/run` on a clean clone of commit 35b57e9).

Result: the step at the replica switch-over fell from 3.1 to 4.2 mV to 0.09 to
0.13 mV, and `pad_leak_ua` to 1.37, 1.43, 1.27 and 1.73 uA at tt, slow, fast and
slow_cold (CI run). What remains is the pad net's capacitance following the
testbench's VDDIO/2 load while VDDIO is removed, which no leg conducts.
