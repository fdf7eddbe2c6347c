* ============================================================================
* bias.spice        constant-gm reference with READY and RELEASE
* ============================================================================
.subckt bias vdd vss en nbias pbias vmid vb_rf vb_lo vb_in ready release

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* strong pull-down, it also returns the start-up injector
XMenbn   enb      en       vss      vss  sg13_lv_nmos w=2u   l=0.13u   $ strong pull-down of enb, which also returns the injector
XMenbp   enb      en       vdd      vdd  sg13_lv_pmos w=2u   l=0.13u   $ fast enb rise at sleep
XMenpn   enp      enb      vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum inverter for enp
XMenpp   enp      enb      vdd      vdd  sg13_lv_pmos w=1u   l=0.13u   $ 2x the NMOS, balanced edges

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* The core runs at half the unit current on its own small nodes. pbias and
* nbias are copies outside its positive loop, so the pin loads do not slow
* the loop.
* A bank of units is one kit device with m=N. m repeats the unit exactly,
* junctions included, where ng would share drains and change their
* capacitance, and the kit scales mismatch with m*w*l as for N copies.
* half units, 10 uA
XMcorep1 pcore    pcore    vdd      vdd  sg13_lv_pmos w=2u   l=0.5u    $ half unit at 10 uA, long for matching
XMcorep2 ncore    pcore    vdd      vdd  sg13_lv_pmos w=2u   l=0.5u    $ matches XMcorep1, 1:1 mirror
XMcoren1 ncore    ncore    vss      vss  sg13_lv_nmos w=1u   l=0.5u    $ half-unit diode
* four half units in parallel, K = 4
XMcoren2 pcore    ncore    degen    vss  sg13_lv_nmos w=1u   l=0.5u m=4 $ four half units as m=4: K = 4 exactly, each unit's geometry kept
* 11 kohm, sets the unit copies to 20 uA at typical
XRcore   degen    vss      vss  rsil w=0.5u l=830u                     $ 11 kohm: 20 uA unit copies at typical

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* always-on weak pull-up, about 3 uA
XMstartp start    vss      vdd      vdd  sg13_lv_pmos w=0.5u l=4u      $ long and narrow: about 3 uA always-on pull-up
* half unit, pulls start low once the core carries about a third
XMstartn start    ncore    vss      vss  sg13_lv_nmos w=1u   l=0.5u    $ half unit: pulls start low once the core runs
* The injector returns to enb rather than vss, so it carries no current
* in sleep although start sits high there.
XMinject pcore    start    enb      vss  sg13_lv_nmos w=0.5u l=0.13u   $ small: only kicks pcore out of the zero state

* ----------------------------------------------------------------------------
* pbias and nbias outputs
* ----------------------------------------------------------------------------
* Both pins carry the gates of every block, so their diodes are several
* units wide. The pins then settle within a few ns after the core, and the
* VCO's band current with them. Boost banks that were cut after 20 ns
* kicked nbias by about a mV, which took the VCO 6.8 MHz off its centre at
* RELEASE while it settled again.
* pbias: five unit copies of the core into five unit diodes
XMdistn  pbias    ncore    vss      vss  sg13_lv_nmos w=2u   l=0.5u m=5 $ five unit copies of the core, 100 uA
XMdistp  pbias    pbias    vdd      vdd  sg13_lv_pmos w=4u   l=0.5u m=5 $ five unit PMOS diodes, 5 uA/um for pbias

* nbias: eight unit sources into eight unit diodes
XMoutp   nbias    pbias    vdd      vdd  sg13_lv_pmos w=4u   l=0.5u m=8 $ eight unit sources for nbias
XMoutn   nbias    nbias    vss      vss  sg13_lv_nmos w=2u   l=0.5u m=8 $ eight unit diodes, 2u/0.5u per 20 uA as in every nbias mirror

* ----------------------------------------------------------------------------
* Replica bias voltages
* ----------------------------------------------------------------------------
* vb_rf diode, four units
* The mixers hang four 300 fF coupling capacitors on vb_rf. Four units slew
* them to the gate level in about 10 ns after enable.
XMrfp    vb_rf    pbias    vdd      vdd  sg13_lv_pmos w=16u  l=0.5u    $ four units: slews the mixer RF capacitors in about 10 ns
XMrfn    vb_rf    vb_rf    vss      vss  sg13_lv_nmos w=4u   l=0.13u   $ four 1u/0.13u replicas of the mixer RF pair finger

