comparator: decision time, small-input decisions and kickback onto the arm
* ============================================================================
* comparator.sp        slicer decision time and kickback
* ============================================================================

* ----------------------------------------------------------------------------
* Decision time at +-5 mV
* ----------------------------------------------------------------------------
vdd    vdd 0 {vdd}

* arm-like source: +-5 mV alternating per 40 ns bit, 1.5 kohm and 3.4 pF per side
vcm    cm 0 {vdd-0.2}
vdiff  diff 0 pulse(0.005 -0.005 40n 100p 100p 39.9n 80n)
ep     src_p cm diff 0 0.5
en     cm src_n diff 0 0.5
rp     src_p in_p 1.5k
rn     src_n in_n 1.5k
cp     in_p vdd 3.4p
cn     in_n vdd 3.4p

* bit clock at 25 MHz, rising 28 ns into each bit
vclk   clk_src 0 pulse(0 {vdd} 28n 100p 100p 19.9n 40n)
rclk   clk_src clk 200

xdut   vdd 0 clk in_p in_n data comparator
cload  data 0 20f

* ----------------------------------------------------------------------------
* Kickback onto the I arm
* ----------------------------------------------------------------------------
* The I arm comes from the front end and a Gilbert mixer with its own RC
* load. A second mixer on the same rx output and LO feeds an equal
* comparator held in reset, so the difference of the two arms is the
* kickback alone. FLIP inverts the carrier every bit, so both decisions are
* made.
vfe    vfe 0 {vdd}
ven    en_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren    en_src en_fe 200
xbias  vfe 0 en_fe nbias pbias vmid vb_rf vb_lo vb_in ready release bias

* carrier, 100 mV from 50 ohm, and FLIP toggling per bit
vrf    rf_src 0 sin(0 0.1 2e9 0 0 90)
rrf    rf_src rfin 50
vflip  flip_src 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n)
rflip  flip_src flip 10k

xmod   vfe 0 rfin flip vb_in gate_p gate_n test_modulator
xrx    vfe 0 gate_p gate_n nbias rf_p rf_n rx_input

* LO I, 50 ps edges through 200 ohm
vlo_p  lo_src_p 0 pulse(0.05 {vdd-0.05} 350p 50p 50p 200p 500p)
vlo_n  lo_src_n 0 pulse(0.05 {vdd-0.05} 100p 50p 50p 200p 500p)
rlo_p  lo_src_p lo_p 200
rlo_n  lo_src_n lo_n 200

xmix   vfe 0 rf_p rf_n lo_p lo_n vb_rf vb_lo arm_p arm_n gilbert
xmix_r vfe 0 rf_p rf_n lo_p lo_n vb_rf vb_lo ref_p ref_n gilbert

xslice vfe 0 clk arm_p arm_n slice_data comparator
xidle  vfe 0 0 ref_p ref_n idle_data comparator
cslice slice_data 0 20f
cidle  idle_data 0 20f

* multiplier gates and wire loads, as in the arm bench
cmul_p arm_p 0 40f
cmul_n arm_n 0 40f
cref_p ref_p 0 40f
cref_n ref_n 0 40f
cw_gp  gate_p 0 10f
cw_gn  gate_n 0 10f
cw_rfp rf_p 0 20f
cw_rfn rf_n 0 20f
cw_lp  lo_p 0 40f
cw_ln  lo_n 0 40f

.control
set noaskquit
save time v(vdd) i(vdd) v(clk) v(data) v(arm_p) v(arm_n) v(ref_p) v(ref_n) v(slice_data)

let decision_ns       = -999
let energy_fj_per_bit = -999
let kickback_mv       = -999
let kickback_diff_mv  = -999
let sign_errors       = -999

tran 1p 200n 0 4p
if time[length(time)-1] ge 199.9e-9

* decision time and energy
  meas tran t_fall trig v(clk) val=0.6 rise=2 targ v(data) val=0.6 fall=1 td=60n
  meas tran t_rise trig v(clk) val=0.6 rise=3 targ v(data) val=0.6 rise=1 td=100n
  meas tran vsup   avg v(vdd) from=40n to=200n
  meas tran energy integ i(vdd) from=40n to=200n
  let decision_ns       = max(t_rise, t_fall)*1e9
  let energy_fj_per_bit = -energy*vsup/4*1e15

* kickback from the first bit after the bias has settled
  let kick_p = v(arm_p) - v(ref_p)
  let kick_n = v(arm_n) - v(ref_n)
  let kick_d = kick_p - kick_n
  meas tran kp_max max kick_p from=60n to=200n
  meas tran kp_min min kick_p from=60n to=200n
  meas tran kn_max max kick_n from=60n to=200n
  meas tran kn_min min kick_n from=60n to=200n
  meas tran kd_max max kick_d from=60n to=200n
  meas tran kd_min min kick_d from=60n to=200n
  let kick_p_peak      = max(abs(kp_max), abs(kp_min))
  let kick_n_peak      = max(abs(kn_max), abs(kn_min))
  let kickback_mv      = 1000*max(kick_p_peak, kick_n_peak)
  let kickback_diff_mv = 1000*max(abs(kd_max), abs(kd_min))

* DATA 10 ns after each edge against the arm's sign at the edge
  let arm_d = v(arm_p) - v(arm_n)
  meas tran arm1  find arm_d at=68n
  meas tran arm2  find arm_d at=108n
  meas tran arm3  find arm_d at=148n
  meas tran arm4  find arm_d at=188n
  meas tran data1 find v(slice_data) at=78n
  meas tran data2 find v(slice_data) at=118n
  meas tran data3 find v(slice_data) at=158n
  meas tran data4 find v(slice_data) at=198n
  let sign_errors = (arm1 gt 0) ne (data1 gt vsup/2)
  let sign_errors = sign_errors + ((arm2 gt 0) ne (data2 gt vsup/2))
  let sign_errors = sign_errors + ((arm3 gt 0) ne (data3 gt vsup/2))
  let sign_errors = sign_errors + ((arm4 gt 0) ne (data4 gt vsup/2))
end

echo "decision_ns = $&decision_ns"
echo "energy_fj_per_bit = $&energy_fj_per_bit"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "sign_errors = $&sign_errors"

.endc
.end
