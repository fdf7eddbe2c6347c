* ============================================================================
* vco_core.spice       quadrature current-starved ring VCO with bands
* ============================================================================

* ----------------------------------------------------------------------------
* Delay stage
* ----------------------------------------------------------------------------
* The pull-ups take their gates from the stage before (skew_p, skew_n), which
* leads the stage's own input by one stage delay. The pull-up then turns on
* early, and the ring runs about 1.5 times faster at the same rail voltage,
* which is what lets the top band reach 2 GHz at 1.08 V. The PMOS bulks sit
* on the starved rail, so the pull-up keeps its threshold when the rail drops.
.subckt vco_stage rail vss in_p in_n skew_p skew_n out_p out_n

* inverters
* 8 um fingers, contacted at one end: the gate poly's RC is about 2 ps,
* well under the 30 to 60 ps stage delay at 2 to 4 GHz.
XP1 out_n skew_p rail rail sg13_lv_pmos w=32u l=0.13u ng=4  $ 2x the NMOS: equal edges
XN1 out_n in_p   vss  vss  sg13_lv_nmos w=16u l=0.13u ng=2  $ reaches 2.1 GHz at slow with LO load
XP2 out_p skew_n rail rail sg13_lv_pmos w=32u l=0.13u ng=4  $ as XP1
XN2 out_p in_n   vss  vss  sg13_lv_nmos w=16u l=0.13u ng=2  $ as XN1

* cross-coupled inverters
* Weaker pairs let the skewed ring fall into a second mode with little swing.
* An 8 um NMOS finger carries about 18% more per um than a 4 um one, so
* XN3 is 5u to keep a quarter of the inverter's drive.
XP3 out_n out_p  rail rail sg13_lv_pmos w=6u  l=0.13u       $ 0.19 of the inverter
XN3 out_n out_p  vss  vss  sg13_lv_nmos w=5u  l=0.13u       $ 0.25 of the inverter's drive
XP4 out_p out_n  rail rail sg13_lv_pmos w=6u  l=0.13u       $ as XP3
XN4 out_p out_n  vss  vss  sg13_lv_nmos w=5u  l=0.13u       $ as XN3
.ends vco_stage

* ----------------------------------------------------------------------------
* Mixer LO input replica
* ----------------------------------------------------------------------------
.subckt vco_lo_dummy lo vss vmid
XC1 lo   gate cap_cmim w=8u l=8u                 $ same as the mixer coupling cap
XM1 vss  gate vss vss sg13_lv_nmos w=8u l=0.13u  $ gates of the two mixer switches
XR1 gate vmid vss rsil w=0.5u l=1470u            $ 20 kohm, as the mixer bias
.ends vco_lo_dummy

* ----------------------------------------------------------------------------
* VCO core
* ----------------------------------------------------------------------------
.subckt vco_core vdd vss en band2 band1 band0 vctrl vmid nbias lo_i_p lo_i_n lo_q_p lo_q_n

* enable inverter
XMEP   en_b   en     vdd    vdd sg13_lv_pmos w=8u    l=0.13u       $ drives the kick cap
XMEN   en_b   en     vss    vss sg13_lv_nmos w=4u    l=0.13u       $ half the PMOS

* tuning V-to-I
* Both tails and the fixed current are two bias units, so ptune carries
* about 80 uA at VMID, and XRV plus 2/gm gives about 0.3 of it per volt at
* typ. Every band current is a copy of ptune, so K_v/f0 is the same in every
* band. Below about 0.4 V XMVA runs out of headroom and only XMF remains, so
* the low end of each band falls further than K_v predicts.
* This chain runs whenever nbias does and is not gated by EN, because
* charging ptune and ntune from zero took 3 ns of the start at slow_cold.
* EN stops the band and ring currents, and nbias is off while the IP sleeps.
XMVA   ptune  vctrl  srca   vss sg13_lv_nmos w=20u   l=0.5u  ng=2  $ low Vgs, 10 um2 on vctrl as before
XMVB   vdd    vmid   srcb   vss sg13_lv_nmos w=20u   l=0.5u  ng=2  $ as XMVA
XRV    srca   srcb   vss    rsil w=0.5u l=2640u                    $ 36 kohm, sets K_v/f0
XMTA   srca   nbias  vss    vss sg13_lv_nmos w=4u    l=0.5u  ng=2  $ two units: 42 uA
XMTB   srcb   nbias  vss    vss sg13_lv_nmos w=4u    l=0.5u  ng=2  $ as XMTA
XMF    ptune  nbias  vss    vss sg13_lv_nmos w=4u    l=0.5u  ng=2  $ fixed share, floor at low vctrl

* tuned unit current
XMPT   ptune  ptune  vdd    vdd sg13_lv_pmos w=20u   l=0.5u  ng=2  $ diode at 4 uA/um
XMPM   ntune  ptune  vdd    vdd sg13_lv_pmos w=20u   l=0.5u  ng=2  $ 1:1 into ntune
XMNT   ntune  ntune  vss    vss sg13_lv_nmos w=8u    l=0.5u  ng=2  $ same density as nbias

