* Slew-rate control into 50 ohm lines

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
* Code 16 at every corner; the line testbench runs each corner's own codes
.param vdd=1.8 vddio=3.3 code=16

* 50 ohm line in 25 ps sections
* Lumped sections, because ngspice's ideal line fails to start at short delays here.
.subckt line_100p near far
l1 near n1 1.25n
c1 n1 0 0.5p
l2 n1 n2 1.25n
c2 n2 0 0.5p
l3 n2 n3 1.25n
c3 n3 0 0.5p
l4 n3 far 1.25n
c4 far 0 0.5p
.ends line_100p

.subckt line_400p near far
x1 near n1 line_100p
x2 n1 n2 line_100p
x3 n2 n3 line_100p
x4 n3 far line_100p
.ends line_400p

.subckt line_1n near far
x1 near n1 line_400p
x2 n1 n2 line_400p
x3 n2 n3 line_100p
x4 n3 far line_100p
.ends line_1n

.subckt line_2n near far
x1 near n1 line_1n
x2 n1 far line_1n
.ends line_2n

* Supplies
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vvssd vssd 0 0

* Data at 50 MHz through 50 ohm
vdin din_source 0 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
rdin din_source din 50

* Fast burst, then slew rises while oe is low, then a slow burst
voe oe_source 0 pwl(0 {vdd} 70n {vdd} 70.5n 0 90n 0 90.5n {vdd})
roe oe_source oe 50
vslew slew_source 0 pwl(0 0 78n 0 78.5n {vdd})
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

* One driver per line
.subckt driver_on_line din drive_h slew_h slew_hb b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b pad vdd vddio vssd
xpredriver din vssd drive_h slew_h slew_hb b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b
+ gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4 vdd vddio vssd predriver
xwire_pad pad vssd wireload length=100 vias=2
xlegs pad zq mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4
+ vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio
+ 0 0 0 0 0 0 vddio vddio vssd 0 legs
rzq zq 0 200
.ends driver_on_line

* Three lines of 0.4, 1 and 2 ns, each with 10 pF at the far end
xshort din drive_h slew_h slew_hb b0_h b1_h b2_h b3_h b4_h b0_hb b1_hb b2_hb b3_hb b4_hb pad_short vdd vddio vssd driver_on_line
xline_short pad_short far_short line_400p
cfar_short far_short 0 10p
xmedium din drive_h slew_h slew_hb b0_h b1_h b2_h b3_h b4_h b0_hb b1_hb b2_hb b3_hb b4_hb pad_medium vdd vddio vssd driver_on_line
xline_medium pad_medium far_medium line_1n
cfar_medium far_medium 0 10p
xlong din drive_h slew_h slew_hb b0_h b1_h b2_h b3_h b4_h b0_hb b1_hb b2_hb b3_hb b4_hb pad_long vdd vddio vssd driver_on_line
xline_long pad_long far_long line_2n
cfar_long far_long 0 10p

.save v(din) v(vddio) v(far_short) v(far_medium) v(far_long) v(pad_medium)

.control
set num_threads=1
echo "slew_line: transient"
tran 10p 140n 0 50p
echo "slew_line: done"
set wr_singlescale
set wr_vecnames
wrdata slew_line.txt v(din) v(vddio) v(far_short) v(far_medium) v(far_long) v(pad_medium)
.endc

.end
