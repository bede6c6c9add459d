v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -500 -170 0 0 {name=p2 lab=INN}
C {opin.sym} -500 -140 0 0 {name=p3 lab=OUTP}
C {opin.sym} -500 -110 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -500 -80 0 0 {name=p5 lab=IREF}
C {ipin.sym} -500 -50 0 0 {name=p6 lab=PARK}
C {ipin.sym} -500 -20 0 0 {name=p7 lab=BIAS_ON}
C {ipin.sym} -500 10 0 0 {name=p8 lab=CODE_Q0}
C {ipin.sym} -500 40 0 0 {name=p9 lab=CODE_Q1}
C {ipin.sym} -500 70 0 0 {name=p10 lab=CODE_Q2}
C {ipin.sym} -500 100 0 0 {name=p11 lab=CODE_Q3}
C {ipin.sym} -500 130 0 0 {name=p15 lab=RANGE_Q}
C {iopin.sym} -500 160 0 0 {name=p12 lab=VDD}
C {iopin.sym} -500 190 0 0 {name=p13 lab=VDDL}
C {iopin.sym} -500 220 0 0 {name=p14 lab=VSS}
C {ladder_core_parasitic.sym} 0 0 0 0 {name=x_core}
C {lab_pin.sym} -120 -50 0 0 {name=l_x_core_INP sig_type=std_logic lab=INP}
C {lab_pin.sym} -120 -30 0 0 {name=l_x_core_INN sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 -50 0 1 {name=l_x_core_XP sig_type=std_logic lab=XP}
C {lab_pin.sym} 120 -30 0 1 {name=l_x_core_XN sig_type=std_logic lab=XN}
C {lab_pin.sym} 120 -10 0 1 {name=l_x_core_YP sig_type=std_logic lab=YP}
C {lab_pin.sym} 120 10 0 1 {name=l_x_core_YN sig_type=std_logic lab=YN}
C {lab_pin.sym} 120 30 0 1 {name=l_x_core_OUTP sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 50 0 1 {name=l_x_core_OUTN sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -120 -10 0 0 {name=l_x_core_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 10 0 0 {name=l_x_core_VSS sig_type=std_logic lab=VSS}
C {tail_mirror.sym} 0 400 0 0 {name=x_tail}
C {lab_pin.sym} 120 310 0 1 {name=l_x_tail_OUTP sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 330 0 1 {name=l_x_tail_OUTN sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -120 310 0 0 {name=l_x_tail_IREF sig_type=std_logic lab=IREF}
C {lab_pin.sym} -120 330 0 0 {name=l_x_tail_VCAS sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -120 350 0 0 {name=l_x_tail_CODE_Q0 sig_type=std_logic lab=CODE_Q0}
C {lab_pin.sym} -120 370 0 0 {name=l_x_tail_CODE_Q1 sig_type=std_logic lab=CODE_Q1}
C {lab_pin.sym} -120 390 0 0 {name=l_x_tail_CODE_Q2 sig_type=std_logic lab=CODE_Q2}
C {lab_pin.sym} -120 410 0 0 {name=l_x_tail_CODE_Q3 sig_type=std_logic lab=CODE_Q3}
C {lab_pin.sym} -120 430 0 0 {name=l_x_tail_RANGE_Q sig_type=std_logic lab=RANGE_Q}
C {lab_pin.sym} -120 450 0 0 {name=l_x_tail_BIAS_H sig_type=std_logic lab=BIAS_H}
C {lab_pin.sym} -120 470 0 0 {name=l_x_tail_SLEEP_H sig_type=std_logic lab=SLEEP_H}
C {lab_pin.sym} -120 490 0 0 {name=l_x_tail_VDDL sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -120 510 0 0 {name=l_x_tail_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 530 0 0 {name=l_x_tail_VSS sig_type=std_logic lab=VSS}
C {park_switches.sym} 500 0 0 0 {name=x_park}
C {lab_pin.sym} 620 -60 0 1 {name=l_x_park_XP sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 -40 0 1 {name=l_x_park_XN sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 -20 0 1 {name=l_x_park_YP sig_type=std_logic lab=YP}
C {lab_pin.sym} 620 0 0 1 {name=l_x_park_YN sig_type=std_logic lab=YN}
C {lab_pin.sym} 620 20 0 1 {name=l_x_park_OUTP sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 40 0 1 {name=l_x_park_OUTN sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 -60 0 0 {name=l_x_park_VCAS sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 380 -40 0 0 {name=l_x_park_PARKB_H sig_type=std_logic lab=PARKB_H}
C {lab_pin.sym} 380 -20 0 0 {name=l_x_park_BIASB_H sig_type=std_logic lab=BIASB_H}
C {lab_pin.sym} 620 60 0 1 {name=l_x_park_SLEEP_H sig_type=std_logic lab=SLEEP_H}
C {lab_pin.sym} 380 0 0 0 {name=l_x_park_BIAS_H sig_type=std_logic lab=BIAS_H}
C {lab_pin.sym} 380 20 0 0 {name=l_x_park_VDDL sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 380 40 0 0 {name=l_x_park_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 60 0 0 {name=l_x_park_VSS sig_type=std_logic lab=VSS}
C {level_shifter.sym} 500 400 0 0 {name=x_shift_park}
C {lab_pin.sym} 380 370 0 0 {name=l_x_shift_park_IN sig_type=std_logic lab=PARK}
C {lab_pin.sym} 620 370 0 1 {name=l_x_shift_park_OUT sig_type=std_logic lab=PARK_H}
C {lab_pin.sym} 620 390 0 1 {name=l_x_shift_park_OUTB sig_type=std_logic lab=PARKB_H}
C {lab_pin.sym} 380 390 0 0 {name=l_x_shift_park_VDDL sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 380 410 0 0 {name=l_x_shift_park_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 430 0 0 {name=l_x_shift_park_VSS sig_type=std_logic lab=VSS}
C {level_shifter.sym} 500 600 0 0 {name=x_shift_bias}
C {lab_pin.sym} 380 570 0 0 {name=l_x_shift_bias_IN sig_type=std_logic lab=BIAS_ON}
C {lab_pin.sym} 620 570 0 1 {name=l_x_shift_bias_OUT sig_type=std_logic lab=BIAS_H}
C {lab_pin.sym} 620 590 0 1 {name=l_x_shift_bias_OUTB sig_type=std_logic lab=BIASB_H}
C {lab_pin.sym} 380 590 0 0 {name=l_x_shift_bias_VDDL sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 380 610 0 0 {name=l_x_shift_bias_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 630 0 0 {name=l_x_shift_bias_VSS sig_type=std_logic lab=VSS}
