* sequencer in Icarus through d_cosim

.param seq_vth={vdd/2}
.param seq_reset_at=60n
.param seq_start_at=87.5n
.param seq_rerun_at=1

* clock, reset and start
* The clock rises through vdd/2 at 50 ns and then every 50 ns. A read starts on
* the first rising edge after seq_start_at, so keep seq_start_at between edges.
* seq_rerun_at resets the sequencer for 30 ns in the middle of that read and
* starts it again 50 ns later.
vseq_clk CLK 0 pulse(0 {vdd} 49.75n 0.5n 0.5n 24.49n 50n)
vseq_rst RST_N 0 pwl(0 0 {seq_reset_at} 0 {seq_reset_at+0.5n} {vdd} {seq_rerun_at} {vdd}
+ {seq_rerun_at+0.5n} 0 {seq_rerun_at+30n} 0 {seq_rerun_at+30.5n} {vdd})
vseq_start START 0 pwl(0 0 {seq_start_at} 0 {seq_start_at+0.5n} {vdd} {seq_start_at+50n} {vdd}
+ {seq_start_at+50.5n} 0 {seq_rerun_at+50n} 0 {seq_rerun_at+50.5n} {vdd} {seq_rerun_at+100n} {vdd}
+ {seq_rerun_at+100.5n} 0)

* inputs
* in_low equals in_high, because a band between them gives X and each
* clock edge would then clock the RTL twice.
aseq_in [CLK RST_N START DOUT] [seq_clk seq_rst_n seq_start seq_dout] seq_adc
.model seq_adc adc_bridge in_low={seq_vth} in_high={seq_vth}

* sequencer
* Bits follow the port order of haifuse_seq, each vector most significant bit first.
aseq [seq_clk seq_rst_n seq_start seq_dout]
+ [ seq_en seq_selref seq_sel15 seq_sel14 seq_sel13 seq_sel12 seq_sel11 seq_sel10
+ seq_sel9 seq_sel8 seq_sel7 seq_sel6 seq_sel5 seq_sel4 seq_sel3 seq_sel2 seq_sel1
+ seq_sel0 seq_phc seq_phf seq_lat seq_q15 seq_q14 seq_q13 seq_q12 seq_q11 seq_q10 seq_q9
+ seq_q8 seq_q7 seq_q6 seq_q5 seq_q4 seq_q3 seq_q2 seq_q1 seq_q0 seq_done seq_busy ]
+ seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/haifuse_seq.vvp"]

* drivers into the IP inputs
aseq_out [ seq_en seq_selref seq_sel15 seq_sel14 seq_sel13 seq_sel12 seq_sel11
+ seq_sel10 seq_sel9 seq_sel8 seq_sel7 seq_sel6 seq_sel5 seq_sel4 seq_sel3 seq_sel2
+ seq_sel1 seq_sel0 seq_phc seq_phf seq_lat ] [ seq_en_v seq_selref_v seq_sel15_v
+ seq_sel14_v seq_sel13_v seq_sel12_v seq_sel11_v seq_sel10_v seq_sel9_v seq_sel8_v
+ seq_sel7_v seq_sel6_v seq_sel5_v seq_sel4_v seq_sel3_v seq_sel2_v seq_sel1_v seq_sel0_v
+ seq_phc_v seq_phf_v seq_lat_v ] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
rseq_en seq_en_v EN 1k
rseq_selref seq_selref_v SELREF 1k
rseq_sel15 seq_sel15_v SEL15 1k
rseq_sel14 seq_sel14_v SEL14 1k
rseq_sel13 seq_sel13_v SEL13 1k
rseq_sel12 seq_sel12_v SEL12 1k
rseq_sel11 seq_sel11_v SEL11 1k
rseq_sel10 seq_sel10_v SEL10 1k
rseq_sel9 seq_sel9_v SEL9 1k
rseq_sel8 seq_sel8_v SEL8 1k
rseq_sel7 seq_sel7_v SEL7 1k
rseq_sel6 seq_sel6_v SEL6 1k
rseq_sel5 seq_sel5_v SEL5 1k
rseq_sel4 seq_sel4_v SEL4 1k
rseq_sel3 seq_sel3_v SEL3 1k
rseq_sel2 seq_sel2_v SEL2 1k
rseq_sel1 seq_sel1_v SEL1 1k
rseq_sel0 seq_sel0_v SEL0 1k
rseq_phc seq_phc_v PHC 1k
rseq_phf seq_phf_v PHF 1k
rseq_lat seq_lat_v LAT 1k

* status
aseq_status [ seq_q15 seq_q14 seq_q13 seq_q12 seq_q11 seq_q10 seq_q9 seq_q8 seq_q7
+ seq_q6 seq_q5 seq_q4 seq_q3 seq_q2 seq_q1 seq_q0 seq_done seq_busy ] [ Q15 Q14 Q13 Q12
+ Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 DONE BUSY ] seq_dac
