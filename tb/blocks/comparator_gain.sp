* Preamplifier gain and load drop

.param vdd=1.8 vddio=3.3

* Supplies and static enables, latch held in reset
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
ven_div_h en_div_h 0 {vddio}
ven_div_hb en_div_hb 0 0
ven_bias en_bias 0 {vdd}
ven_a en_a 0 {vdd}
ven_b en_b 0 0
vstrobe strobe 0 {vdd}

* Replica nodes through their Thevenin resistance
vzq zq_source 0 {0.5045*vddio}
rzq zq_source zq 100
vmid mid_source 0 {0.4955*vddio}
rmid mid_source mid 100

* Divider, preamplifier and latch
xdivider en_div_h en_div_hb tap_hi tap_lo vddio 0 divider
xbias en_bias nbias vdd 0 bias
xpreamp zq tap_hi mid tap_lo outp outn en_a en_b nbias vdd 0 preamp
xlatch outp outn strobe decision decisionb vdd 0 latch

.control
set num_threads=1

* Step pair A two millivolts either side of its tap
echo "comparator_gain: pair A"
op
let zq_low = v(tap_hi) - 2m
let zq_high = v(tap_hi) + 2m
set zq_low = $&zq_low
set zq_high = $&zq_high
alter vzq dc = $zq_low
op
let in_low = v(zq) - v(tap_hi)
let out_low = v(outp) - v(outn)
let load_low = v(vdd) - (v(outp) + v(outn)) / 2
set in_low = $&in_low
set out_low = $&out_low
set load_low = $&load_low
alter vzq dc = $zq_high
op
let gain_a = (v(outp) - v(outn) - $out_low) / (v(zq) - v(tap_hi) - $in_low)
let drop_a_mv = 500 * ($load_low + v(vdd) - (v(outp) + v(outn)) / 2)
print gain_a drop_a_mv

* Step pair B the same way
echo "comparator_gain: pair B"
let supply = v(vdd)
set supply = $&supply
alter ven_a dc = 0
alter ven_b dc = $supply
alter vzq dc = 0
op
let mid_low = v(tap_lo) - 2m
let mid_high = v(tap_lo) + 2m
set mid_low = $&mid_low
set mid_high = $&mid_high
alter vmid dc = $mid_low
op
let in_low = v(mid) - v(tap_lo)
let out_low = v(outp) - v(outn)
let load_low = v(vdd) - (v(outp) + v(outn)) / 2
set in_low = $&in_low
set out_low = $&out_low
set load_low = $&load_low
alter vmid dc = $mid_high
op
let gain_b = (v(outp) - v(outn) - $out_low) / (v(mid) - v(tap_lo) - $in_low)
let drop_b_mv = 500 * ($load_low + v(vdd) - (v(outp) + v(outn)) / 2)
print gain_b drop_b_mv
echo "comparator_gain: done"
.endc

.end
