* haifuse_bias

.subckt haifuse_bias_opamp VDD VSS VBPA ENB INP INN OUT

* input stage
XM1 tail VBPA VDD VDD sg13_lv_pmos w=24u l=1u ng=6     $ 30 uA
XM2 n1 INP tail tail sg13_lv_pmos w=20u l=0.5u ng=4    $ weak inversion at 15 uA for gm
XM3 n2 INN tail tail sg13_lv_pmos w=20u l=0.5u ng=4    $ matches the + input
XM4 n2 n2 VSS VSS sg13_lv_nmos w=3u l=1u ng=3          $ 5 uA a finger, as in the output stage
XM5 n1 n2 VSS VSS sg13_lv_nmos w=3u l=1u ng=3          $ 5 uA a finger, as in the output stage

* output stage
XM6 OUT n1 VSS VSS sg13_lv_nmos w=14u l=1u ng=14       $ 70 uA at the density of the load mirror
XM7 OUT VBPA VDD VDD sg13_lv_pmos w=56u l=1u ng=14     $ 70 uA, saturated to vdd - 0.1 V

* compensation
XR1 n1 cz VSS rppd w=0.5u l=4u                         $ nulling resistor, moves the zero into the left half plane
XC1 cz OUT cap_cmim w=17.3u l=17.3u                    $ 0.45 pF for 45 MHz loop gain crossover

* power-down
XM8 OUT ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1     $ pulls the clamp gate low in a few ns
XM9 n1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ keeps the second stage off

.ends haifuse_bias_opamp

.subckt haifuse_bias VDD VSS VREF SNS SNSR EN AOUT AOUTR VBF REFTOP RRTN RREPTOP RREPRTN SINK SINKR

* enable buffer
XM1 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small load on EN
XM2 enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ small load on EN
XM3 eni enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives five gates only
XM4 eni enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives five gates only

* beta multiplier, 2.5 uA a branch
XM5 vbn vbn VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ unit nmos, 2.5 uA
XM6 vbp vbn rs VSS sg13_lv_nmos w=8u l=1u ng=4 $ four units against the resistor
XR1 rs VSS VSS rppd w=0.5u l=56u $ sets 2.5 uA at tt
XM7 vbn vbp VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ 2.5 uA
XM8 vbp vbp VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ 2.5 uA

* op-amp bias
* a plain diode of its own, because edges on the tail and output couple into vbpa and the
* beta multiplier's own loop would take far longer than a diode to recover from them
XM9 vbpa vbn VSS VSS sg13_lv_nmos w=8u l=1u ng=4 $ four units, 12 uA with its higher vds, so the decoupled vbpa recovers from a railed output within the next bit
XM10 vbpa vbpa VDD VDD sg13_lv_pmos w=10u l=1u ng=2 $ sets each op-amp at 100 uA

* start-up
* st is pulled up while enabled and pulled down once vbn is alive, and while high it drags vbp low
XM11 st enb VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 $ weak pull-up, about 0.5 uA
XM12 st vbn VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ beats the pull-up once the bias runs
XM13 vbp st VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ start-up kick
XM31 vbpa st VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ pulls vbpa off vdd against its decoupling
XM14 st enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds st low in power-down

* power-down
XM15 vbp eni VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ switch, no dc current
XM16 vbpa eni VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ switch, no dc current
XM17 vbn enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ switch, no dc current
XM20 VBF eni VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ parks vbf at vdd

* op-amps
* the main loop regulates the selected column, the replica loop RrefR; both share VREF and vbpa,
* so a supply edge moves their offsets alike
xmain VDD VSS vbpa enb VREF SNS AOUT haifuse_bias_opamp
xreplica VDD VSS vbpa enb VREF SNSR AOUTR haifuse_bias_opamp

* bias decoupling
* the output devices' gate-drain capacitance let a VDD edge drag vbpa, and the diode took
* about 5 ns to bring it back, which the loop passed on to the column current; the same for
* vbn against VSS. Each bias gate is now held on its own rail.
XC4 vbpa VDD cap_cmim w=36u l=36u $ 2.6 pF, against the Miller load of the output device
XC5 vbn VSS cap_cmim w=25.8u l=25.8u $ 1.3 pF

* reference decoupling
XC2 VREF VSS cap_cmim w=36.5u l=36.5u $ 2 pF, 20 ns with the 10 kohm source

* fine memory gate level
XM28 VBF VBF VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 $ copy of the fine memory transistor
XM29 VBF vbn VSS VSS sg13_lv_nmos w=8u l=1u ng=4 $ four units, 10 uA
XC3 VBF VDD cap_cmim w=25.8u l=25.8u $ 1 pF, keeps vbf on vdd through bounce

* column bus sinks
* 10 uA from each column bus, so that the clamp still conducts with an open fuse and the loop
* stays in regulation for the next bit; both halves of a bit carry it. A resistor, because a
* mirror on vbn would turn edges coupled into the bias line into column current. Each is cut in
* power-down, so the bus floats up and reverse-biases its clamp, which would otherwise carry
* the memories' off current to VSS at 125 C.
XR4 SINK sinkoff VSS rppd w=0.5u l=38u
XR5 SINKR sinkoffr VSS rppd w=0.5u l=38u
XM42 sinkoff eni VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ about 1 kOhm, 10 mV at 10 uA
XM43 sinkoffr eni VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ as for the main bus

* reference resistors
XR3 REFTOP RRTN VSS rppd w=2u l=15.205u $ 2.000 kohm at tt and 27 C, contacts included
XR6 RREPTOP RREPRTN VSS rppd w=2u l=15.205u $ replica, the size of Rref

* replica column load
* the main bus carries 16 off column selects and the selected fuse's pin and wire; these are
* their copies, with the off switches' far ends on the fuse return as the fuses' are
XM40 SINKR VSS RREPRTN VSS sg13_lv_nmos w=320u l=0.13u ng=64 $ 16 off force switches
XM41 SNSR VSS RREPRTN VSS sg13_lv_nmos w=32u l=0.13u ng=16 $ 16 off sense switches
XC6 RREPTOP VSS cap_cmim w=8.2u l=8.2u $ 100 fF, the fuse's pin and wire
.ends haifuse_bias
