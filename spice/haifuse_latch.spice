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
XPT top EN_B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2      $ power-down header, few mV drop
XP1 da X top VDD sg13_lv_pmos w=4u l=0.5u ng=1           $ input pair, 2.2 mV sigma
XP2 db XR top VDD sg13_lv_pmos w=4u l=0.5u ng=1          $ input pair, 2.2 mV sigma
XP3 oa ob da VDD sg13_lv_pmos w=2u l=0.13u ng=1          $ regeneration
XP4 ob oa db VDD sg13_lv_pmos w=2u l=0.13u ng=1          $ regeneration
XN3 oa ob VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1         $ regeneration
XN4 ob oa VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1         $ regeneration
XRA da RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ reset
XRB db RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ reset
XRC oa RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ reset
XRD ob RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ reset

* output stage, one inverter on each side for equal loads
XOAN oa_b oa VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOAP oa_b oa VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOBN OUT_B ob VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOBP OUT_B ob VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends haifuse_latch
