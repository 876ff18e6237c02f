* Disquad clock buffer testbench
.include kit_tt.inc
.include ../../spice/clock_buffer.sp
.include ../../spice/core.sp

.param fclk=16e9 pin_amp=0.15 ramp=0.25e-9

* supplies and bias
Vcc vcc 0 {vdd}
Vclk vcc vcc_clock 0
Vvss vss 0 0
Vckcm vckcm 0 {vdd-0.6}
Ibt vcc vbt 1m
XQbt vbt vbt vbt_e vss npn13G2 Nx=1
XRbt vbt_e vss vss rppd w=1u l=0.5u
Vicm vicm 0 1.30
Vinp inp 0 1.30
Vinn inn 0 1.30
* stacked levels at tt
Vs vs 0 1.70
Vrb vrb 0 2.37
Ibn vcc vbn 0.28m
XMbn vbn vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* clock sources, 50 ohm each, EMF twice the pin amplitude, Q lags I
Bip eip 0 V = v(vckcm) + 2*pin_amp*cos(2*pi*fclk*time)*min(time/ramp, 1)
Bin ein 0 V = v(vckcm) - 2*pin_amp*cos(2*pi*fclk*time)*min(time/ramp, 1)
Bqp eqp 0 V = v(vckcm) + 2*pin_amp*sin(2*pi*fclk*time)*min(time/ramp, 1)
Bqn eqn 0 V = v(vckcm) - 2*pin_amp*sin(2*pi*fclk*time)*min(time/ramp, 1)
Rsip eip ckip 50
Rsin ein ckin 50
Rsqp eqp ckqp 50
Rsqn eqn ckqn 50

Xclk ckip ckin ckqp ckqn vckcm s0 s1 s2 s3 r0 r1 r2 r3 vs vrb vbt vcc_clock vss clock_buffer
Xcore inp inn vicm vbn s0 s1 s2 s3 r0 r1 r2 r3 h0p h0n h1p h1n h2p h2n h3p h3n vcc vss core

* wiring from the buffer to the core
Cw_s0 s0 vss 20f
Cw_s1 s1 vss 20f
Cw_s2 s2 vss 20f
Cw_s3 s3 vss 20f
Cw_r0 r0 vss 20f
Cw_r1 r1 vss 20f
Cw_r2 r2 vss 20f
Cw_r3 r3 vss 20f

.control
save i(vclk) v(vcc) v(vbt) ckip ckin ckqp ckqn s0 s1 s2 s3 r0 r1 r2 r3
+ h0p h0n h1p h1n h2p h2n h3p h3n
+ xclk.ibuf_p xclk.ibuf_n xclk.qbuf_p xclk.qbuf_n
+ xclk.iin_ba xclk.iin_bb xclk.qin_ba xclk.qin_bb xclk.iin_ea xclk.iin_eb xclk.qin_ea xclk.qin_eb
+ xclk.ist_ea xclk.ist_eb xclk.qst_ea xclk.qst_eb xclk.ds0 xclk.ds1 xclk.ds2 xclk.ds3
+ xclk.irs_p xclk.irs_n xclk.qrs_p xclk.qrs_n xclk.irs_e xclk.qrs_e
+ xclk.irs_ea xclk.irs_eb xclk.qrs_ea xclk.qrs_eb
+ xclk.iin_ua1 xclk.iin_ub1 xclk.qin_ua1 xclk.qin_ub1 xclk.ist_ua1 xclk.ist_ub1 xclk.qst_ua1 xclk.qst_ub1 xclk.irs_u1 xclk.qrs_u1
tran 0.25p 1n 0 0.5p

* last four periods
let t1 = 0.75e-9
let t2 = 1e-9
let period = 62.5e-12

meas tran supply_avg avg i(vclk) from=$&t1 to=$&t2
let supply_ma = 1000*supply_avg
echo "supply_ma = $&supply_ma"

foreach line s0 s1 s2 s3 r0 r1 r2 r3
  meas tran hi max v($line) from=$&t1 to=$&t2
  meas tran lo min v($line) from=$&t1 to=$&t2
  meas tran mean avg v($line) from=$&t1 to=$&t2
  let amp = (hi - lo)/2
  echo "{$line}_amp = $&amp"
  echo "{$line}_cm = $&mean"
