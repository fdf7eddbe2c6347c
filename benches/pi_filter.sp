pi_filter: loop gain of the loop-filter amplifier in its PI network
* ============================================================================
* pi_filter.sp        loop-filter amplifier stability by double injection
* ============================================================================
* Middlebrook's double injection at the amplifier's inverting input (between
* sum and inn): T = (Tv Ti - 1) / (Tv + Ti + 2), exact for any loading.

* supply and bias
vdd    vdd 0 {vdd}
ven    en_src 0 {vdd}
ren    en_src en 200
xbias  vdd 0 en nbias pbias vmid vb_rf vb_lo vb_in ready release bias

* multiplier as the current source, arms at their quiescent level
vacm   arm_src 0 {vdd-0.2}
rip    arm_src i_p 1.5k
rin    arm_src i_n 1.5k
rqp    arm_src q_p 1.5k
rqn    arm_src q_n 1.5k
xmult  vdd 0 i_p i_n q_p q_n nbias pbias sum multiplier

* filter under test, released
vrel   rel_src 0 {vdd}
rrel   rel_src run 200
xdut   vdd 0 sum inn vmid run nbias pbias vctrl loop_filter

* probe
vinj   inn sum dc 0 ac {va}
iinj   0 inn dc 0 ac {ia}
.param va=1 ia=0

* DC path for the operating point only. An inductor carries the
* multiplier's offset current without a voltage, where a resistor of some
* Mohm put several hundred mV on vctrl at fast_cold.
ldc    vctrl sum 1k

* VCO control input as the load, band pins from a 300 ohm source
vband  band_src 0 0
rb0    band_src band0 300
rb1    band_src band1 300
rb2    band_src band2 300
* VCO held off: its control input is the same gate, and a running ring
* leaves the AC operating point to a transient search
xvco   vdd 0 0 band2 band1 band0 vctrl vmid nbias lo_i_p lo_i_n lo_q_p lo_q_n vco_core
cw     vctrl 0 20f

.control
ac dec 20 1e5 2e9
let tv = -v(sum)/v(inn)
alterparam va=0
alterparam ia=1
reset
ac dec 20 1e5 2e9
let iv = i(vinj)
let ti = iv/(1-iv)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
meas ac dcgain_db find tdb at=1e5
let pm = 180+phu
let fu_mhz = fu/1e6
echo "pm_deg = $&pm"
echo "unity_mhz = $&fu_mhz"
echo "gain_db = $&dcgain_db"
.endc
.end
