* Pre-driver data path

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
.param vdd=1.8 vddio=3.3

* Supplies
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vvssd vssd 0 0

* Data at 50 MHz and output enable, through 50 ohm
vdin din_source 0 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
rdin din_source din 50
voe oe_source 0 {vdd}
roe oe_source oe 50

* Output enable and fast mode
xls_drive oe drive_h drive_hb vssd vdd vddio vssd ls_static
xls_slew 0 slew_h slew_hb vssd vdd vddio vssd ls_static

* Pre-driver at code 10001 on both halves
* Bits 0 and 4 are set so that the lightest and heaviest binary legs both switch, and the pad sees 29 LSB, close to code 16.
xpredriver din vssd drive_h slew_h slew_hb vddio vssd vssd vssd vddio vssd vddio vddio vddio vssd
+ gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4 vdd vddio vssd predriver

* Pad feed
xwire_pad pad vssd wireload length=100 vias=2

* Legs, replicas off, into 10 pF
xlegs pad zq mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4
+ vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio
+ 0 0 0 0 0 0 vddio vddio vssd 0 legs
rzq zq 0 200
cload pad 0 10p

.save v(xpredriver.xdrv_b4.pn) v(xpredriver.xdrv_b4.pmf) v(xpredriver.xdrv_b4.nn) v(xpredriver.xdrv_b4.nmf) v(din) v(xpredriver.data) v(xpredriver.datab) v(xpredriver.up) v(xpredriver.dnb) v(gp0) v(gn0) v(gp4) v(gn4) v(pad)

* Measure level shifter
.meas tran ls_data_rise TRIG v(din) VAL={vdd/2} RISE=2 TARG v(xpredriver.data) VAL={vddio/2} RISE=2
.meas tran ls_datab_rise TRIG v(din) VAL={vdd/2} FALL=2 TARG v(xpredriver.datab) VAL={vddio/2} RISE=2

* Measure split
.meas tran bbm_up_on TRIG v(xpredriver.data) VAL={vddio/2} RISE=2 TARG v(xpredriver.up) VAL={vddio/2} RISE=2
.meas tran bbm_dn_on TRIG v(xpredriver.datab) VAL={vddio/2} RISE=2 TARG v(xpredriver.dnb) VAL={vddio/2} FALL=2
.meas tran bbm_up_off TRIG v(xpredriver.data) VAL={vddio/2} FALL=2 TARG v(xpredriver.up) VAL={vddio/2} FALL=2
.meas tran bbm_dn_off TRIG v(xpredriver.datab) VAL={vddio/2} FALL=2 TARG v(xpredriver.dnb) VAL={vddio/2} RISE=2
.meas tran gap_rise TRIG v(xpredriver.dnb) VAL={vddio/2} RISE=2 TARG v(xpredriver.up) VAL={vddio/2} RISE=2
.meas tran gap_fall TRIG v(xpredriver.up) VAL={vddio/2} FALL=2 TARG v(xpredriver.dnb) VAL={vddio/2} FALL=2

* Measure leg drivers
.meas tran gp1_on TRIG v(xpredriver.up) VAL={vddio/2} RISE=2 TARG v(gp0) VAL={vddio/2} FALL=2
.meas tran gp16_on TRIG v(xpredriver.up) VAL={vddio/2} RISE=2 TARG v(gp4) VAL={vddio/2} FALL=2
.meas tran gn1_on TRIG v(xpredriver.dnb) VAL={vddio/2} FALL=2 TARG v(gn0) VAL={vddio/2} RISE=2
.meas tran gn16_on TRIG v(xpredriver.dnb) VAL={vddio/2} FALL=2 TARG v(gn4) VAL={vddio/2} RISE=2

* Measure leg driver stages at weight 16
.meas tran pn16_on TRIG v(xpredriver.up) VAL={vddio/2} RISE=2 TARG v(xpredriver.xdrv_b4.pn) VAL={vddio/2} FALL=2
.meas tran pmf16_on TRIG v(xpredriver.xdrv_b4.pn) VAL={vddio/2} FALL=2 TARG v(xpredriver.xdrv_b4.pmf) VAL={vddio/2} RISE=2
.meas tran nn16_on TRIG v(xpredriver.dnb) VAL={vddio/2} FALL=2 TARG v(xpredriver.xdrv_b4.nn) VAL={vddio/2} RISE=2
.meas tran nmf16_on TRIG v(xpredriver.xdrv_b4.nn) VAL={vddio/2} RISE=2 TARG v(xpredriver.xdrv_b4.nmf) VAL={vddio/2} FALL=2

* Measure whole path
.meas tran pad_rise TRIG v(din) VAL={vdd/2} RISE=2 TARG v(pad) VAL={vddio/2} RISE=2
.meas tran pad_fall TRIG v(din) VAL={vdd/2} FALL=2 TARG v(pad) VAL={vddio/2} FALL=2

.control
set num_threads=1
echo "predriver_path: transient"
tran 5p 44n
echo "predriver_path: done"
.endc

.end