end

* hand-overs, S_m = S_(m+1) with S_m falling
meas tran x01 when v(s0)=v(s1) fall=1 from=$&t1
meas tran x12 when v(s1)=v(s2) fall=1 from=$&x01
meas tran x23 when v(s2)=v(s3) fall=1 from=$&x12
meas tran x30 when v(s3)=v(s0) fall=1 from=$&x23
let x01_ps = 1e12*x01
let x12_ps = 1e12*(x12 - x01)
let x23_ps = 1e12*(x23 - x01)
let x30_ps = 1e12*(x30 - x01)
echo "cross01_ps = $&x01_ps"
echo "cross12_after01_ps = $&x12_ps"
echo "cross23_after01_ps = $&x23_ps"
echo "cross30_after01_ps = $&x30_ps"

* crossing slope, for comparison a 0.3 V sine gives 42.7 mV/ps
let ta = x01 - 1e-12
let tb = x01 + 1e-12
meas tran s0a find v(s0) at=$&ta
meas tran s1a find v(s1) at=$&ta
meas tran s0b find v(s0) at=$&tb
meas tran s1b find v(s1) at=$&tb
let slope01 = 1e3*((s0a - s1a) - (s0b - s1b))/2
echo "cross01_slope_mv_per_ps = $&slope01"

* delay from the input zero crossing to the output one
meas tran in_i when v(ckip)=v(ckin) fall=1 from=$&t1
meas tran in_q when v(ckqp)=v(ckqn) fall=1 from=$&t1
meas tran out_si when v(s0)=v(s2) fall=1 from=$&in_i
meas tran out_sq when v(s1)=v(s3) fall=1 from=$&in_q
meas tran out_ri when v(r1)=v(r3) fall=1 from=$&in_i
meas tran out_rq when v(r2)=v(r0) fall=1 from=$&in_q
let delay_si = 1e12*(out_si - in_i)
let delay_sq = 1e12*(out_sq - in_q)
let delay_ri = 1e12*(out_ri - in_i)
let delay_rq = 1e12*(out_rq - in_q)
echo "delay_steer_i_ps = $&delay_si"
echo "delay_steer_q_ps = $&delay_sq"
echo "delay_reset_i_ps = $&delay_ri"
echo "delay_reset_q_ps = $&delay_rq"

* hold nodes fall in their own window and reset afterwards, times from the window centre
meas tran h0_hi max v(h0p) from=$&t1 to=$&t2
meas tran h0_lo min v(h0p) from=$&t1 to=$&t2
let h0_swing = h0_hi - h0_lo
let h0_mid = (h0_hi + h0_lo)/2
let h0_centre = (x30 + x01 + period)/2
meas tran h0_fall when v(h0p)=$&h0_mid fall=1 from=$&x30
meas tran h0_rise when v(h0p)=$&h0_mid rise=1 from=$&h0_fall
let h0_fall_ps = 1e12*(h0_fall - h0_centre)
let h0_rise_ps = 1e12*(h0_rise - h0_centre)
echo "h0p_swing = $&h0_swing"
echo "h0p_fall_ps = $&h0_fall_ps"
echo "h0p_reset_ps = $&h0_rise_ps"

meas tran h1_hi max v(h1p) from=$&t1 to=$&t2
meas tran h1_lo min v(h1p) from=$&t1 to=$&t2
let h1_swing = h1_hi - h1_lo
let h1_mid = (h1_hi + h1_lo)/2
let h1_centre = (x01 + x12)/2
meas tran h1_fall when v(h1p)=$&h1_mid fall=1 from=$&x01
meas tran h1_rise when v(h1p)=$&h1_mid rise=1 from=$&h1_fall
let h1_fall_ps = 1e12*(h1_fall - h1_centre)
let h1_rise_ps = 1e12*(h1_rise - h1_centre)
echo "h1p_swing = $&h1_swing"
echo "h1p_fall_ps = $&h1_fall_ps"
echo "h1p_reset_ps = $&h1_rise_ps"

