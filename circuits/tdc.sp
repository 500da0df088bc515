* oliphase TDC: PFD with delayed reset, 16-step pseudo-differential inverter line, sense-amplifier flops
.subckt tdc vdd vss ref fb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 lead sat

* PFD flip-flop with D tied high
.subckt tdc_flop vdd vss clock reset q q_b
Narm_top arm_top reset vdd vdd pmos_rvt nfin=1 l=20n
Narm_up arm clock arm_top vdd pmos_rvt nfin=1 l=20n
Narm_down arm reset vss vss nmos_rvt nfin=2 l=20n  $ outleaks the pull-up, so a disarmed node stays low through a long clock pulse
Nset_clock q_b clock set vss nmos_rvt nfin=6 l=20n  $ strong, so the start gate sees a sharp edge
Nset_arm set arm vss vss nmos_rvt nfin=6 l=20n
Nclear q_b arm vdd vdd pmos_rvt nfin=2 l=20n
Nout_p q q_b vdd vdd pmos_rvt nfin=4 l=20n
Nout_n q q_b vss vss nmos_rvt nfin=4 l=20n
Nkeep_p q_b q vdd vdd pmos_rvt nfin=1 l=40n  $ weak keeper
Nkeep_n q_b q vss vss nmos_rvt nfin=1 l=40n
Cw_arm_top arm_top vss {cwire}
Cw_arm arm vss {cwire}
Cw_set set vss {cwire}
.ends tdc_flop

* StrongARM sense amplifier and output latch; q = 1 when inp > inn at the clock edge
.subckt tdc_sense vdd vss clock inp inn q q_b
Ntail tail clock vss vss nmos_rvt nfin=2 l=20n
Nin_p drain_p inp tail vss nmos_lvt nfin=1 l=20n  $ low threshold for the mid-rail crossing at the slow corner
Nin_n drain_n inn tail vss nmos_lvt nfin=1 l=20n
Ncross_np decide_p decide_n drain_p vss nmos_rvt nfin=1 l=20n
Ncross_nn decide_n decide_p drain_n vss nmos_rvt nfin=1 l=20n
Ncross_pp decide_p decide_n vdd vdd pmos_rvt nfin=1 l=20n
Ncross_pn decide_n decide_p vdd vdd pmos_rvt nfin=1 l=20n
Nreset_p decide_p clock vdd vdd pmos_rvt nfin=1 l=20n
Nreset_n decide_n clock vdd vdd pmos_rvt nfin=1 l=20n
Nbypass_p drain_p clock tail vss nmos_rvt nfin=1 l=20n
Nbypass_n drain_n clock tail vss nmos_rvt nfin=1 l=20n
Nwrite_p q decide_p vdd vdd pmos_rvt nfin=2 l=20n  $ overrides the hold inverter
Nwrite_n q_b decide_n vdd vdd pmos_rvt nfin=2 l=20n
Nhold_q_p q q_b vdd vdd pmos_rvt nfin=1 l=20n
Nhold_q_n q q_b vss vss nmos_rvt nfin=1 l=20n
Nhold_b_p q_b q vdd vdd pmos_rvt nfin=1 l=20n
Nhold_b_n q_b q vss vss nmos_rvt nfin=1 l=20n
Cw_tail tail vss {cwire}
Cw_drain_p drain_p vss {cwire}
Cw_drain_n drain_n vss {cwire}
Cw_decide_p decide_p vss {cwire}
Cw_decide_n decide_n vss {cwire}
Cw_q_b q_b vss {cwire}
.ends tdc_sense

* phase-frequency detector
Xref_flop vdd vss ref reset up up_b tdc_flop
Xfb_flop vdd vss fb reset down down_b tdc_flop

* start on the first edge
Nstart_pa n0 up_b vdd vdd pmos_rvt nfin=4 l=20n
Nstart_pb n0 down_b vdd vdd pmos_rvt nfin=4 l=20n
* both stack orders, so that neither input is favoured
Nstart_na1 n0 up_b start_a vss nmos_rvt nfin=1 l=20n
Nstart_na2 start_a down_b vss vss nmos_rvt nfin=1 l=20n
Nstart_nb1 n0 down_b start_b vss nmos_rvt nfin=1 l=20n
Nstart_nb2 start_b up_b vss vss nmos_rvt nfin=1 l=20n

