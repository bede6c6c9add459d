v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -250 0 0 {name=p1 lab=INP}
C {ipin.sym} -900 -220 0 0 {name=p2 lab=INN}
C {opin.sym} -900 -190 0 0 {name=p3 lab=OUTP}
C {opin.sym} -900 -160 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -900 -130 0 0 {name=p5 lab=IREF}
C {ipin.sym} -900 -100 0 0 {name=p6 lab=CLK}
C {ipin.sym} -900 -70 0 0 {name=p7 lab=RST_N}
C {ipin.sym} -900 -40 0 0 {name=p8 lab=EN}
C {ipin.sym} -900 -25 0 0 {name=p17 lab=RANGE}
C {ipin.sym} -900 -10 0 0 {name=p9 lab=CODE3}
C {ipin.sym} -900 20 0 0 {name=p10 lab=CODE2}
C {ipin.sym} -900 50 0 0 {name=p11 lab=CODE1}
C {ipin.sym} -900 80 0 0 {name=p12 lab=CODE0}
C {opin.sym} -900 110 0 0 {name=p13 lab=READY}
C {iopin.sym} -900 140 0 0 {name=p14 lab=VDD}
C {iopin.sym} -900 170 0 0 {name=p15 lab=VDDL}
C {iopin.sym} -900 200 0 0 {name=p16 lab=VSS}
C {sequencer.sym} -400 0 0 0 {name=x_seq}
C {lab_pin.sym} -520 -80 0 0 {name=l_x_seq_CLK sig_type=std_logic lab=CLK}
C {lab_pin.sym} -520 -60 0 0 {name=l_x_seq_RST_N sig_type=std_logic lab=RST_N}
C {lab_pin.sym} -520 -40 0 0 {name=l_x_seq_EN sig_type=std_logic lab=EN}
C {lab_pin.sym} -520 -20 0 0 {name=l_x_seq_RANGE sig_type=std_logic lab=RANGE}
C {lab_pin.sym} -520 0 0 0 {name=l_x_seq_CODE3 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} -520 20 0 0 {name=l_x_seq_CODE2 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} -520 40 0 0 {name=l_x_seq_CODE1 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} -520 60 0 0 {name=l_x_seq_CODE0 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} -520 80 0 0 {name=l_x_seq_VDDL sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -520 100 0 0 {name=l_x_seq_VSS sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -80 0 1 {name=l_x_seq_PARK sig_type=std_logic lab=PARK}
C {lab_pin.sym} -280 -60 0 1 {name=l_x_seq_BIAS_ON sig_type=std_logic lab=BIAS_ON}
C {lab_pin.sym} -280 -40 0 1 {name=l_x_seq_READY sig_type=std_logic lab=READY}
C {lab_pin.sym} -280 -20 0 1 {name=l_x_seq_RANGE_Q sig_type=std_logic lab=RANGE_Q}
C {lab_pin.sym} -280 0 0 1 {name=l_x_seq_CODE_Q3 sig_type=std_logic lab=CODE_Q3}
C {lab_pin.sym} -280 20 0 1 {name=l_x_seq_CODE_Q2 sig_type=std_logic lab=CODE_Q2}
C {lab_pin.sym} -280 40 0 1 {name=l_x_seq_CODE_Q1 sig_type=std_logic lab=CODE_Q1}
C {lab_pin.sym} -280 60 0 1 {name=l_x_seq_CODE_Q0 sig_type=std_logic lab=CODE_Q0}
C {slateladder_analog.sym} 200 0 0 0 {name=x_analog}
C {lab_pin.sym} 80 -110 0 0 {name=l_x_analog_INP sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 -90 0 0 {name=l_x_analog_INN sig_type=std_logic lab=INN}
C {lab_pin.sym} 80 -70 0 0 {name=l_x_analog_IREF sig_type=std_logic lab=IREF}
C {lab_pin.sym} 80 -50 0 0 {name=l_x_analog_PARK sig_type=std_logic lab=PARK}
C {lab_pin.sym} 80 -30 0 0 {name=l_x_analog_BIAS_ON sig_type=std_logic lab=BIAS_ON}
C {lab_pin.sym} 80 -10 0 0 {name=l_x_analog_CODE_Q0 sig_type=std_logic lab=CODE_Q0}
C {lab_pin.sym} 80 10 0 0 {name=l_x_analog_CODE_Q1 sig_type=std_logic lab=CODE_Q1}
C {lab_pin.sym} 80 30 0 0 {name=l_x_analog_CODE_Q2 sig_type=std_logic lab=CODE_Q2}
C {lab_pin.sym} 80 50 0 0 {name=l_x_analog_CODE_Q3 sig_type=std_logic lab=CODE_Q3}
C {lab_pin.sym} 80 70 0 0 {name=l_x_analog_RANGE_Q sig_type=std_logic lab=RANGE_Q}
C {lab_pin.sym} 80 90 0 0 {name=l_x_analog_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 110 0 0 {name=l_x_analog_VDDL sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 80 130 0 0 {name=l_x_analog_VSS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -110 0 1 {name=l_x_analog_OUTP sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 -90 0 1 {name=l_x_analog_OUTN sig_type=std_logic lab=OUTN}