meas tran h2_hi max v(h2p) from=$&t1 to=$&t2
meas tran h2_lo min v(h2p) from=$&t1 to=$&t2
let h2_swing = h2_hi - h2_lo
let h2_mid = (h2_hi + h2_lo)/2
let h2_centre = (x12 + x23)/2
meas tran h2_fall when v(h2p)=$&h2_mid fall=1 from=$&x12
meas tran h2_rise when v(h2p)=$&h2_mid rise=1 from=$&h2_fall
let h2_fall_ps = 1e12*(h2_fall - h2_centre)
let h2_rise_ps = 1e12*(h2_rise - h2_centre)
echo "h2p_swing = $&h2_swing"
echo "h2p_fall_ps = $&h2_fall_ps"
echo "h2p_reset_ps = $&h2_rise_ps"

meas tran h3_hi max v(h3p) from=$&t1 to=$&t2
meas tran h3_lo min v(h3p) from=$&t1 to=$&t2
let h3_swing = h3_hi - h3_lo
let h3_mid = (h3_hi + h3_lo)/2
let h3_centre = (x23 + x30)/2
meas tran h3_fall when v(h3p)=$&h3_mid fall=1 from=$&x23
meas tran h3_rise when v(h3p)=$&h3_mid rise=1 from=$&h3_fall
let h3_fall_ps = 1e12*(h3_fall - h3_centre)
let h3_rise_ps = 1e12*(h3_rise - h3_centre)
echo "h3p_swing = $&h3_swing"
echo "h3p_fall_ps = $&h3_fall_ps"
echo "h3p_reset_ps = $&h3_rise_ps"