* vb_lo stack, switch replica over an RF replica
* The stack wants about 1.28 V at typical, above the supply, so its half-unit
* source runs in triode and vb_lo sits about 0.1 V below VDD.
* Two units, so the eight LO coupling capacitors charge in about 10 ns.
XMlop    vb_lo    pbias    vdd      vdd  sg13_lv_pmos w=8u   l=0.5u    $ two units: charges the LO coupling capacitors in about 10 ns
XMlon1   vb_lo    vb_lo    lomid    vss  sg13_lv_nmos w=4u   l=0.13u   $ replica of the mixer switch, same density
XMlon2   lomid    lomid    vss      vss  sg13_lv_nmos w=4u   l=0.13u   $ replica of the mixer RF device, same density

* vb_in divider, diode plus 0.25 V, about 120 uA
* The modulator hangs 4 pF on vb_in, which a current source of some uA
* slews for hundreds of ns. A divider of 1.4 kohm Thevenin settles it in
* about 10 ns. Its level follows the supply, which only moves the tail's
* headroom.
XMinsw   intop    enb      vdd      vdd  sg13_lv_pmos w=4u   l=0.13u   $ enable switch, about 200 ohm inside the divider
XRintop  intop    vb_in    vss  rsil w=0.5u l=235u                     $ 3.3 kohm: sets about 120 uA
XRin     vb_in    indiode  vss  rsil w=0.5u l=150u                     $ 2.1 kohm: 0.25 V above the diode for the tail headroom
XMinn    indiode  indiode  vss      vss  sg13_lv_nmos w=12u  l=0.13u ng=6 $ 12u at 10 uA/um, density of the rx input pair

* vmid divider, 2 x 5 kohm, 120 uA
* vmid carries about 2 pF of gates and dummy LO loads, and the filter
* follows it with some lag. 2.5 kohm settles it within a mV by RELEASE,
* so the VCO starts at its centre.
XMmidsw  midtop   enb      vdd      vdd  sg13_lv_pmos w=8u   l=0.13u   $ enable switch, small against 5 kohm
XRmidhi  midtop   vmid     vss  rsil w=0.5u l=370u                     $ 5 kohm upper half
XRmidlo  vmid     vss      vss  rsil w=0.5u l=372u                     $ 5 kohm lower half, 2 um longer against the switch

* ----------------------------------------------------------------------------
* READY
* ----------------------------------------------------------------------------
* Current comparison of 0.7 of a pbias copy against an nbias copy. The NOR
* also waits for the start-up to let go, because both copies are zero
* before the core runs. Both copies use the fingers of their diodes: a
* 1 um nMOS finger against the 2 um diodes lost the whole margin at
* slow_cold, and one mismatch sample never raised READY.
XMcmpp   shortfall pbias   vdd      vdd  sg13_lv_pmos w=2.8u l=0.5u    $ 0.7 pbias unit against one nbias unit: READY at 70%, 30% margin
XMcmpn   shortfall nbias   vss      vss  sg13_lv_nmos w=2u   l=0.5u    $ one nbias unit, the diode's finger
XMcmpup  shortfall enp     vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u   $ holds shortfall high in sleep

XMrdyn1  readyint shortfall vss     vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum NOR input
XMrdyn2  readyint start    vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum NOR input
XMrdyn3  readyint enb      vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum NOR input
XMrdyp1  rdya     shortfall vdd     vdd  sg13_lv_pmos w=2u   l=0.13u   $ series NOR PMOS, 4x the NMOS
XMrdyp2  rdyb     start    rdya     vdd  sg13_lv_pmos w=2u   l=0.13u   $ as XMrdyp1
XMrdyp3  readyint enb      rdyb     vdd  sg13_lv_pmos w=2u   l=0.13u   $ as XMrdyp1

* READY follows the comparison through one more RC ramp, 7 to 13 ns at
* -40 C. The start-up leaves nbias 10 to 45 mV above its final value when
* the current first passes, and a VCO enabled then runs fast until nbias
* has settled. RELEASE starts from readyb, so it moves by the same time.
XRrdy    readyint rdyramp  vss  rsil w=0.5u l=1857u                    $ 25 kohm with XCrdy: 7 to 13 ns at -40 C
XCrdy    rdyramp  vss      cap_cmim w=15.3u l=15.3u                    $ 0.35 pF
XMrstrdy rdyramp  enb      vss      vss  sg13_lv_nmos w=1u   l=0.13u   $ empties the ramp at once when EN falls

