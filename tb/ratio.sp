* Main against replica conductance of the drawn legs

.include ../ip/legs.spice
.param vdd=1.8 vddio=3.3
.param code=16 pu=1
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

* Supplies
vvddio vddio 0 {vddio}
vvssd vssd 0 0
vvssa vssa 0 0

* Pad and replica nodes held at VDDIO/2
vpad pad 0 {vddio/2}
vzq zq 0 {vddio/2}
vmid mid 0 {vddio/2}

* Pull-up gates, 0 V when on: main and both replicas at the same code
vgp_base gp_base_d 0 {vddio*(1-pu)}
vgp0 gp0_d 0 {vddio*(1-pu*bit0)}
vgp1 gp1_d 0 {vddio*(1-pu*bit1)}
vgp2 gp2_d 0 {vddio*(1-pu*bit2)}
vgp3 gp3_d 0 {vddio*(1-pu*bit3)}
vgp4 gp4_d 0 {vddio*(1-pu*bit4)}
rgp_base gp_base_d gp_base 1k
rgp0 gp0_d gp0 1k
rgp1 gp1_d gp1 1k
rgp2 gp2_d gp2 1k
rgp3 gp3_d gp3 1k
rgp4 gp4_d gp4 1k
rr1g_base gp_base_d r1g_base 1k
rr1g0 gp0_d r1g0 1k
rr1g1 gp1_d r1g1 1k
rr1g2 gp2_d r1g2 1k
rr1g3 gp3_d r1g3 1k
rr1g4 gp4_d r1g4 1k
rr2g_base gp_base_d r2g_base 1k
rr2g0 gp0_d r2g0 1k
rr2g1 gp1_d r2g1 1k
rr2g2 gp2_d r2g2 1k
rr2g3 gp3_d r2g3 1k
rr2g4 gp4_d r2g4 1k

* Pull-down gates, VDDIO when on: main and RPD at the same code
vgn_base gn_base_d 0 {vddio*(1-pu)}
vgn0 gn0_d 0 {vddio*(1-pu)*bit0}
vgn1 gn1_d 0 {vddio*(1-pu)*bit1}
vgn2 gn2_d 0 {vddio*(1-pu)*bit2}
vgn3 gn3_d 0 {vddio*(1-pu)*bit3}
vgn4 gn4_d 0 {vddio*(1-pu)*bit4}
rgn_base gn_base_d gn_base 1k
rgn0 gn0_d gn0 1k
rgn1 gn1_d gn1 1k
rgn2 gn2_d gn2 1k
rgn3 gn3_d gn3 1k
rgn4 gn4_d gn4 1k
rrdg_base gn_base_d rdg_base 1k
rrdg0 gn0_d rdg0 1k
rrdg1 gn1_d rdg1 1k
rrdg2 gn2_d rdg2 1k
rrdg3 gn3_d rdg3 1k
rrdg4 gn4_d rdg4 1k

* Midpoint clamp off
vclamp clamp_d 0 0
rclamp clamp_d clamp 1k

xlegs pad zq mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4
+ r1g_base r1g0 r1g1 r1g2 r1g3 r1g4 r2g_base r2g0 r2g1 r2g2 r2g3 r2g4
+ rdg_base rdg0 rdg1 rdg2 rdg3 rdg4 clamp vddio vssd vssa legs

.control
set num_threads=1
set worst = -1
set valid = 1

* Step codes and halves in one sample
foreach value 4 16 27
  foreach half 1 0
    alterparam code = $value
    alterparam pu = $half
    reset
    op

    * Pull-up half: main against RPU1 and against RPU2
    if $half = 1
      let main = i(vpad)
      let rpu1 = i(vzq)
      let rpu2 = i(vmid)
      if rpu1 <= 0 or rpu2 <= 0 or main <= 0
        set valid = 0
      else
        let error1 = 100*abs(main/(4*rpu1) - 1)
        let error2 = 100*abs(main/(4*rpu2) - 1)
        echo code $value pull-up main $&main A, RPU1 $&rpu1 A, RPU2 $&rpu2 A
        echo code $value pull-up error RPU1 $&error1 %, RPU2 $&error2 %
        if error1 > $worst
          set worst = "$&error1"
        end
        if error2 > $worst
          set worst = "$&error2"
        end
      end
    end

    * Pull-down half: main against RPD
    if $half = 0
      let main = -i(vpad)
      let rpd = -i(vmid)
      if rpd <= 0 or main <= 0
        set valid = 0
      else
        let error3 = 100*abs(main/(4*rpd) - 1)
        echo code $value pull-down main $&main A, RPD $&rpd A, error $&error3 %
        if error3 > $worst
          set worst = "$&error3"
        end
      end
    end
  end
end

* Print the figure only when every step gave a positive current
if $valid = 1
  echo ratio_error_pct = $worst
else
  echo ratio: a replica or main current was not positive, no figure
end
.endc

.end
