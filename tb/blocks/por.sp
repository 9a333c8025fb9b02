* VDD-present detector and shifter headroom

.include ../../ip/por.spice
.include ../../ip/ls_static.spice
.include ../../ip/ls_data.spice
.param vdd=1.8 vddio=3.3

* Supplies of the detector
* VDD ramps up over 100 us, holds, dips once to 1.35 V for 20 ns, takes 20 strobe dips to 1.47 V for 10 ns, then ramps down over 100 us.
vvddio_por vddio_por 0 {vddio}
vvdd_por vdd_por 0 pwl(0 0 2u 0 102u {vdd} 125u {vdd} 125.001u 1.35 125.021u 1.35 125.022u {vdd} 135u {vdd} 235u 0 240u 0)
vstrobe strobe 0 pulse(0 1 130u 0.5n 0.5n 9.5n 100n 20)
bstrobe vdd_det 0 v=v(vdd_por) - ({vdd} - 1.47)*v(strobe)
vvssd vssd 0 0

* Detector
xpor off vdd_det vddio_por vssd por

* Shifters held by the detector, input high
vhigh high_source 0 1.98
rhigh high_source high_raw 50
xbuf_high high_raw vssd vssd vdd_det vdd_det high sky130_fd_sc_hd__buf_2
xls_force_static high fs fsb off vdd_det vddio_por vssd ls_static
xls_force_data high fd fdb off vdd_det vddio_por vssd ls_data

* Shifter headroom
* VDD of the free shifters ramps from 0.5 to 1.62 V while their input toggles every 1 us.
vvddio vddio 0 {vddio}
vvdd_ls vdd_ls 0 pwl(0 0.5 240u 1.62)
vin in_source 0 pulse(0 1.98 1u 0.5n 0.5n 999.5n 2u)
rin in_source in_raw 50
xbuf_in in_raw vssd vssd vdd_ls vdd_ls in sky130_fd_sc_hd__buf_2
xls_static in s sb vssd vdd_ls vddio vssd ls_static
xls_data in d db vssd vdd_ls vddio vssd ls_data

.save v(vdd_det) v(off) i(vvddio_por) v(fs) v(fsb) v(fd) v(fdb) v(vdd_ls) v(in) v(s) v(sb) v(d) v(db) v(vddio)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 240u
wrdata por.txt v(vdd_det) v(off) i(vvddio_por) v(fs) v(fsb) v(fd) v(fdb) v(vdd_ls) v(in) v(s) v(sb) v(d) v(db) v(vddio)
.endc

.end
