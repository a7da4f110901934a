* haifuse_latch
.subckt haifuse_latch VDD VSS X XR VBF ENI EN_B HOLD_ON HOLD_OFF RESET OUT_B

* hold switches
* The pmos is only a little wider than the nmos, so the charge that the switch leaves on X
* when it opens at LAT nearly cancels from 0.43 to 0.97 V; what is left lands on X and XR alike.
XHXN X HOLD_ON h VSS sg13_lv_nmos w=2u l=0.13u ng=1
XHXP X HOLD_OFF h h sg13_lv_pmos w=2.4u l=0.13u ng=1
XHRN XR HOLD_ON hr VSS sg13_lv_nmos w=2u l=0.13u ng=1
XHRP XR HOLD_OFF hr hr sg13_lv_pmos w=2.4u l=0.13u ng=1

* hold levels, copies of the VBF diode
XPR rep VBF VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1       $ copy of the fine memory, 10 uA
XNE rep ENI rg VSS sg13_lv_nmos w=1u l=0.13u ng=1        $ power-down break
XNR rg rg VSS VSS sg13_lv_nmos w=4u l=2u ng=1            $ long for mirror matching
XNZ rg EN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     $ mirror off in power-down
XNH1 h rg VSS VSS sg13_lv_nmos w=4u l=2u ng=1            $ 10 uA each
XNH2 h rg VSS VSS sg13_lv_nmos w=4u l=2u ng=1            $ 10 uA each
XPH1 h h VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1           $ fine memory density, so h equals VBF
XPH2 h h VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1           $ fine memory density, so h equals VBF
XCH h VDD cap_cmim w=18u l=18u                           $ 0.5 pF takes the switch-over charge
XNR1 hr rg VSS VSS sg13_lv_nmos w=4u l=2u ng=1           $ as for h
XNR2 hr rg VSS VSS sg13_lv_nmos w=4u l=2u ng=1           $ as for h
XPR1 hr hr VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1         $ as for h
XPR2 hr hr VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1         $ as for h
XCR hr VDD cap_cmim w=18u l=18u                          $ as for h

* comparator
* An nmos pair, precharged high: X and XR keep most of their capacitance to VSS, so after the
* hold lets go they keep their gate drive against VSS through a supply edge, where a pmos pair
* on VDD starved. The pair's 1 um gates matter: at -40 C the kit's nmos threshold falls with
* gate length, and 8u/1u carries four times the current of 8u/0.5u at 0.34 V, the gate drive
* that X keeps when VDD is 100 mV down and VSS 50 mV up.
XIS strobe RESET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2    $ strobe, RESET inverted
XIP strobe RESET VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XNT bot strobe VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4      $ foot
XRT bot strobe VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    $ foot held high, so the pair is off in the reset and bot has a level
XN1 da X bot VSS sg13_lv_nmos w=8u l=1u ng=4               $ input pair, 1.95 mV sigma
XN2 db XR bot VSS sg13_lv_nmos w=8u l=1u ng=4              $ input pair, 1.95 mV sigma
XN3 oa ob da VSS sg13_lv_nmos w=1u l=0.13u ng=2            $ regeneration, small for little load on oa and ob
XN4 ob oa db VSS sg13_lv_nmos w=1u l=0.13u ng=2
XP3 oa ob VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2           $ regeneration
XP4 ob oa VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XRA da strobe VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1     $ precharge, all four, so that no node is left to leakage
XRB db strobe VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRC oa strobe VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRD ob strobe VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* output stage, one inverter on each side for equal loads; oa falls for a fuse above Rref
* and stays high through the reset, so OUT_B is oa through two inverters and DOUT is low
* until a 1 is decided
XOAN oa_b oa VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOAP oa_b oa VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOBN ob_b ob VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOBP ob_b ob VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOUN OUT_B oa_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOUP OUT_B oa_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends haifuse_latch
