* Data path from din to the leg gates

.subckt predriver din off drive_h slew_h slew_hb pu0 pu1 pu2 pu3 pu4 pd0b pd1b pd2b pd3b pd4b
+ gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4 VDD VDDIO VSSD

* Shift data to VDDIO
xls_data din data datab off VDD VDDIO VSSD ls_data
xwire_data data VSSD wireload length=50 vias=2
xwire_datab datab VSSD wireload length=50 vias=2
xwire_drive drive_h VSSD wireload length=100 vias=2

* Split into phases
xbbm data datab drive_h up dnb up_s dnb_s VDDIO VSSD bbm
* bbm outputs run past all six leg drivers
xwire_up up VSSD wireload length=400 vias=7
xwire_dnb dnb VSSD wireload length=400 vias=7
xwire_up_s up_s VSSD wireload length=60 vias=2
xwire_dnb_s dnb_s VSSD wireload length=60 vias=2
xwire_slew_h slew_h VSSD wireload length=150 vias=3
xwire_slew_hb slew_hb VSSD wireload length=150 vias=3

* Late phases for the binary legs
* With slew_h low, as por holds it, up_held stays low and dn_free high, so the binary legs follow up and dnb as in fast mode.
xslew_delay up dnb slew_h slew_hb up_held dn_free VDDIO VSSD slew_delay
xwire_up_held up_held VSSD wireload length=350 vias=6
xwire_dn_free dn_free VSSD wireload length=350 vias=6

* Slow turn-on of the base leg
xslew_base up_s dnb_s slew_h slew_hb pu0 pu1 pu2 pu3 pu4 pd0b pd1b pd2b pd3b pd4b gp_base gn_base VDDIO VSSD slew_base

* Leg drivers
* In slow mode slew_base turns the base leg on at the edge, each binary leg's weak ramp device starts its turn-on, and the binary legs' fast turn-on devices join after the delay of slew_delay.
xdrv_base up dnb slew_h slew_hb VDDIO VSSD gp_base gn_base VDDIO VSSD leg_driver weight=12 hold=4
xdrv_b0 up dnb up_held dn_free pu0 pd0b gp0 gn0 VDDIO VSSD leg_driver weight=1
xdrv_b1 up dnb up_held dn_free pu1 pd1b gp1 gn1 VDDIO VSSD leg_driver weight=2
xdrv_b2 up dnb up_held dn_free pu2 pd2b gp2 gn2 VDDIO VSSD leg_driver weight=4
xdrv_b3 up dnb up_held dn_free pu3 pd3b gp3 gn3 VDDIO VSSD leg_driver weight=8
xdrv_b4 up dnb up_held dn_free pu4 pd4b gp4 gn4 VDDIO VSSD leg_driver weight=16

* Leg gate feeds to the edge of the drawn legs
* The wiring inside the legs comes from their extraction.
xwire_gp_base gp_base VSSD wireload length=100 vias=2
xwire_gn_base gn_base VSSD wireload length=100 vias=2
xwire_gp0 gp0 VSSD wireload length=100 vias=2
xwire_gn0 gn0 VSSD wireload length=100 vias=2
xwire_gp1 gp1 VSSD wireload length=100 vias=2
xwire_gn1 gn1 VSSD wireload length=100 vias=2
xwire_gp2 gp2 VSSD wireload length=100 vias=2
xwire_gn2 gn2 VSSD wireload length=100 vias=2
xwire_gp3 gp3 VSSD wireload length=100 vias=2
xwire_gn3 gn3 VSSD wireload length=100 vias=2
xwire_gp4 gp4 VSSD wireload length=100 vias=2
xwire_gn4 gn4 VSSD wireload length=100 vias=2

.ends predriver
