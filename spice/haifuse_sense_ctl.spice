* haifuse_sense_ctl

.subckt haifuse_sense_ctl_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum logic
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ twice the nmos for balanced edges
.ends haifuse_sense_ctl_inv

.subckt haifuse_sense_ctl_slow A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1   $ long channel for about 100 ps a stage
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1     $ long channel for about 100 ps a stage
.ends haifuse_sense_ctl_slow

.subckt haifuse_sense_ctl_drv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ drives the switch gates
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1    $ drives the switch gates
.ends haifuse_sense_ctl_drv

.subckt haifuse_sense_ctl_nand2 A B Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ stacked, so doubled
XMN2 n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ stacked, so doubled
XMP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum logic
XMP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum logic
.ends haifuse_sense_ctl_nand2

.subckt haifuse_sense_ctl_nand3 A B C Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ three in series
XMN2 n1 B n2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  $ three in series
XMN3 n2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ three in series
XMP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum logic
XMP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum logic
XMP3 Y C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum logic
.ends haifuse_sense_ctl_nand3

.subckt haifuse_sense_ctl_nand4 A B C D Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=2u l=0.13u ng=1     $ four in series
XMN2 n1 B n2 VSS sg13_lv_nmos w=2u l=0.13u ng=1    $ four in series
XMN3 n2 C n3 VSS sg13_lv_nmos w=2u l=0.13u ng=1    $ four in series
XMN4 n3 D VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ four in series
XMP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum logic
XMP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum logic
XMP3 Y C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum logic
XMP4 Y D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum logic
.ends haifuse_sense_ctl_nand4

.subckt haifuse_sense_ctl VDD VSS PHC PHF HOLD COARSE COARSE_B FINE FINE_B

* input buffers
XIC1 PHC phc_b VDD VSS haifuse_sense_ctl_inv
XIC2 phc_b phc VDD VSS haifuse_sense_ctl_inv
XIF1 PHF phf_b VDD VSS haifuse_sense_ctl_inv
XIF2 phf_b phf VDD VSS haifuse_sense_ctl_inv

* coarse phase, after fine off and hold released
XGC phc fine_off hold_off COARSE_B VDD VSS haifuse_sense_ctl_nand3
XDC COARSE_B COARSE VDD VSS haifuse_sense_ctl_drv
XNC1 COARSE_B nc1 VDD VSS haifuse_sense_ctl_slow
XNC2 nc1 nc2 VDD VSS haifuse_sense_ctl_slow
XNC3 nc2 nc3 VDD VSS haifuse_sense_ctl_slow
XNC4 nc3 coarse_off VDD VSS haifuse_sense_ctl_slow

* fine phase, after coarse off
XGF phf coarse_off FINE_B VDD VSS haifuse_sense_ctl_nand2
XDF FINE_B FINE VDD VSS haifuse_sense_ctl_drv
XNF1 FINE_B nf1 VDD VSS haifuse_sense_ctl_slow
XNF2 nf1 nf2 VDD VSS haifuse_sense_ctl_slow
XNF3 nf2 nf3 VDD VSS haifuse_sense_ctl_slow
XNF4 nf3 fine_off VDD VSS haifuse_sense_ctl_slow

* hold, after fine off, released before coarse
XGH phc_b phf_b fine_off coarse_off hold_b VDD VSS haifuse_sense_ctl_nand4
XBH hold_b HOLD VDD VSS haifuse_sense_ctl_drv
XNH1 hold_b nh1 VDD VSS haifuse_sense_ctl_slow
XNH2 nh1 hold_off VDD VSS haifuse_sense_ctl_slow

* wire loads
* estimates for the gate lines from this cell to the drawn memory switches beside it
cwire_coarse COARSE VSS 3f
cwire_coarse_b COARSE_B VSS 3f
cwire_fine FINE VSS 3f
cwire_fine_b FINE_B VSS 3f

.ends haifuse_sense_ctl
