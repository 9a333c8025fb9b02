* ZQ-calibrated output driver

.subckt zq_driver VDDIO VDD VSSA VSSD PAD ZQ din oe slew recal clk rst_n done cal_err busy
+ code_pu4 code_pu3 code_pu2 code_pu1 code_pu0 code_pd4 code_pd3 code_pd2 code_pd1 code_pd0

* Search logic in Icarus
* The bridges sit only between the logic and kit buffers, never between analog blocks.
aclk_in [clk rst_n lost cmp recal_in oe_in] [clk_d rst_n_d clk_lost_d cmp_d recal_d oe_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
asearch [clk_d rst_n_d clk_lost_d cmp_d recal_d oe_d]
+ [rpu4_d rpu3_d rpu2_d rpu1_d rpu0_d rpd4_d rpd3_d rpd2_d rpd1_d rpd0_d
+  pu4_d pu3_d pu2_d pu1_d pu0_d pd4_d pd3_d pd2_d pd1_d pd0_d
+  en_rpu1_d en_rpu2_d en_rpd_d en_div_d en_bias_d en_a_d en_b_d done_d cal_err_d busy_d] zq_search
.model zq_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zq_search.vvp"]
alogic_out
+ [rpu4_d rpu3_d rpu2_d rpu1_d rpu0_d rpd4_d rpd3_d rpd2_d rpd1_d rpd0_d
+  pu4_d pu3_d pu2_d pu1_d pu0_d pd4_d pd3_d pd2_d pd1_d pd0_d
+  en_rpu1_d en_rpu2_d en_rpd_d en_div_d en_bias_d en_a_d en_b_d done_d cal_err_d busy_d]
+ [rpu4_l rpu3_l rpu2_l rpu1_l rpu0_l rpd4_l rpd3_l rpd2_l rpd1_l rpd0_l
+  pu4_l pu3_l pu2_l pu1_l pu0_l pd4_l pd3_l pd2_l pd1_l pd0_l
+  en_rpu1_l en_rpu2_l en_rpd_l en_div_l en_bias_l en_a_l en_b_l done_l cal_err_l busy_l] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Buffer logic outputs
xbuf_rpu4 rpu4_l VSSD VSSD VDD VDD rpu4 sky130_fd_sc_hd__buf_2
xbuf_rpu3 rpu3_l VSSD VSSD VDD VDD rpu3 sky130_fd_sc_hd__buf_2
xbuf_rpu2 rpu2_l VSSD VSSD VDD VDD rpu2 sky130_fd_sc_hd__buf_2
xbuf_rpu1 rpu1_l VSSD VSSD VDD VDD rpu1 sky130_fd_sc_hd__buf_2
xbuf_rpu0 rpu0_l VSSD VSSD VDD VDD rpu0 sky130_fd_sc_hd__buf_2
xbuf_rpd4 rpd4_l VSSD VSSD VDD VDD rpd4 sky130_fd_sc_hd__buf_2
xbuf_rpd3 rpd3_l VSSD VSSD VDD VDD rpd3 sky130_fd_sc_hd__buf_2
xbuf_rpd2 rpd2_l VSSD VSSD VDD VDD rpd2 sky130_fd_sc_hd__buf_2
xbuf_rpd1 rpd1_l VSSD VSSD VDD VDD rpd1 sky130_fd_sc_hd__buf_2
xbuf_rpd0 rpd0_l VSSD VSSD VDD VDD rpd0 sky130_fd_sc_hd__buf_2
xbuf_pu4 pu4_l VSSD VSSD VDD VDD code_pu4 sky130_fd_sc_hd__buf_2
xbuf_pu3 pu3_l VSSD VSSD VDD VDD code_pu3 sky130_fd_sc_hd__buf_2
xbuf_pu2 pu2_l VSSD VSSD VDD VDD code_pu2 sky130_fd_sc_hd__buf_2
xbuf_pu1 pu1_l VSSD VSSD VDD VDD code_pu1 sky130_fd_sc_hd__buf_2
xbuf_pu0 pu0_l VSSD VSSD VDD VDD code_pu0 sky130_fd_sc_hd__buf_2
xbuf_pd4 pd4_l VSSD VSSD VDD VDD code_pd4 sky130_fd_sc_hd__buf_2
xbuf_pd3 pd3_l VSSD VSSD VDD VDD code_pd3 sky130_fd_sc_hd__buf_2
xbuf_pd2 pd2_l VSSD VSSD VDD VDD code_pd2 sky130_fd_sc_hd__buf_2
xbuf_pd1 pd1_l VSSD VSSD VDD VDD code_pd1 sky130_fd_sc_hd__buf_2
xbuf_pd0 pd0_l VSSD VSSD VDD VDD code_pd0 sky130_fd_sc_hd__buf_2
xbuf_en_rpu1 en_rpu1_l VSSD VSSD VDD VDD en_rpu1 sky130_fd_sc_hd__buf_2
xbuf_en_rpu2 en_rpu2_l VSSD VSSD VDD VDD en_rpu2 sky130_fd_sc_hd__buf_2
xbuf_en_rpd en_rpd_l VSSD VSSD VDD VDD en_rpd sky130_fd_sc_hd__buf_2
xbuf_en_div en_div_l VSSD VSSD VDD VDD en_div sky130_fd_sc_hd__buf_2
xbuf_en_bias en_bias_l VSSD VSSD VDD VDD en_bias sky130_fd_sc_hd__buf_2
xbuf_en_a en_a_l VSSD VSSD VDD VDD en_a sky130_fd_sc_hd__buf_2
xbuf_en_b en_b_l VSSD VSSD VDD VDD en_b sky130_fd_sc_hd__buf_2
xbuf_done done_l VSSD VSSD VDD VDD done sky130_fd_sc_hd__buf_2
xbuf_cal_err cal_err_l VSSD VSSD VDD VDD cal_err sky130_fd_sc_hd__buf_2
xbuf_busy busy_l VSSD VSSD VDD VDD busy sky130_fd_sc_hd__buf_2

* Gate output enable with done
xoe_gate oe done VSSD VSSD VDD VDD drive sky130_fd_sc_hd__and2_2

* Buffer clock, decision, request and output enable
xbuf_clk clk VSSD VSSD VDD VDD strobe sky130_fd_sc_hd__buf_2
xbuf_cmp decision VSSD VSSD VDD VDD cmp sky130_fd_sc_hd__buf_2
xbuf_recal recal VSSD VSSD VDD VDD recal_in sky130_fd_sc_hd__buf_2
xbuf_oe oe VSSD VSSD VDD VDD oe_in sky130_fd_sc_hd__buf_2

* Detect a stopped clock
* lost resets the search, which drops en_bias and so clears lost again.
xclock_monitor lost strobe en_bias VDD VSSD clock_monitor
xwire_lost lost VSSD wireload length=20 vias=4

* Detect VDD
* off holds every shifter at input 0 while VDD is low. A 0 is the off state of everything the shifters drive: replica gates, leg enables, the divider switch and its clamps, and drive, which keeps bbm from turning either half on.
xpor off VDD VDDIO VSSD por

* Shift codes and enables to VDDIO
xls_rpu4 rpu4 rpu4_h rpu4_hb off VDD VDDIO VSSD ls_static
xls_rpu3 rpu3 rpu3_h rpu3_hb off VDD VDDIO VSSD ls_static
xls_rpu2 rpu2 rpu2_h rpu2_hb off VDD VDDIO VSSD ls_static
xls_rpu1 rpu1 rpu1_h rpu1_hb off VDD VDDIO VSSD ls_static
xls_rpu0 rpu0 rpu0_h rpu0_hb off VDD VDDIO VSSD ls_static
xls_rpd4 rpd4 rpd4_h rpd4_hb off VDD VDDIO VSSD ls_static
xls_rpd3 rpd3 rpd3_h rpd3_hb off VDD VDDIO VSSD ls_static
xls_rpd2 rpd2 rpd2_h rpd2_hb off VDD VDDIO VSSD ls_static
xls_rpd1 rpd1 rpd1_h rpd1_hb off VDD VDDIO VSSD ls_static
xls_rpd0 rpd0 rpd0_h rpd0_hb off VDD VDDIO VSSD ls_static
xls_pu4 code_pu4 pu4_h pu4_hb off VDD VDDIO VSSD ls_static
xls_pu3 code_pu3 pu3_h pu3_hb off VDD VDDIO VSSD ls_static
xls_pu2 code_pu2 pu2_h pu2_hb off VDD VDDIO VSSD ls_static
xls_pu1 code_pu1 pu1_h pu1_hb off VDD VDDIO VSSD ls_static
xls_pu0 code_pu0 pu0_h pu0_hb off VDD VDDIO VSSD ls_static
xls_pd4 code_pd4 pd4_h pd4_hb off VDD VDDIO VSSD ls_static
xls_pd3 code_pd3 pd3_h pd3_hb off VDD VDDIO VSSD ls_static
xls_pd2 code_pd2 pd2_h pd2_hb off VDD VDDIO VSSD ls_static
xls_pd1 code_pd1 pd1_h pd1_hb off VDD VDDIO VSSD ls_static
xls_pd0 code_pd0 pd0_h pd0_hb off VDD VDDIO VSSD ls_static
xls_en_rpu1 en_rpu1 en_rpu1_h en_rpu1_hb off VDD VDDIO VSSD ls_static
xls_en_rpu2 en_rpu2 en_rpu2_h en_rpu2_hb off VDD VDDIO VSSD ls_static
xls_en_rpd en_rpd en_rpd_h en_rpd_hb off VDD VDDIO VSSD ls_static
xls_en_div en_div en_div_h en_div_hb off VDD VDDIO VSSD ls_static
xls_drive drive drive_h drive_hb off VDD VDDIO VSSD ls_static
xls_slew slew slew_h slew_hb off VDD VDDIO VSSD ls_static

* Data path
xpredriver din off drive_h slew_h slew_hb pu0_h pu1_h pu2_h pu3_h pu4_h pd0_hb pd1_hb pd2_hb pd3_hb pd4_hb
+ gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4 VDD VDDIO VSSD predriver

* Replica drivers, base bits always set
xrep1_base en_rpu1_h en_rpu1_hb VDDIO VSSD r1g_base rep1_nc_base VDDIO VSSD rep_driver
xrep1_b0 en_rpu1_h en_rpu1_hb rpu0_h rpu0_hb r1g0 rep1_nc0 VDDIO VSSD rep_driver
xrep1_b1 en_rpu1_h en_rpu1_hb rpu1_h rpu1_hb r1g1 rep1_nc1 VDDIO VSSD rep_driver
xrep1_b2 en_rpu1_h en_rpu1_hb rpu2_h rpu2_hb r1g2 rep1_nc2 VDDIO VSSD rep_driver
xrep1_b3 en_rpu1_h en_rpu1_hb rpu3_h rpu3_hb r1g3 rep1_nc3 VDDIO VSSD rep_driver
xrep1_b4 en_rpu1_h en_rpu1_hb rpu4_h rpu4_hb r1g4 rep1_nc4 VDDIO VSSD rep_driver
xrep2_base en_rpu2_h en_rpu2_hb VDDIO VSSD r2g_base rep2_nc_base VDDIO VSSD rep_driver
xrep2_b0 en_rpu2_h en_rpu2_hb rpu0_h rpu0_hb r2g0 rep2_nc0 VDDIO VSSD rep_driver
xrep2_b1 en_rpu2_h en_rpu2_hb rpu1_h rpu1_hb r2g1 rep2_nc1 VDDIO VSSD rep_driver
xrep2_b2 en_rpu2_h en_rpu2_hb rpu2_h rpu2_hb r2g2 rep2_nc2 VDDIO VSSD rep_driver
xrep2_b3 en_rpu2_h en_rpu2_hb rpu3_h rpu3_hb r2g3 rep2_nc3 VDDIO VSSD rep_driver
xrep2_b4 en_rpu2_h en_rpu2_hb rpu4_h rpu4_hb r2g4 rep2_nc4 VDDIO VSSD rep_driver
xrepd_base en_rpd_h en_rpd_hb VDDIO VSSD repd_nc_base rdg_base VDDIO VSSD rep_driver
xrepd_b0 en_rpd_h en_rpd_hb rpd0_h rpd0_hb repd_nc0 rdg0 VDDIO VSSD rep_driver
xrepd_b1 en_rpd_h en_rpd_hb rpd1_h rpd1_hb repd_nc1 rdg1 VDDIO VSSD rep_driver
xrepd_b2 en_rpd_h en_rpd_hb rpd2_h rpd2_hb repd_nc2 rdg2 VDDIO VSSD rep_driver
xrepd_b3 en_rpd_h en_rpd_hb rpd3_h rpd3_hb repd_nc3 rdg3 VDDIO VSSD rep_driver
xrepd_b4 en_rpd_h en_rpd_hb rpd4_h rpd4_hb repd_nc4 rdg4 VDDIO VSSD rep_driver

* Leg arrays and replicas
xlegs PAD ZQ mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4
+ r1g_base r1g0 r1g1 r1g2 r1g3 r1g4 r2g_base r2g0 r2g1 r2g2 r2g3 r2g4
+ rdg_base rdg0 rdg1 rdg2 rdg3 rdg4 en_div_hb VDDIO VSSD VSSA legs
* Feeds from the edge of the drawn legs to the pad, the ZQ pin and the preamplifier
xwire_pad PAD VSSD wireload length=100 vias=2
xwire_zq ZQ VSSA wireload length=100 vias=2
xwire_mid mid VSSA wireload length=100 vias=2

* Threshold divider
xdivider en_div_h en_div_hb tap_hi tap_lo VDDIO VSSA divider
xwire_tap_hi tap_hi VSSA wireload length=100 vias=2
xwire_tap_lo tap_lo VSSA wireload length=100 vias=2

* Comparator
xbias en_bias nbias VDD VSSA bias
xpreamp ZQ tap_hi mid tap_lo outp outn en_a en_b nbias VDD VSSA preamp
xwire_outp outp VSSA wireload length=50 vias=2
xwire_outn outn VSSA wireload length=50 vias=2
xlatch outp outn strobe decision decisionb VDD VSSA latch

.ends zq_driver
