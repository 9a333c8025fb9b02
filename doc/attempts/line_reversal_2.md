# line_reversal, attempt 2: a code-weighted ramp current mirrored into every binary leg

Change: `slew_base` made a reference current from the code bits (PMOS branches
weighted by `pu0`..`pu4` into an NMOS diode for the pull-up gates, NMOS branches
weighted by `pd0b`..`pd4b` into a PMOS diode for the pull-down gates), on only
with `slew` and `oe` high. Each leg driver switched a mirror device of that
reference, scaled by its weight, onto its gate in slow mode, so the binary ramp
grows with the code as the base leg's does. Three mirror strengths were run.

Runs: `tb/blocks/slew.sp` and `tb/blocks/slew_line.sp` through
`signoff sim tb/crossings.toml ... --at code=N` at each corner's code (11 at fast,
22 at slow, 16 at tt), legs extracted, other blocks schematic.

Result:

| Mirror | Edge ratio at fast, rise and fall | Slow-mode delay at slow | Turn-back at tt |
|---|---|---|---|
| 1.8 um per LSB, L = 2 um | 2.05 and 1.90 (unmet) | 4.72 ns | 0.18 V |
| 2.7 um per LSB, L = 1 um | 1.50 and 1.40 (unmet) | 4.67 ns | 0 |
| 1.8 um per LSB, L = 1 um | 1.67 and 1.62 (unmet) | 4.77 ns | 0.003 V |

At slow the strongest useful mirror still left the far end of the 2 ns line
inside the band for 11.4 ns, because the reference took tens of ns to settle
after `oe` rose.

Cause: the code compensation narrows the spread of the ramp between fast and
slow to about 1.3, but the binary gates still cross their dead travel at the
ramp rate, about 1.8 ns at slow, so the slow-mode delay at slow did not move,
while any ramp that removes the plateau at tt shortens the edge at fast.
