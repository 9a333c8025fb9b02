# powerup_pad, attempt 3: both hold capacitors at half size

Change: the two capacitors of attempt 2 at half their size, to recover the
0.14 ns of delay that they cost at slow.

Run: `signoff sim signoff/zq_driver.toml powerup --corner slow_cold --samples 0`,
legs extracted, other blocks schematic.

Result: a 4.7 uA step returned on the first VDDIO ramp, so the full-size pair
is kept.