* reset once both flops are set
Nstop_pa stop_b up vdd vdd pmos_rvt nfin=1 l=20n
Nstop_pb stop_b down vdd vdd pmos_rvt nfin=1 l=20n
Nstop_na stop_b up stop_mid vss nmos_rvt nfin=1 l=20n
Nstop_nb stop_mid down vss vss nmos_rvt nfin=1 l=20n
Nreset_delay1_p reset_1 stop_b vdd vdd pmos_rvt nfin=1 l=20n
Nreset_delay1_n reset_1 stop_b vss vss nmos_rvt nfin=1 l=20n
Nreset_delay2_p reset_2 reset_1 vdd vdd pmos_rvt nfin=1 l=20n
Nreset_delay2_n reset_2 reset_1 vss vss nmos_rvt nfin=1 l=20n
Nreset_delay3_p reset reset_2 vdd vdd pmos_rvt nfin=2 l=20n
Nreset_delay3_n reset reset_2 vss vss nmos_rvt nfin=2 l=20n

* arbiter: ref_first_b falls when ref came first
Nmutex_pa ref_first_b up vdd vdd pmos_rvt nfin=1 l=20n
Nmutex_pb ref_first_b fb_first_b vdd vdd pmos_rvt nfin=1 l=20n
Nmutex_na ref_first_b up mutex_a vss nmos_rvt nfin=1 l=20n
Nmutex_nb mutex_a fb_first_b vss vss nmos_rvt nfin=1 l=20n
Nmutex_pc fb_first_b down vdd vdd pmos_rvt nfin=1 l=20n
Nmutex_pd fb_first_b ref_first_b vdd vdd pmos_rvt nfin=1 l=20n
Nmutex_nc fb_first_b down mutex_b vss nmos_rvt nfin=1 l=20n
Nmutex_nd mutex_b ref_first_b vss vss nmos_rvt nfin=1 l=20n

* sample clock = up and (down or timeout); a20 rises when the first edge has passed the last tap
Nsample_na1 sample_b up sample_a vss nmos_rvt nfin=3 l=20n
Nsample_na2 sample_a down vss vss nmos_rvt nfin=3 l=20n
Nsample_nb1 sample_b down sample_c vss nmos_rvt nfin=3 l=20n
Nsample_nb2 sample_c up vss vss nmos_rvt nfin=3 l=20n
Nsample_nc1 sample_b a20 sample_d vss nmos_rvt nfin=3 l=20n
Nsample_nc2 sample_d up vss vss nmos_rvt nfin=3 l=20n
Nsample_pa sample_b up vdd vdd pmos_rvt nfin=3 l=20n
Nsample_pb sample_e down vdd vdd pmos_rvt nfin=3 l=20n
Nsample_pc sample_b a20 sample_e vdd pmos_rvt nfin=3 l=20n
Nsample_balance vss down vss vss nmos_rvt nfin=3 l=20n  $ gives down the load of the third up input
Nsample_drive_p sample sample_b vdd vdd pmos_rvt nfin=12 l=20n
Nsample_drive_n sample sample_b vss vss nmos_rvt nfin=12 l=20n

* lead-in: sets where the first tap falls against the sample clock
Nlead1_p n1 n0 vdd vdd pmos_rvt nfin=3 l=20n
Nlead1_n n1 n0 vss vss nmos_rvt nfin=3 l=20n
Nlead2_p n2 n1 vdd vdd pmos_rvt nfin=6 l=20n  $ drives the 3-fin split of both lines
Nlead2_n n2 n1 vss vss nmos_rvt nfin=6 l=20n
* gate load on n1 trims code 0 to one step; a gate tracks the line over corners where a wire would not
Nlead_load_n vss n1 vss vss nmos_rvt nfin=2 l=20n
Nlead_load_p vdd n1 vdd vdd pmos_rvt nfin=2 l=20n

* split into true and complement lines; the pass gate matches the inverter delay
Nsplit_tn n2 vdd a0 vss nmos_rvt nfin=3 l=20n
Nsplit_tp n2 vss a0 vdd pmos_rvt nfin=6 l=20n
Nsplit_p b0 n2 vdd vdd pmos_rvt nfin=6 l=20n
Nsplit_n b0 n2 vss vss nmos_rvt nfin=6 l=20n

