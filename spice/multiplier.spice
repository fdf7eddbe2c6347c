* ============================================================================
* multiplier.spice        Song and Kim error multiplier, limited I port
* ============================================================================
* Quarter-square core after Song and Kim. Each squaring device takes one
* input on its gate and the other, through an nMOS follower, on its source,
* so a pair sums to 2K(Vov^2 + (v1 - v2)^2). The pairs (x+,y-) and (x-,y+)
* against (x+,y+) and (x-,y-) leave 4gK*X*Y (g is the follower gain). X is
* +-It*R from a three-stage limiter on the I arm. The squaring devices run in
* moderate inversion and do not follow the bias core's K, so K_d*R2 spreads
* from 0.75 (slow_cold) to 1.15 (fast_cold) of typical (design note 60).
*
* The squaring drains are folded into PMOS common-gate devices, which hold
* them 0.3 to 0.35 V under VDD. A diode load would put them near VDD - 0.55 V
* and leave the squaring devices in triode with the arms at VDD - 0.1 V.

.subckt multiplier vdd vss i_p i_n q_p q_n nbias pbias out

* ----------------------------------------------------------------------------
* I limiter
* ----------------------------------------------------------------------------
* stage one
XML1P  lim1_n i_p tail1 vss sg13_lv_nmos w=4u l=0.5u ng=2    $ moderate inversion, 2 um2 keeps the arm load near 25 fF
XML1N  lim1_p i_n tail1 vss sg13_lv_nmos w=4u l=0.5u ng=2    $ matches XML1P
XMT1   tail1 nbias vss vss sg13_lv_nmos w=2u l=0.5u m=2       $ two units, 42 uA, so the load can be short and fast
XRL1P  vdd lim1_n vss rsil w=0.5u l=700u                      $ 9.6 kohm: 0.4 V swing, gain near 2.2
XRL1N  vdd lim1_p vss rsil w=0.5u l=700u                      $ matches XRL1P

* stage two
XML2P  lim2_n lim1_p tail2 vss sg13_lv_nmos w=8u l=0.5u ng=2  $ two units at the input pair's density, off the arm
XML2N  lim2_p lim1_n tail2 vss sg13_lv_nmos w=8u l=0.5u ng=2  $ matches XML2P
XMT2   tail2 nbias vss vss sg13_lv_nmos w=2u l=0.5u m=2       $ two units, 42 uA
XRL2P  vdd lim2_n vss rsil w=0.5u l=750u                      $ 10.3 kohm: 0.43 V swing, leaves tail3 near 0.55 V at slow_cold
XRL2N  vdd lim2_p vss rsil w=0.5u l=750u                      $ matches XRL2P

* stage three, sets X to +-It*R
XML3P  x_n lim2_p tail3 vss sg13_lv_nmos w=4u l=0.5u ng=2    $ fully steered at A/2 at every corner
XML3N  x_p lim2_n tail3 vss sg13_lv_nmos w=4u l=0.5u ng=2    $ matches XML3P
XMT3   tail3 nbias vss vss sg13_lv_nmos w=2u l=0.5u           $ one unit, 21 uA
XRL3P  xtop x_p vss rsil w=0.5u l=690u                        $ 9.5 kohm: X of 0.2 V peak differential
XRL3N  xtop x_n vss rsil w=0.5u l=690u                        $ matches XRL3P
XRX    vdd xtop vss rsil w=0.5u l=345u                        $ 4.75 kohm: puts the X common mode near VDD - 0.2 V, like the arms

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
XFXP   vdd x_p sx_p vss sg13_lv_nmos w=2.5u l=1u              $ twice a squaring device: most follower gain per unit of current
XFXN   vdd x_n sx_n vss sg13_lv_nmos w=2.5u l=1u              $ matches XFXP
XFYP   vdd q_p sy_p vss sg13_lv_nmos w=2.5u l=1u              $ matches XFXP
XFYN   vdd q_n sy_n vss sg13_lv_nmos w=2.5u l=1u              $ matches XFXP
XSXP   sx_p nbias vss vss sg13_lv_nmos w=5u l=0.5u            $ 2.5 units: 10 uA/um, about 0.25 V overdrive at typ
XSXN   sx_n nbias vss vss sg13_lv_nmos w=5u l=0.5u            $ matches XSXP
XSYP   sy_p nbias vss vss sg13_lv_nmos w=5u l=0.5u            $ matches XSXP
XSYN   sy_n nbias vss vss sg13_lv_nmos w=5u l=0.5u            $ matches XSXP

* ----------------------------------------------------------------------------
* Squaring devices
* ----------------------------------------------------------------------------
* (x+,y-) and (x-,y+) into sum_p
XQB1   sum_p x_p sy_n vss sg13_lv_nmos w=1.25u l=1u           $ sized with X for 62 uA/V, 12 uA each at typ
XQB2   sum_p q_n sx_p vss sg13_lv_nmos w=1.25u l=1u           $ matches XQB1
XQD1   sum_p x_n sy_p vss sg13_lv_nmos w=1.25u l=1u           $ matches XQB1
XQD2   sum_p q_p sx_n vss sg13_lv_nmos w=1.25u l=1u           $ matches XQB1

* (x+,y+) and (x-,y-) into sum_n
XQA1   sum_n x_p sy_p vss sg13_lv_nmos w=1.25u l=1u           $ matches XQB1
XQA2   sum_n q_p sx_p vss sg13_lv_nmos w=1.25u l=1u           $ matches XQB1
XQC1   sum_n x_n sy_n vss sg13_lv_nmos w=1.25u l=1u           $ matches XQB1
XQC2   sum_n q_n sx_n vss sg13_lv_nmos w=1.25u l=1u           $ matches XQB1

* ----------------------------------------------------------------------------
* Folding
* ----------------------------------------------------------------------------
XPSP   sum_p pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4      $ four units against a squaring sum near three
XPSN   sum_n pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4      $ matches XPSP
XPCP   fold_p vcas sum_p vdd sg13_lv_pmos w=16u l=0.5u ng=4    $ common gate, wide for a low input resistance
XPCN   fold_n vcas sum_n vdd sg13_lv_pmos w=16u l=0.5u ng=4    $ matches XPCP
XPV    vcas vcas vdd vdd sg13_lv_pmos w=1u l=1.5u              $ dense diode: vcas keeps the squaring drains saturated
XNV    vcas nbias vss vss sg13_lv_nmos w=1u l=0.5u             $ half unit

* ----------------------------------------------------------------------------
* Output, I(sum_p) - I(sum_n) out of the pin
* ----------------------------------------------------------------------------
XNFP   fold_p fold_p vss vss sg13_lv_nmos w=4u l=1u            $ 4 um2 for matching, l=1u: pole twice that of 2u/2u
XNFN   fold_n fold_n vss vss sg13_lv_nmos w=4u l=1u            $ matches XNFP
XNOP   out fold_p vss vss sg13_lv_nmos w=4u l=1u               $ sinks the sum_p fold from the pin
XNON   mirror fold_n vss vss sg13_lv_nmos w=4u l=1u            $ copy of the sum_n fold
XPMD   mirror mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2       $ 8 um2: at 32 um2 its gates put a pole near 90 MHz, 8 degrees at the crossover
XPMO   out mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2          $ sources the sum_n fold into the pin

.ends multiplier
