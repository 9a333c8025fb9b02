* Slew-rate control into the legs

.include ../../ip/ls_data.spice
.include ../../ip/ls_static.spice
.include ../../ip/bbm.spice
.include ../../ip/slew_delay.spice
.include ../../ip/slew_base.spice
.include ../../ip/leg_driver.spice
.include ../../ip/wireload.spice
.include ../../ip/predriver.spice
.include ../../ip/leg_p.spice
.include ../../ip/leg_n.spice
.include ../../ip/legs.spice
* Code 16 at every corner, unlike the data testbench, which runs at each corner's calibrated code
.param vdd=1.8 vddio=3.3 code=16

* Supplies
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vvssd vssd 0 0

* Data at 50 MHz through 50 ohm
vdin din_source 0 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
rdin din_source din 50

* Fast burst, then slew rises while oe is low, then a slow burst
voe oe_source 0 pwl(0 {vdd} 50n {vdd} 50.5n 0 70n 0 70.5n {vdd})
roe oe_source oe 50
vslew slew_source 0 pwl(0 0 58n 0 58.5n {vdd})
rslew slew_source slew 50

* Code bits at the shifter inputs
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)}
vbit0 bit0 0 {vdd*bit0}
vbit1 bit1 0 {vdd*bit1}
vbit2 bit2 0 {vdd*bit2}
vbit3 bit3 0 {vdd*bit3}
vbit4 bit4 0 {vdd*bit4}

* Level shifters
xls_drive oe drive_h drive_hb vssd vdd vddio vssd ls_static
xls_slew slew slew_h slew_hb vssd vdd vddio vssd ls_static
xls_b0 bit0 b0_h b0_hb vssd vdd vddio vssd ls_static
xls_b1 bit1 b1_h b1_hb vssd vdd vddio vssd ls_static
xls_b2 bit2 b2_h b2_hb vssd vdd vddio vssd ls_static
xls_b3 bit3 b3_h b3_hb vssd vdd vddio vssd ls_static
xls_b4 bit4 b4_h b4_hb vssd vdd vddio vssd ls_static

* Pre-driver
xpredriver din vssd drive_h slew_h slew_hb b0_h b1_h b2_h b3_h b4_h b0_hb b1_hb b2_hb b3_hb b4_hb
+ gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4 vdd vddio vssd predriver
xwire_pad pad vssd wireload length=100 vias=2

* Legs, replicas off, into 10 pF
xlegs pad zq mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4
+ vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio
+ 0 0 0 0 0 0 vddio vddio vssd 0 legs
rzq zq 0 200
cload pad 0 10p

.save v(din) v(xpredriver.up) v(xpredriver.dnb) v(gp_base) v(gn_base) v(pad) v(gp0) v(gp1) v(gp2) v(gp3) v(gp4) v(gn0) v(gn1) v(gn2) v(gn3) v(gn4)

* Measure fast mode
.meas tran fast_rise_edge TRIG v(pad) VAL={0.2*vddio} TD=20n RISE=1 TARG v(pad) VAL={0.8*vddio} TD=20n RISE=1
.meas tran fast_fall_edge TRIG v(pad) VAL={0.8*vddio} TD=20n FALL=1 TARG v(pad) VAL={0.2*vddio} TD=20n FALL=1
.meas tran fast_rise_delay TRIG v(din) VAL={vdd/2} TD=20n RISE=1 TARG v(pad) VAL={vddio/2} TD=20n RISE=1
.meas tran fast_fall_delay TRIG v(din) VAL={vdd/2} TD=20n FALL=1 TARG v(pad) VAL={vddio/2} TD=20n FALL=1
.meas tran fast_rise_gap TRIG v(gn_base) VAL=0.8 TD=20n FALL=1 TARG v(gp_base) VAL={vddio-0.8} TD=20n FALL=1
.meas tran fast_fall_gap TRIG v(gp_base) VAL={vddio-0.8} TD=20n RISE=1 TARG v(gn_base) VAL=0.8 TD=20n RISE=1

* Measure slow mode
.meas tran slow_rise_edge TRIG v(pad) VAL={0.2*vddio} TD=100n RISE=1 TARG v(pad) VAL={0.8*vddio} TD=100n RISE=1
.meas tran slow_fall_edge TRIG v(pad) VAL={0.8*vddio} TD=100n FALL=1 TARG v(pad) VAL={0.2*vddio} TD=100n FALL=1
.meas tran slow_rise_delay TRIG v(din) VAL={vdd/2} TD=100n RISE=1 TARG v(pad) VAL={vddio/2} TD=100n RISE=1
.meas tran slow_fall_delay TRIG v(din) VAL={vdd/2} TD=100n FALL=1 TARG v(pad) VAL={vddio/2} TD=100n FALL=1
.meas tran slow_rise_gap TRIG v(gn_base) VAL=0.8 TD=100n FALL=1 TARG v(gp_base) VAL={vddio-0.8} TD=100n FALL=1
.meas tran slow_fall_gap TRIG v(gp_base) VAL={vddio-0.8} TD=100n RISE=1 TARG v(gn_base) VAL=0.8 TD=100n RISE=1
.meas tran slow_high MIN v(pad) FROM=111n TO=112n
.meas tran slow_low MAX v(pad) FROM=121n TO=122n

* Measure leg gates beyond their rails
.meas tran gp_base_above MAX v(gp_base) FROM=20n
.meas tran gp_base_below MIN v(gp_base) FROM=20n
.meas tran gp0_above MAX v(gp0) FROM=20n
.meas tran gp0_below MIN v(gp0) FROM=20n
.meas tran gp1_above MAX v(gp1) FROM=20n
.meas tran gp1_below MIN v(gp1) FROM=20n
.meas tran gp2_above MAX v(gp2) FROM=20n
.meas tran gp2_below MIN v(gp2) FROM=20n
.meas tran gp3_above MAX v(gp3) FROM=20n
.meas tran gp3_below MIN v(gp3) FROM=20n
.meas tran gp4_above MAX v(gp4) FROM=20n
.meas tran gp4_below MIN v(gp4) FROM=20n
.meas tran gn_base_above MAX v(gn_base) FROM=20n
.meas tran gn_base_below MIN v(gn_base) FROM=20n
.meas tran gn0_above MAX v(gn0) FROM=20n
.meas tran gn0_below MIN v(gn0) FROM=20n
.meas tran gn1_above MAX v(gn1) FROM=20n
.meas tran gn1_below MIN v(gn1) FROM=20n
.meas tran gn2_above MAX v(gn2) FROM=20n
.meas tran gn2_below MIN v(gn2) FROM=20n
.meas tran gn3_above MAX v(gn3) FROM=20n
.meas tran gn3_below MIN v(gn3) FROM=20n
.meas tran gn4_above MAX v(gn4) FROM=20n
.meas tran gn4_below MIN v(gn4) FROM=20n

.control
set num_threads=1
echo "slew: transient"
tran 10p 124n 0 50p
echo "slew: done"
set wr_singlescale
set wr_vecnames
wrdata slew.txt v(din) v(xpredriver.up) v(xpredriver.dnb) v(gp_base) v(gn_base) v(pad)
.endc

.end