* worst Vce, forward Vbc and reverse Vbe of the buffer devices, clocks stopped at t=0 then running
let w = v(xclk.ibuf_n) - v(xclk.iin_ea)
let u = v(xclk.ibuf_p) - v(xclk.iin_eb)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qbuf_n) - v(xclk.qin_ea)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qbuf_p) - v(xclk.qin_eb)
let w = (w + u + abs(w - u))/2
let vce_input = vecmax(w)
echo "vce_input = $&vce_input"
let w = v(xclk.iin_ba) - v(xclk.ibuf_n)
let u = v(xclk.iin_bb) - v(xclk.ibuf_p)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qin_ba) - v(xclk.qbuf_n)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qin_bb) - v(xclk.qbuf_p)
let w = (w + u + abs(w - u))/2
let vbc_input = vecmax(w)
echo "vbc_input = $&vbc_input"
let w = v(xclk.iin_ea) - v(xclk.iin_ba)
let u = v(xclk.iin_eb) - v(xclk.iin_bb)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qin_ea) - v(xclk.qin_ba)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qin_eb) - v(xclk.qin_bb)
let w = (w + u + abs(w - u))/2
let veb_input = vecmax(w)
echo "veb_input = $&veb_input"
let w = v(xclk.ds0) - v(xclk.ist_ea)
let u = v(xclk.ds2) - v(xclk.ist_eb)
let w = (w + u + abs(w - u))/2
let u = v(xclk.ds1) - v(xclk.qst_ea)
let w = (w + u + abs(w - u))/2
let u = v(xclk.ds3) - v(xclk.qst_eb)
let w = (w + u + abs(w - u))/2
let vce_steer = vecmax(w)
echo "vce_steer = $&vce_steer"
let w = v(xclk.ibuf_n) - v(xclk.ds0)
let u = v(xclk.ibuf_p) - v(xclk.ds2)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qbuf_n) - v(xclk.ds1)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qbuf_p) - v(xclk.ds3)
let w = (w + u + abs(w - u))/2
let vbc_steer = vecmax(w)
echo "vbc_steer = $&vbc_steer"
let w = v(xclk.ist_ea) - v(xclk.ibuf_n)
let u = v(xclk.ist_eb) - v(xclk.ibuf_p)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qst_ea) - v(xclk.qbuf_n)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qst_eb) - v(xclk.qbuf_p)
let w = (w + u + abs(w - u))/2
let veb_steer = vecmax(w)
echo "veb_steer = $&veb_steer"
let w = v(xclk.irs_p) - v(xclk.irs_ea)
let u = v(xclk.irs_n) - v(xclk.irs_eb)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qrs_p) - v(xclk.qrs_ea)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qrs_n) - v(xclk.qrs_eb)
let w = (w + u + abs(w - u))/2
let vce_reset = vecmax(w)
echo "vce_reset = $&vce_reset"
let w = v(xclk.ibuf_n) - v(xclk.irs_p)
let u = v(xclk.ibuf_p) - v(xclk.irs_n)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qbuf_n) - v(xclk.qrs_p)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qbuf_p) - v(xclk.qrs_n)
let w = (w + u + abs(w - u))/2
let vbc_reset = vecmax(w)
echo "vbc_reset = $&vbc_reset"
let w = v(xclk.irs_ea) - v(xclk.ibuf_n)
let u = v(xclk.irs_eb) - v(xclk.ibuf_p)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qrs_ea) - v(xclk.qbuf_n)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qrs_eb) - v(xclk.qbuf_p)
let w = (w + u + abs(w - u))/2
let veb_reset = vecmax(w)
echo "veb_reset = $&veb_reset"
let w = v(xclk.iin_ea) - v(xclk.iin_ua1)
let u = v(xclk.iin_eb) - v(xclk.iin_ub1)
let w = (w + u + abs(w - u))/2
let u = v(xclk.ist_ea) - v(xclk.ist_ua1)
let w = (w + u + abs(w - u))/2
let u = v(xclk.ist_eb) - v(xclk.ist_ub1)
let w = (w + u + abs(w - u))/2
let u = v(xclk.irs_e) - v(xclk.irs_u1)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qin_ea) - v(xclk.qin_ua1)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qin_eb) - v(xclk.qin_ub1)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qst_ea) - v(xclk.qst_ua1)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qst_eb) - v(xclk.qst_ub1)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qrs_e) - v(xclk.qrs_u1)
let w = (w + u + abs(w - u))/2
let vce_tail = vecmax(w)
echo "vce_tail = $&vce_tail"
let w = v(vbt) - v(xclk.iin_ea)
let u = v(vbt) - v(xclk.iin_eb)
let w = (w + u + abs(w - u))/2
let u = v(vbt) - v(xclk.ist_ea)
let w = (w + u + abs(w - u))/2
let u = v(vbt) - v(xclk.ist_eb)
let w = (w + u + abs(w - u))/2
let u = v(vbt) - v(xclk.irs_e)
let w = (w + u + abs(w - u))/2
let u = v(vbt) - v(xclk.qin_ea)
let w = (w + u + abs(w - u))/2
let u = v(vbt) - v(xclk.qin_eb)
let w = (w + u + abs(w - u))/2
let u = v(vbt) - v(xclk.qst_ea)
let w = (w + u + abs(w - u))/2
let u = v(vbt) - v(xclk.qst_eb)
let w = (w + u + abs(w - u))/2
let u = v(vbt) - v(xclk.qrs_e)
let w = (w + u + abs(w - u))/2
let vbc_tail = vecmax(w)
echo "vbc_tail = $&vbc_tail"
let w = v(xclk.iin_ua1) - v(vbt)
let u = v(xclk.iin_ub1) - v(vbt)
let w = (w + u + abs(w - u))/2
let u = v(xclk.ist_ua1) - v(vbt)
let w = (w + u + abs(w - u))/2
let u = v(xclk.ist_ub1) - v(vbt)
let w = (w + u + abs(w - u))/2
let u = v(xclk.irs_u1) - v(vbt)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qin_ua1) - v(vbt)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qin_ub1) - v(vbt)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qst_ua1) - v(vbt)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qst_ub1) - v(vbt)
let w = (w + u + abs(w - u))/2
let u = v(xclk.qrs_u1) - v(vbt)
let w = (w + u + abs(w - u))/2
let veb_tail = vecmax(w)
echo "veb_tail = $&veb_tail"
.endc
.end