XMrdybn  readyb   rdyramp  vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum inverter on the ramp
XMrdybp  readyb   rdyramp  vdd      vdd  sg13_lv_pmos w=1u   l=0.13u   $ 2x the NMOS
XMrdyon  ready    readyb   vss      vss  sg13_lv_nmos w=1u   l=0.13u   $ READY driver for the VCO enable and RELEASE chain
XMrdyop  ready    readyb   vdd      vdd  sg13_lv_pmos w=2u   l=0.13u   $ 2x the NMOS

* ----------------------------------------------------------------------------
* RELEASE
* ----------------------------------------------------------------------------
* Two rsil-cmim stages of about 13 ns and 20 ns. The second is longer
* because the VCO still moves by several MHz 30 ns after EN at typical,
* while the replica voltages settle.
XMdly1n  drive1   readyb   vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum driver of the first delay
XMdly1p  drive1   readyb   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u   $ 2x the NMOS
XRdly1   drive1   ramp1    vss  rsil w=0.5u l=1857u                    $ 25 kohm with XCdly1: about 13 ns
XCdly1   ramp1    vss      cap_cmim w=19.4u l=19.4u                    $ 0.56 pF
XMrst1   ramp1    enb      vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ empties the ramp in sleep

XMst1an  ramp1b   ramp1    vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum inverter on the ramp
XMst1ap  ramp1b   ramp1    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u   $ minimum inverter on the ramp
XMst2dn  drive2   ramp1b   vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum driver of the second delay
XMst2dp  drive2   ramp1b   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u   $ 2x the NMOS

XRdly2   drive2   ramp2    vss  rsil w=0.5u l=1857u                    $ 25 kohm with XCdly2: about 20 ns
XCdly2   ramp2    vss      cap_cmim w=23.8u l=23.8u                    $ 0.85 pF, longer than stage one so the VCO settles before RELEASE
XMrst2   ramp2    enb      vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ empties the ramp in sleep
XMst2n   ramp2b   ramp2    vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum inverter on the ramp
XMst2p   ramp2b   ramp2    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u   $ minimum inverter on the ramp

* readyb in the NOR drops RELEASE with EN, without waiting for the ramps
XMrlsn1  rlsint   ramp2b   vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum NOR for RELEASE
XMrlsn2  rlsint   readyb   vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ as XMrlsn1
XMrlsp1  rlsa     ramp2b   vdd      vdd  sg13_lv_pmos w=2u   l=0.13u   $ series NOR PMOS, 4x the NMOS
XMrlsp2  rlsint   readyb   rlsa     vdd  sg13_lv_pmos w=2u   l=0.13u   $ as XMrlsp1
XMrlsbn  releaseb rlsint   vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum inverter
XMrlsbp  releaseb rlsint   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u   $ 2x the NMOS
XMrlson  release  releaseb vss      vss  sg13_lv_nmos w=1u   l=0.13u   $ drives the loop filter switches
XMrlsop  release  releaseb vdd      vdd  sg13_lv_pmos w=2u   l=0.13u   $ 2x the NMOS

* ----------------------------------------------------------------------------
* Sleep clamps
* ----------------------------------------------------------------------------
XMoffpb  pbias    enp      vdd      vdd  sg13_lv_pmos w=1u   l=0.13u   $ pulls pbias to VDD in sleep
XMoffpc  pcore    enp      vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u   $ pulls pcore to VDD in sleep
XMoffnc  ncore    enb      vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ pulls ncore to vss in sleep
XMoffnb  nbias    enb      vss      vss  sg13_lv_nmos w=2u   l=0.13u   $ pulls nbias to vss in sleep, 2u against its large gate load
XMoffrf  vb_rf    enb      vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ empties vb_rf in sleep
XMofflo  vb_lo    enb      vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ empties vb_lo in sleep
XMoffin  vb_in    enb      vss      vss  sg13_lv_nmos w=0.5u l=0.13u   $ empties vb_in in sleep

.ends bias