* Delay lines. Three fins at 30 nm keep one step near 5.6 ps at tt while the wire is a small part
* of each tap's load: with every wire load doubled the step grows by 21 to 25% (57% with one fin at 20 nm).
Nline_a1_p a1 a0 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a1_n a1 a0 vss vss nmos_rvt nfin=3 l=30n
Nline_a2_p a2 a1 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a2_n a2 a1 vss vss nmos_rvt nfin=3 l=30n
Nline_a3_p a3 a2 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a3_n a3 a2 vss vss nmos_rvt nfin=3 l=30n
Nline_a4_p a4 a3 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a4_n a4 a3 vss vss nmos_rvt nfin=3 l=30n
Nline_a5_p a5 a4 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a5_n a5 a4 vss vss nmos_rvt nfin=3 l=30n
Nline_a6_p a6 a5 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a6_n a6 a5 vss vss nmos_rvt nfin=3 l=30n
Nline_a7_p a7 a6 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a7_n a7 a6 vss vss nmos_rvt nfin=3 l=30n
Nline_a8_p a8 a7 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a8_n a8 a7 vss vss nmos_rvt nfin=3 l=30n
Nline_a9_p a9 a8 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a9_n a9 a8 vss vss nmos_rvt nfin=3 l=30n
Nline_a10_p a10 a9 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a10_n a10 a9 vss vss nmos_rvt nfin=3 l=30n
Nline_a11_p a11 a10 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a11_n a11 a10 vss vss nmos_rvt nfin=3 l=30n
Nline_a12_p a12 a11 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a12_n a12 a11 vss vss nmos_rvt nfin=3 l=30n
Nline_a13_p a13 a12 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a13_n a13 a12 vss vss nmos_rvt nfin=3 l=30n
Nline_a14_p a14 a13 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a14_n a14 a13 vss vss nmos_rvt nfin=3 l=30n
Nline_a15_p a15 a14 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a15_n a15 a14 vss vss nmos_rvt nfin=3 l=30n
Nline_a16_p a16 a15 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a16_n a16 a15 vss vss nmos_rvt nfin=3 l=30n
Nline_a17_p a17 a16 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a17_n a17 a16 vss vss nmos_rvt nfin=3 l=30n
Nline_a18_p a18 a17 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a18_n a18 a17 vss vss nmos_rvt nfin=3 l=30n
Nline_a19_p a19 a18 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a19_n a19 a18 vss vss nmos_rvt nfin=3 l=30n
Nline_a20_p a20 a19 vdd vdd pmos_rvt nfin=3 l=30n
Nline_a20_n a20 a19 vss vss nmos_rvt nfin=3 l=30n
Nline_b1_p b1 b0 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b1_n b1 b0 vss vss nmos_rvt nfin=3 l=30n
Nline_b2_p b2 b1 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b2_n b2 b1 vss vss nmos_rvt nfin=3 l=30n
Nline_b3_p b3 b2 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b3_n b3 b2 vss vss nmos_rvt nfin=3 l=30n
Nline_b4_p b4 b3 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b4_n b4 b3 vss vss nmos_rvt nfin=3 l=30n
Nline_b5_p b5 b4 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b5_n b5 b4 vss vss nmos_rvt nfin=3 l=30n
Nline_b6_p b6 b5 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b6_n b6 b5 vss vss nmos_rvt nfin=3 l=30n
Nline_b7_p b7 b6 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b7_n b7 b6 vss vss nmos_rvt nfin=3 l=30n
Nline_b8_p b8 b7 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b8_n b8 b7 vss vss nmos_rvt nfin=3 l=30n
Nline_b9_p b9 b8 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b9_n b9 b8 vss vss nmos_rvt nfin=3 l=30n
Nline_b10_p b10 b9 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b10_n b10 b9 vss vss nmos_rvt nfin=3 l=30n
Nline_b11_p b11 b10 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b11_n b11 b10 vss vss nmos_rvt nfin=3 l=30n
Nline_b12_p b12 b11 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b12_n b12 b11 vss vss nmos_rvt nfin=3 l=30n
Nline_b13_p b13 b12 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b13_n b13 b12 vss vss nmos_rvt nfin=3 l=30n
Nline_b14_p b14 b13 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b14_n b14 b13 vss vss nmos_rvt nfin=3 l=30n
Nline_b15_p b15 b14 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b15_n b15 b14 vss vss nmos_rvt nfin=3 l=30n
Nline_b16_p b16 b15 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b16_n b16 b15 vss vss nmos_rvt nfin=3 l=30n
Nline_b17_p b17 b16 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b17_n b17 b16 vss vss nmos_rvt nfin=3 l=30n
Nline_b18_p b18 b17 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b18_n b18 b17 vss vss nmos_rvt nfin=3 l=30n
Nline_b19_p b19 b18 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b19_n b19 b18 vss vss nmos_rvt nfin=3 l=30n
Nline_b20_p b20 b19 vdd vdd pmos_rvt nfin=3 l=30n
Nline_b20_n b20 b19 vss vss nmos_rvt nfin=3 l=30n

