# powerup_pad, attempt 1: hold capacitor on pm

Change: a capacitor from pm to VSSD in every leg driver, so that pm stays low
while VDDIO ramps with VDD absent and the output PMOS pulls the leg gate up
gradually.

Run: `signoff sim signoff/zq_driver.toml powerup --corner slow_cold --samples 0`,
legs extracted, other blocks schematic.

Result: the 9.07 uA step on the first VDDIO ramp went, and a -1.70 uA step
stayed where gn fell. `pad_leak_ua` stayed above 1 uA.
