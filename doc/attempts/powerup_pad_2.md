# powerup_pad, attempt 2: hold capacitors on pm and nm

Change: the capacitor of attempt 1, and a second one from nm to VDDIO in
every leg driver.

Run: `signoff sim signoff/zq_driver.toml powerup --corner C --samples 0` at
tt, slow, fast and slow_cold, legs extracted, other blocks schematic.

Result: the first-ramp peak fell to 0.82 to 1.11 uA, and the whole-run peak
was 3.05 to 4.16 uA at the replica switch-over, with every main gate net
still. Kept.