* sampling flops, each on one true/complement pair so every tap carries one input
Xsense0 vdd vss sample b3 a3 q0 q0_b tdc_sense
Xsense1 vdd vss sample a4 b4 q1 q1_b tdc_sense
Xsense2 vdd vss sample b5 a5 q2 q2_b tdc_sense
Xsense3 vdd vss sample a6 b6 q3 q3_b tdc_sense
Xsense4 vdd vss sample b7 a7 q4 q4_b tdc_sense
Xsense5 vdd vss sample a8 b8 q5 q5_b tdc_sense
Xsense6 vdd vss sample b9 a9 q6 q6_b tdc_sense
Xsense7 vdd vss sample a10 b10 q7 q7_b tdc_sense
Xsense8 vdd vss sample b11 a11 q8 q8_b tdc_sense
Xsense9 vdd vss sample a12 b12 q9 q9_b tdc_sense
Xsense10 vdd vss sample b13 a13 q10 q10_b tdc_sense
Xsense11 vdd vss sample a14 b14 q11 q11_b tdc_sense
Xsense12 vdd vss sample b15 a15 q12 q12_b tdc_sense
Xsense13 vdd vss sample a16 b16 q13 q13_b tdc_sense
Xsense14 vdd vss sample b17 a17 q14 q14_b tdc_sense
Xsense15 vdd vss sample a18 b18 q15 q15_b tdc_sense
Xsense_lead vdd vss sample fb_first_b ref_first_b lead lead_b tdc_sense
* sat comes from one tap past the thermometer, so code 16 (decoded as 16.5) is a full step wide and
* the word stays linear to 17 steps. Taken from q15, the range would be exactly 16 steps at best.
Xsense16 vdd vss sample b19 a19 q16 q16_b tdc_sense
Nsaturate_p sat q16_b vdd vdd pmos_rvt nfin=1 l=20n
Nsaturate_n sat q16_b vss vss nmos_rvt nfin=1 l=20n

* wire load
Cw_up up vss {cwire}
Cw_up_b up_b vss {cwire}
Cw_down down vss {cwire}
Cw_down_b down_b vss {cwire}
Cw_start_a start_a vss {cwire}
Cw_start_b start_b vss {cwire}
Cw_stop_b stop_b vss {cwire}
Cw_stop_mid stop_mid vss {cwire}
Cw_reset_1 reset_1 vss {cwire}
Cw_reset_2 reset_2 vss {cwire}
Cw_reset reset vss {cwire}
Cw_mutex_a mutex_a vss {cwire}
Cw_mutex_b mutex_b vss {cwire}
Cw_ref_first_b ref_first_b vss {cwire}
Cw_fb_first_b fb_first_b vss {cwire}
Cw_sample_a sample_a vss {cwire}
Cw_sample_c sample_c vss {cwire}
Cw_sample_d sample_d vss {cwire}
Cw_sample_e sample_e vss {cwire}
Cw_sample_b sample_b vss {cwire}
Cw_sample sample vss {cwire}
Cw_q16 q16 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_a6 a6 vss {cwire}
Cw_a7 a7 vss {cwire}
Cw_a8 a8 vss {cwire}
Cw_a9 a9 vss {cwire}
Cw_a10 a10 vss {cwire}
Cw_a11 a11 vss {cwire}
Cw_a12 a12 vss {cwire}
Cw_a13 a13 vss {cwire}
Cw_a14 a14 vss {cwire}
Cw_a15 a15 vss {cwire}
Cw_a16 a16 vss {cwire}
Cw_a17 a17 vss {cwire}
Cw_a18 a18 vss {cwire}
Cw_a19 a19 vss {cwire}
Cw_a20 a20 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_b6 b6 vss {cwire}
Cw_b7 b7 vss {cwire}
Cw_b8 b8 vss {cwire}
Cw_b9 b9 vss {cwire}
Cw_b10 b10 vss {cwire}
Cw_b11 b11 vss {cwire}
Cw_b12 b12 vss {cwire}
Cw_b13 b13 vss {cwire}
Cw_b14 b14 vss {cwire}
Cw_b15 b15 vss {cwire}
Cw_b16 b16 vss {cwire}
Cw_b17 b17 vss {cwire}
Cw_b18 b18 vss {cwire}
Cw_b19 b19 vss {cwire}
Cw_b20 b20 vss {cwire}
.ends tdc
