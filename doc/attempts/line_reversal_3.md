# line_reversal, attempt 3: a clamp per binary leg across the dead travel

Change: each binary leg driver got a clamp like the base leg's in `slew_base`,
switched by `slew`, that pulls its gate through the dead travel at full speed,
with the weak ramp (a plain device, then the mirror of attempt 2) after it.

Runs: `tb/blocks/slew.sp` through `signoff sim tb/crossings.toml slew --corner C
--samples 0 --at code=N` at fast (code 11) and slow (code 22), legs extracted,
other blocks schematic.

Result:

| Clamp | Edge ratio at fast, rise and fall | Slow-mode delay at slow, rise and fall |
|---|---|---|
| PMOS clamp, 1 um per LSB, plain ramp | 1.24 and 1.10 (unmet) | 4.12 and 3.60 ns |
| clamp drawing through the mirror, 3.6 um per LSB | 1.40 and 1.19 (unmet) | 4.47 and 4.08 ns |

Both also moved the fast-mode fall delay by 8 to 9 ps.

Cause: a PMOS clamp stops about a threshold above VSSD, near 2 V, not a
threshold below VDDIO, so it already turns each leg well on and the edge starts
with a step. The base leg alone, through its 96 ohm into the pad and 10 pF, makes
a 20-80% edge of about 2.0 ns at fast, just twice the fast-mode edge, so any
binary conductance before the pad reaches 80% costs edge ratio, and a plateau
after it is what turns the far end back. A ramp of every leg slower than that RC
needs a turn-on stopped at each leg's own threshold and a compensation stronger
than the code alone, which this release does not have.
