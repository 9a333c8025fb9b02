* Comparator threshold and recovery

.param vdd=1.8 vddio=3.3
.param centre_hi={0.5045*vddio} centre_lo={0.4955*vddio}
.param span=16m small=2m large=200m
.param search_cycles=16 period=100n step=2n edge=0.5n

* Cycle plan: enables on at cycle 1, pair A search from cycle 4, pair A cases,
* phase switch, pair B cases, pair B search
.param ramp_a={4*period} cases_a={(4+search_cycles)*period}
.param switch={cases_a+12*period} ramp_b={switch+13*period}
.param stop={ramp_b+search_cycles*period}

* Supplies
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vvssd vssd 0 0

* Clock through 50 ohm into the strobe buffer
vclk clk_source 0 pulse(0 {vdd} {period} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_source clk 50
xbuf_clk clk vssd vssd vdd vdd strobe sky130_fd_sc_hd__buf_2

* Enables one nanosecond after a rising clock edge, through 50 ohm and kit buffers
ven_bias en_bias_source 0 pwl(0 0 {period+1n} 0 {period+1.5n} {vdd})
ven_a en_a_source 0 pwl(0 0 {period+1n} 0 {period+1.5n} {vdd} {switch+1n} {vdd} {switch+1.5n} 0)
ven_b en_b_source 0 pwl(0 0 {switch+1n} 0 {switch+1.5n} {vdd})
ren_bias en_bias_source en_bias_in 50
ren_a en_a_source en_a_in 50
ren_b en_b_source en_b_in 50
xbuf_en_bias en_bias_in vssd vssd vdd vdd en_bias sky130_fd_sc_hd__buf_2
xbuf_en_a en_a_in vssd vssd vdd vdd en_a sky130_fd_sc_hd__buf_2
xbuf_en_b en_b_in vssd vssd vdd vdd en_b sky130_fd_sc_hd__buf_2

* Divider enable pair at VDDIO levels through 1 kohm
ven_div_h en_div_h_source 0 pwl(0 0 {period+2n} 0 {period+2.5n} {vddio})
ven_div_hb en_div_hb_source 0 pwl(0 {vddio} {period+2n} {vddio} {period+2.5n} 0)
ren_div_h en_div_h_source en_div_h 1k
ren_div_hb en_div_hb_source en_div_hb 1k

* Bisection about each tap
* After every strobe of a search a charge pulse steps its integrator towards the threshold, by
* half the step before, so the trial converges to within 1 uV of the threshold over 16 strobes.
* The pulse's weight halves every period through the exponential.
.param search_first_a={ramp_a+period+1n} search_first_b={ramp_b+period+1n}
.param search_current={1p*span/2/(0.9n*0.996540)}
vsearch_pulse search_pulse 0 pulse(0 1 {search_first_a} 0.1n 0.1n 0.8n {period})
vwindow_a window_a 0 pwl(0 0 {ramp_a+step} 0 {ramp_a+step+edge} 1 {cases_a+step} 1 {cases_a+step+edge} 0)
vwindow_b window_b 0 pwl(0 0 {ramp_b+step} 0 {ramp_b+step+edge} 1)
bsearch_a 0 trial_a i={search_current}*v(window_a)*v(search_pulse)
+ *exp(-0.693147181*(time-{search_first_a})/{period})*(1-2*v(cmp)/v(vdd))
bsearch_b 0 trial_b i={search_current}*v(window_b)*v(search_pulse)
+ *exp(-0.693147181*(time-{search_first_b})/{period})*(1-2*v(cmp)/v(vdd))
ctrial_a trial_a 0 1p
ctrial_b trial_b 0 1p
rtrial_a trial_a 0 1e12
rtrial_b trial_b 0 1e12

* ZQ node: Thevenin of RPU1 against the 200 ohm board resistor
* Off until cycle 1, the search, then large and small steps two nanoseconds after each rising edge.
vzq zq_base 0 pwl(0 0 {period+step} 0 {period+step+edge} {centre_hi}
+ {cases_a+step} {centre_hi}
+ {cases_a+step+edge} {centre_hi-large} {cases_a+1*period+step} {centre_hi-large}
+ {cases_a+1*period+step+edge} {centre_hi+small} {cases_a+2*period+step} {centre_hi+small}
+ {cases_a+2*period+step+edge} {centre_hi+large} {cases_a+3*period+step} {centre_hi+large}
+ {cases_a+3*period+step+edge} {centre_hi-small} {cases_a+4*period+step} {centre_hi-small}
+ {cases_a+4*period+step+edge} {centre_hi-large} {cases_a+7*period+step} {centre_hi-large}
+ {cases_a+7*period+step+edge} {centre_hi+small} {cases_a+8*period+step} {centre_hi+small}
+ {cases_a+8*period+step+edge} {centre_hi+large} {cases_a+11*period+step} {centre_hi+large}
+ {cases_a+11*period+step+edge} {centre_hi-small} {switch+step} {centre_hi-small}
+ {switch+step+edge} 0)
bzq zq_source 0 v=v(zq_base)+v(trial_a)*v(window_a)
rzq zq_source zq 100
czq zq 0 2p
xwire_zq zq 0 wireload length=394 vias=43

* Replica midpoint: Thevenin of RPU2 against RPD
* Near VSSA while RPU2 and RPD are off, then the first pair B case at the phase switch.
vmid mid_base 0 pwl(0 0 {switch+step} 0
+ {switch+step+edge} {centre_lo+small} {switch+1*period+step} {centre_lo+small}
+ {switch+1*period+step+edge} {centre_lo-large} {switch+2*period+step} {centre_lo-large}
+ {switch+2*period+step+edge} {centre_lo+small} {switch+3*period+step} {centre_lo+small}
+ {switch+3*period+step+edge} {centre_lo+large} {switch+4*period+step} {centre_lo+large}
+ {switch+4*period+step+edge} {centre_lo-small} {switch+5*period+step} {centre_lo-small}
+ {switch+5*period+step+edge} {centre_lo-large} {switch+8*period+step} {centre_lo-large}
+ {switch+8*period+step+edge} {centre_lo+small} {switch+9*period+step} {centre_lo+small}
+ {switch+9*period+step+edge} {centre_lo+large} {switch+12*period+step} {centre_lo+large}
+ {switch+12*period+step+edge} {centre_lo-small} {ramp_b+step} {centre_lo-small}
+ {ramp_b+step+edge} {centre_lo})
bmid mid_source 0 v=v(mid_base)+v(trial_b)*v(window_b)
rmid mid_source mid 100
xwire_mid mid 0 wireload length=587 vias=86

* Case marks for the figures: 1 search, 2 expect high, 3 expect low
vmark mark 0 pwl(0 0 {ramp_a+step} 0 {ramp_a+step+edge} 1
+ {cases_a+step} 1 {cases_a+step+edge} 0
+ {cases_a+1*period+step} 0 {cases_a+1*period+step+edge} 2
+ {cases_a+2*period+step} 2 {cases_a+2*period+step+edge} 0
+ {cases_a+3*period+step} 0 {cases_a+3*period+step+edge} 3
+ {cases_a+4*period+step} 3 {cases_a+4*period+step+edge} 0
+ {cases_a+7*period+step} 0 {cases_a+7*period+step+edge} 2
+ {cases_a+8*period+step} 2 {cases_a+8*period+step+edge} 0
+ {cases_a+11*period+step} 0 {cases_a+11*period+step+edge} 3
+ {switch+step} 3 {switch+step+edge} 2
+ {switch+1*period+step} 2 {switch+1*period+step+edge} 0
+ {switch+2*period+step} 0 {switch+2*period+step+edge} 2
+ {switch+3*period+step} 2 {switch+3*period+step+edge} 0
+ {switch+4*period+step} 0 {switch+4*period+step+edge} 3
+ {switch+5*period+step} 3 {switch+5*period+step+edge} 0
+ {switch+8*period+step} 0 {switch+8*period+step+edge} 2
+ {switch+9*period+step} 2 {switch+9*period+step+edge} 0
+ {switch+12*period+step} 0 {switch+12*period+step+edge} 3
+ {ramp_b+step} 3 {ramp_b+step+edge} 1)
rmark mark 0 1meg

* Divider and taps
xdivider en_div_h en_div_hb tap_hi tap_lo vddio 0 divider
xwire_tap_hi tap_hi 0 wireload length=100 vias=2
xwire_tap_lo tap_lo 0 wireload length=100 vias=2

* Comparator
xbias en_bias nbias vdd 0 bias
xpreamp zq tap_hi mid tap_lo outp outn en_a en_b nbias vdd 0 preamp
xwire_outp outp 0 wireload length=50 vias=2
xwire_outn outn 0 wireload length=50 vias=2
xlatch outp outn strobe decision decisionb vdd 0 latch
xbuf_cmp decision vssd vssd vdd vdd cmp sky130_fd_sc_hd__buf_2

.save v(strobe) v(cmp) v(zq) v(tap_hi) v(mid) v(tap_lo) v(en_a) v(en_b) v(mark)

* Tighten the truncation-error test for the latch.
* With the default trtol and a 0.5 ns step the latch resolved inputs of 10 mV the wrong way,
* while a 0.02 ns step and trtol=1 at 0.5 ns agreed within 0.001 mV of threshold.
.option trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Find the settled taps of this sample
echo "comparator: settling the taps"
tran 0.5n 400n
meas tran settled_hi avg v(tap_hi) from=300n to=400n
meas tran settled_lo avg v(tap_lo) from=300n to=400n
alterparam centre_hi = $&settled_hi
alterparam centre_lo = $&settled_lo
reset

* Run the searches and the cases about the taps
* The stop time is the parameter stop plus 10 ns, so the last decision is read.
echo "comparator: searches and recovery cases"
tran 0.5n 6.11u
wrdata comparator.txt v(strobe) v(cmp) v(zq) v(tap_hi) v(mid) v(tap_lo) v(en_a) v(en_b) v(mark)
echo "comparator: done"
.endc

.end
