* haifuse_sense
.subckt haifuse_sense VDD VSS X XR VBF COARSE COARSE_B FINE FINE_B

* coarse memory
XMC X gc VDD VDD sg13_lv_pmos w=54u l=0.5u ng=9     $ nine fine cells, Vsg 0.575 V at 110 uA slow
XCC gc VDD cap_cmim w=36u l=36u                     $ 1.9 pF, tau 1.8 ns and 1.6 uA injection
XSCN X COARSE gc VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ under 5 kOhm at slow with the pmos
XSCP X COARSE_B gc X sg13_lv_pmos w=12u l=0.13u ng=2 $ well on X to drop body effect at mid-rail

* fine memory
XMF X gf VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1      $ same density as the coarse memory, so X stays put
XCF gf VDD cap_cmim w=13u l=13u                     $ 250 fF, tau 3.5 ns with the X node
XSFN X FINE gf VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ small, its charge is the residual
XSFP X FINE_B gf X sg13_lv_pmos w=1u l=0.13u ng=1    $ charge balanced with the nmos

* fine preset to VBF
XSPN VBF COARSE gf VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ settles within the coarse phase
XSPP VBF COARSE_B gf VBF sg13_lv_pmos w=1u l=0.13u ng=1 $ settles within the coarse phase

* replica pair
* a copy of the pair above on the same phase lines, so that it stores and compares its own
* current and carries the same injection, supply and loop disturbance as X
XMCR XR gcr VDD VDD sg13_lv_pmos w=54u l=0.5u ng=9
XCCR gcr VDD cap_cmim w=36u l=36u
XSCNR XR COARSE gcr VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSCPR XR COARSE_B gcr XR sg13_lv_pmos w=12u l=0.13u ng=2
XMFR XR gfr VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1
XCFR gfr VDD cap_cmim w=13u l=13u
XSFNR XR FINE gfr VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSFPR XR FINE_B gfr XR sg13_lv_pmos w=1u l=0.13u ng=1
XSPNR VBF COARSE gfr VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSPPR VBF COARSE_B gfr VBF sg13_lv_pmos w=1u l=0.13u ng=1

.ends haifuse_sense
