* Pre-driver data path

.include ../../ip/ls_data.spice
.include ../../ip/ls_static.spice
.include ../../ip/bbm.spice
.include ../../ip/leg_driver.spice
.include ../../ip/leg_p.spice
.include ../../ip/leg_n.spice
.include ../../ip/legs.spice
.include ../../ip/wireload.spice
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

* Level shifters and split
xls_data din data datab vssd vdd vddio vssd ls_data
xls_drive oe drive_h drive_hb vssd vdd vddio vssd ls_static
xbbm data datab drive_h up dnb vddio vssd bbm

* Code 10001 on both halves
* Bits 0 and 4 are set so that the lightest and heaviest binary legs both switch, and the pad sees 29 LSB, close to code 16.
xdrv_base up dnb vddio vssd vssd vddio vddio vssd gp_base gn_base vddio vssd leg_driver weight=12 hold=4
xdrv_b0 up dnb vddio vssd vssd vddio vddio vssd gp0 gn0 vddio vssd leg_driver weight=1
xdrv_b1 up dnb vddio vssd vssd vddio vssd vddio gp1 gn1 vddio vssd leg_driver weight=2
xdrv_b2 up dnb vddio vssd vssd vddio vssd vddio gp2 gn2 vddio vssd leg_driver weight=4
xdrv_b3 up dnb vddio vssd vssd vddio vssd vddio gp3 gn3 vddio vssd leg_driver weight=8
xdrv_b4 up dnb vddio vssd vssd vddio vddio vssd gp4 gn4 vddio vssd leg_driver weight=16

* Wire loads
xwire_data data vssd wireload length=50 vias=2
xwire_datab datab vssd wireload length=50 vias=2
xwire_drive drive_h vssd wireload length=100 vias=2
xwire_up up vssd wireload length=400 vias=7
xwire_dnb dnb vssd wireload length=400 vias=7
xwire_gp_base gp_base vssd wireload length=316 vias=50
xwire_gn_base gn_base vssd wireload length=316 vias=50
xwire_gp0 gp0 vssd wireload length=118 vias=6
xwire_gn0 gn0 vssd wireload length=118 vias=6
xwire_gp1 gp1 vssd wireload length=136 vias=10
xwire_gn1 gn1 vssd wireload length=136 vias=10
xwire_gp2 gp2 vssd wireload length=172 vias=18
xwire_gn2 gn2 vssd wireload length=172 vias=18
xwire_gp3 gp3 vssd wireload length=244 vias=34
xwire_gn3 gn3 vssd wireload length=244 vias=34
xwire_gp4 gp4 vssd wireload length=388 vias=66
xwire_gn4 gn4 vssd wireload length=388 vias=66
xwire_pad pad vssd wireload length=800 vias=344

* Legs, replicas off, into 10 pF
xlegs pad zq mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4
+ vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio
+ 0 0 0 0 0 0 vddio vddio vssd 0 legs
rzq zq 0 200
cload pad 0 10p

.save v(din) v(data) v(datab) v(up) v(dnb) v(gp0) v(gn0) v(gp4) v(gn4) v(pad)

* Measure level shifter
.meas tran ls_data_rise TRIG v(din) VAL={vdd/2} RISE=2 TARG v(data) VAL={vddio/2} RISE=2
.meas tran ls_datab_rise TRIG v(din) VAL={vdd/2} FALL=2 TARG v(datab) VAL={vddio/2} RISE=2

* Measure split
.meas tran bbm_up_on TRIG v(data) VAL={vddio/2} RISE=2 TARG v(up) VAL={vddio/2} RISE=2
.meas tran bbm_dn_on TRIG v(datab) VAL={vddio/2} RISE=2 TARG v(dnb) VAL={vddio/2} FALL=2
.meas tran bbm_up_off TRIG v(data) VAL={vddio/2} FALL=2 TARG v(up) VAL={vddio/2} FALL=2
.meas tran bbm_dn_off TRIG v(datab) VAL={vddio/2} FALL=2 TARG v(dnb) VAL={vddio/2} RISE=2
.meas tran gap_rise TRIG v(dnb) VAL={vddio/2} RISE=2 TARG v(up) VAL={vddio/2} RISE=2
.meas tran gap_fall TRIG v(up) VAL={vddio/2} FALL=2 TARG v(dnb) VAL={vddio/2} FALL=2

* Measure leg drivers
.meas tran gp1_on TRIG v(up) VAL={vddio/2} RISE=2 TARG v(gp0) VAL={vddio/2} FALL=2
.meas tran gp16_on TRIG v(up) VAL={vddio/2} RISE=2 TARG v(gp4) VAL={vddio/2} FALL=2
.meas tran gn1_on TRIG v(dnb) VAL={vddio/2} FALL=2 TARG v(gn0) VAL={vddio/2} RISE=2
.meas tran gn16_on TRIG v(dnb) VAL={vddio/2} FALL=2 TARG v(gn4) VAL={vddio/2} RISE=2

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
