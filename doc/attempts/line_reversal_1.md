# line_reversal, attempt 1: binary legs ramped by one weak device each

Change: the binary legs lost their delayed step. Each leg driver got a long weak
device on its turn-off phase node (`XNPS` on `pm`, `XPNS` on `nm`, 0.3 and
0.4 um per LSB) that alone turns the leg on in slow mode, from the edge, at the
same rate per LSB for every weight. `slew_base` drove the base leg as before.

Runs: `signoff sim signoff/zq_driver.toml line --corner C --samples 0` and
`... data --corner C`, legs extracted, other blocks schematic, with channel
lengths of 3 and 4 um on the ramp devices; `tb/blocks/slew.sp` at each corner's
code.

Result:

| Ramp length | `line_reversal` tt | fast | slow_cold | slow | `slow_edge_ratio` fast | `slow_swing` slow |
|---|---|---|---|---|---|---|
| 3 um | 0.121 V | 0.159 V | 0.095 V | the 2 ns line's far end stays inside the band past the half period | 1.990 (unmet) | 96.97% |
| 4 um | 0.173 V | | | the same | 2.041 | 95.04% |

Cause: a plain saturated ramp is about 2.5 to 2.7 times faster at fast than at
slow. Fast enough at slow to finish an edge on the 2 ns line, it shortens the
slow-mode edge at fast below twice the fast-mode edge. Slow enough for the edge
ratio, it leaves the base leg alone on the line for several ns at slow.
