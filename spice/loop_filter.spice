* ============================================================================
* loop_filter.spice        PI transresistance loop filter with hold
* ============================================================================
* The multiplier current enters sum directly and returns through R2 and C,
* so the amplifier offset moves vctrl once and is never integrated. While
* release is low, C is shorted and vctrl is taken from the shorted
* integrator, so C starts empty and vctrl starts where the freed amplifier
* leaves it. The inverting input has a pin of its own (inn), joined to sum at the top
* level, so the amplifier loop can be broken for a stability probe.

.subckt loop_filter vdd vss sum inn vmid release nbias pbias vctrl

* input pair
* The output stage inverts, so the inverting input drives the diode side.
XM1   mirror inn  tail vss sg13_lv_nmos w=20u l=0.5u ng=4  $ 10 um2, 1.2 mV offset (1 sigma): the gate is on sum
XM2   first  vmid tail vss sg13_lv_nmos w=20u l=0.5u ng=4  $ matches XM1

* tail
XMT   tail nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=6    $ six units: 120 uA

* mirror load
XM3   mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2  $ two units at 40 uA
XM4   first  mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2  $ matches XM3

* output stage
* The PI network hangs R2 on the output, so a single stage loaded by it
* had a voltage gain of 1.3 at 10 MHz and the filter gave about half its
* transresistance at the loop's crossover. The common-source stage drives
* R2 from a low impedance instead. R2 with the capacitance on sum is the
* second pole of the amplifier's loop, so the input pair is kept small.
XM5   amp    first  vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ 5x XM4 at its density: no systematic offset
XM6   amp    nbias  vss vss sg13_lv_nmos w=20u l=0.5u ng=10 $ ten units: 200 uA, gm5 of 2 mS against R2

* Miller compensation
XCM   first  comp   cap_cmim w=19.7u l=19.7u                $ 0.58 pF: unity gain near 180 MHz, 7 deg of lag at the crossover
XRZ   comp   amp    vss rsil w=1u l=250u                    $ 1.75 kohm: above 1/gm5, so the zero is left-half-plane and adds lead against the output pole

* PI network
XR2   amp  zero vss rsil w=1u l=278u                        $ 1.95 kohm: crossover 12.3 MHz at typ, slow_cold and fast_cold within 11.5 to 14 MHz
XCI   zero sum  cap_cmim w=215.3u l=215.3u                  $ 70 pF: zero at 1.17 MHz with R2, lead that offsets the VCO tuning lag at slow_cold

* release inverter
XMPI  hold release vdd vdd sg13_lv_pmos w=2u l=0.13u         $ drives three switch gates
XMNI  hold release vss vss sg13_lv_nmos w=1u l=0.13u         $ half the PMOS

* integrator short while held
XMSN  zero hold    sum vss sg13_lv_nmos w=4u l=0.13u        $ 50 pF emptied in well under 1 ns
XMSP  zero release sum vdd sg13_lv_pmos w=8u l=0.13u        $ twice the NMOS for the vmid level

* vctrl from the shorted integrator while held
* The amplifier holds sum, and with it zero, at vmid plus its own offset.
* Held at vmid itself, vctrl stepped by that offset at RELEASE (1.5 to
* 1.8 mV, about 1 MHz). zero is used rather than sum, so the switches load
* no node of the amplifier's loop once released.
XMHN  vctrl hold    zero vss sg13_lv_nmos w=2u l=0.13u       $ drives only the VCO gate
XMHP  vctrl release zero vdd sg13_lv_pmos w=4u l=0.13u       $ twice the NMOS

* vctrl from the amplifier once released
XMRN  vctrl release amp vss sg13_lv_nmos w=4u l=0.13u        $ about 1 kohm: pole far above the loop
XMRP  vctrl hold    amp vdd sg13_lv_pmos w=8u l=0.13u        $ twice the NMOS

.ends loop_filter
