* haifuse_latch_ctl

.subckt haifuse_latch_ctl_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum logic
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ twice the nmos for balanced edges
.ends haifuse_latch_ctl_inv

.subckt haifuse_latch_ctl_drv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ drives the switch gates and DOUT
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1    $ drives the switch gates and DOUT
.ends haifuse_latch_ctl_drv

.subckt haifuse_latch_ctl_nand2 A B Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ stacked, so doubled
XMN2 n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ stacked, so doubled
XMP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum logic
XMP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum logic
.ends haifuse_latch_ctl_nand2

.subckt haifuse_latch_ctl_nand3 A B C Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ three in series
XMN2 n1 B n2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  $ three in series
XMN3 n2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ three in series
XMP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum logic
XMP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum logic
XMP3 Y C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum logic
.ends haifuse_latch_ctl_nand3

.subckt haifuse_latch_ctl VDD VSS EN LAT HOLD OUT_B ENI EN_B HOLD_ON HOLD_OFF RESET DOUT

* input buffers
XIE1 EN EN_B VDD VSS haifuse_latch_ctl_inv
XIE2 EN_B ENI VDD VSS haifuse_latch_ctl_inv
XIL1 LAT lat_b VDD VSS haifuse_latch_ctl_inv
XIL2 lat_b lat VDD VSS haifuse_latch_ctl_inv
XIH1 HOLD hold_n VDD VSS haifuse_latch_ctl_inv
XIH2 hold_n hold VDD VSS haifuse_latch_ctl_inv

* hold switch drive
XGH hold lat_b ENI HOLD_OFF VDD VSS haifuse_latch_ctl_nand3
XDH HOLD_OFF HOLD_ON VDD VSS haifuse_latch_ctl_drv

* strobe delay
XRS lat_b ls VSS rppd w=0.5u l=20u                       $ 10 kOhm
XCS ls VSS cap_cmim w=15.5u l=15.5u                      $ 360 fF, 2.4 ns (fast) to 4 ns of integration, which averages the op-amps' noise above 100 MHz
XIS1 ls ls_b VDD VSS haifuse_latch_ctl_inv
XGS ls_b ENI RESET VDD VSS haifuse_latch_ctl_nand2

* output
XOD OUT_B DOUT VDD VSS haifuse_latch_ctl_drv

* wire loads
* estimates for the lines between this cell and the drawn latch beside it
cwire_eni ENI VSS 3f
cwire_en_b EN_B VSS 3f
cwire_hold_on HOLD_ON VSS 3f
cwire_hold_off HOLD_OFF VSS 3f
cwire_reset RESET VSS 3f
cwire_out_b OUT_B VSS 3f

.ends haifuse_latch_ctl