* band current
* The switches are L = 0.5 um, because at L = 0.13 um their threshold at
* slow_cold leaves them almost off with the source at pctl.
XMB0   dactop ntune  vss    vss sg13_lv_nmos w=6.8u  l=0.5u  ng=2  $ 4.5 units: band 0 covers at fast_cold
XMB1   dac0   ntune  vss    vss sg13_lv_nmos w=3.93u l=0.5u        $ 2.6 units: band 7 covers at slow_cold
XMS1   dactop band0  dac0   vss sg13_lv_nmos w=5u    l=0.5u        $ switch, low drop at slow_cold
XMB2   dac1   ntune  vss    vss sg13_lv_nmos w=7.85u l=0.5u  ng=2  $ two steps
XMS2   dactop band1  dac1   vss sg13_lv_nmos w=10u   l=0.5u        $ switch, low drop at slow_cold
XMB3   dac2   ntune  vss    vss sg13_lv_nmos w=15.7u l=0.5u  ng=4  $ four steps
XMS3   dactop band2  dac2   vss sg13_lv_nmos w=20u   l=0.5u  ng=2  $ switch, low drop at slow_cold
XMED   pctl   en     dactop vss sg13_lv_nmos w=20u   l=0.5u  ng=2  $ enable, low drop at band 7

* control diode and rail sources
* The kick cap pulls pctl most of the way to its operating point when
* enable rises, because the diode current alone would take several ns to
* discharge the rail source gates.
XMD    pctl   pctl   vdd    vdd sg13_lv_pmos w=24u   l=0.13u ng=2  $ 1:26.7 to the rail, 12u fingers as XMR
XCK    pctl   en_b   cap_cmim w=20u l=20u                          $ 0.60 pF: lands band 0 at 0.3 V on its final pctl at slow_cold
XMDO   pctl   en     vdd    vdd sg13_lv_pmos w=2u    l=0.13u       $ holds the sources off in sleep
* pctl carries bias only, so the fingers are long: 12.3 um gives a gate RC
* near 4 ps. The kit's PMOS model loses drain current per um above about
* 12.5 um a finger (0.97 at 14 um, 0.5 at 20 um), so no finger is wider.
XMR1   rail   pctl   vdd    vdd sg13_lv_pmos w=160u  l=0.13u ng=13 $ one per stage
XMR2   rail   pctl   vdd    vdd sg13_lv_pmos w=160u  l=0.13u ng=13 $ as XMR1
XMR3   rail   pctl   vdd    vdd sg13_lv_pmos w=160u  l=0.13u ng=13 $ as XMR1
XMR4   rail   pctl   vdd    vdd sg13_lv_pmos w=160u  l=0.13u ng=13 $ as XMR1

* ring, swapped at the closure
X1 rail vss ring4_n ring4_p lo_q_n  lo_q_p  lo_i_p  lo_i_n  vco_stage
X2 rail vss lo_i_p  lo_i_n  ring4_n ring4_p ring2_p ring2_n vco_stage
X3 rail vss ring2_p ring2_n lo_i_p  lo_i_n  lo_q_p  lo_q_n  vco_stage
X4 rail vss lo_q_p  lo_q_n  ring2_p ring2_n ring4_p ring4_n vco_stage

* sleep state
* Every out_p is pulled high and every out_n low, except lo_i_p: X1's
* pull-down has ring4_p on its gate, so it holds lo_i_p low in sleep and a
* pull-up there would only fight it. That is stage 1 half way through its
* next edge, so the wave starts in the intended direction. XMSP1 stays as
* a load with its gate off, so the four stages see the same devices.
* The pull-ups are weak on purpose. An out_p held high forward-biases the
* stage's PMOS drains into the floating rail, and the rail then feeds the
* out_n nodes held low, so sleep current follows the pull-up's strength.
XMSP1  lo_i_p  vdd    vdd    vdd sg13_lv_pmos w=1u    l=2u          $ load only, gate off
XMSN1  lo_i_n  en_b   vss    vss sg13_lv_nmos w=1u    l=0.13u       $ minimum load on the ring
XMSP2  ring2_p en     vdd    vdd sg13_lv_pmos w=1u    l=2u          $ a few uA: sleep current
XMSN2  ring2_n en_b   vss    vss sg13_lv_nmos w=1u    l=0.13u       $ as XMSN1
XMSP3  lo_q_p  en     vdd    vdd sg13_lv_pmos w=1u    l=2u          $ as XMSP2
XMSN3  lo_q_n  en_b   vss    vss sg13_lv_nmos w=1u    l=0.13u       $ as XMSN1
XMSP4  ring4_p en     vdd    vdd sg13_lv_pmos w=1u    l=2u          $ as XMSP2
XMSN4  ring4_n en_b   vss    vss sg13_lv_nmos w=1u    l=0.13u       $ as XMSN1

* dummy LO loads
XD1 ring2_p vss vmid vco_lo_dummy
XD2 ring2_n vss vmid vco_lo_dummy
XD3 ring4_p vss vmid vco_lo_dummy
XD4 ring4_n vss vmid vco_lo_dummy
.ends vco_core
