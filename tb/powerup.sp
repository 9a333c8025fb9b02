* Power-up in both orders and VDD lost while driving

.include ../ip/legs.spice
.include ../ip/predriver.spice
.include ../ip/zq_driver.spice
.param vdd=1.8 vddio=3.3

* Supplies
* VDDIO first (0 to 10 us) with VDD absent, VDD at 20 us, VDD lost while driving at 36 us,
* VDDIO removed at 40 us, then VDD first (50 us) and VDDIO again (62 us) with rst_n low.
* The DC values set only the operating point of the AC branch, so that both supplies are up there,
* while the transient starts from the PWL value of 0 V.
vvddio vddio 0 dc {vddio} pwl(0 0 10u {vddio} 40u {vddio} 46u 0 62u 0 72u {vddio} 80u {vddio})
vvdd vdd 0 dc {vdd} pwl(0 0 20u 0 30u {vdd} 36u {vdd} 37u 0 50u 0 60u {vdd} 80u {vdd})
vvssd vssd 0 0

* Clock through 50 ohm, stopped outside the calibration
vclk clk_source 0 pulse(0 {vdd} 31u 0.5n 0.5n 49.5n 100n 40)
rclk clk_source clk 50

* Reset through 50 ohm, released between clock edges, falling with VDD
vrst rst_source 0 pwl(0 0 31.075u 0 31.0755u {vdd} 36u {vdd} 37u 0)
rrst rst_source rst_n 50

* Output enable and data from the core, falling with VDD
voe oe_source 0 pwl(0 0 33.5u 0 33.5005u {vdd} 36u {vdd} 37u 0)
roe oe_source oe 50
vdin din_source 0 pwl(0 0 34u 0 34.0005u {vdd} 34.5u {vdd} 34.5005u 0 35u 0 35.0005u {vdd} 36u {vdd} 37u 0)
rdin din_source din 50

* Board resistor on ZQ
rzq zq 0 200
czq zq 0 2p

* Pad load
* Two 2 kohm resistors on a copy of VDDIO make 1 kohm to VDDIO/2 that follows the ramps and keeps its own current out of vvddio.
vbus bus_supply 0 dc {vddio} pwl(0 0 10u {vddio} 40u {vddio} 46u 0 62u 0 72u {vddio} 80u {vddio})
rbus_top bus_supply bus_mid 2k
rbus_bottom bus_mid 0 2k
vpad_sense pad bus_mid 0 ac 1

* Fast edges
vslew slew_source 0 0
rslew slew_source slew 50

* No recalibration request
vrecal recal 0 0

* Driver
xdut vddio vdd 0 vssd pad zq din oe slew recal clk rst_n done cal_err busy
+ code_pu4 code_pu3 code_pu2 code_pu1 code_pu0 code_pd4 code_pd3 code_pd2 code_pd1 code_pd0 zq_driver

.save v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(pad) v(xdut.off) v(xdut.mid) i(vvddio) i(vpad_sense)
+ v(xdut.gp_base) v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.gp4)
+ v(xdut.gn_base) v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gn4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Measure the pad capacitance with the legs held off, when run with -D pad_ac
* Icarus runs once in an ngspice process and the search logic is dead in any later analysis, so the
* post-processing runs this deck a second time for the AC branch alone. With oe low at this operating
* point every main leg gate sits at its off rail.
if $?pad_ac
ac lin 1 100k 100k
let pad_admittance = -i(vpad_sense) / v(pad)
let pad_cap = imag(pad_admittance) / (2 * pi * real(frequency))
let pad_conductance = real(pad_admittance)
wrdata powerup_ac.txt pad_cap pad_conductance

* Move VDDIO alone, with the pad held by its load, for the part of the pad capacitance that follows VDDIO
set pad_cap_value = "$&pad_cap"
alter vpad_sense acmag=0
alter vvddio acmag=1
ac lin 1 100k 100k
let pad_cap_vddio = real($pad_cap_value * v(pad) + i(vpad_sense) / j(2 * pi * frequency))
wrdata powerup_ac_vddio.txt pad_cap_vddio
else

* Run both power-up orders
tran 50n 80u
wrdata powerup.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(pad) v(xdut.off) v(xdut.mid) i(vvddio) i(vpad_sense)
+ v(xdut.gp_base) v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.gp4)
+ v(xdut.gn_base) v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gn4)
end
.endc

.end
