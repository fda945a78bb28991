v {xschem version=3.4.7 file_version=1.2
# =============================================================================
# ring_segment.sch    Pad, receiver and out_core lanes of the ring segment
# =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {st_conventional lane} -120 -130 0 0 0.3 0.3 {}
T {st_steyaert lane} -120 170 0 0 0.3 0.3 {}
T {st_alsarawi lane} -120 470 0 0 0.3 0.3 {}
T {pad iovss on vss, as in the kit's gallery netlist} -120 760 0 0 0.25 0.25 {}
C {ipin.sym} -400 -230 0 0 {name=p1 lab=pad_st_conventional sim_pinnumber=1}
C {opin.sym} -300 -200 0 0 {name=p2 lab=core_st_conventional sim_pinnumber=2}
C {ipin.sym} -400 -170 0 0 {name=p3 lab=pad_st_steyaert sim_pinnumber=3}
C {opin.sym} -300 -140 0 0 {name=p4 lab=core_st_steyaert sim_pinnumber=4}
C {ipin.sym} -400 -110 0 0 {name=p5 lab=pad_st_alsarawi sim_pinnumber=5}
C {opin.sym} -300 -80 0 0 {name=p6 lab=core_st_alsarawi sim_pinnumber=6}
C {iopin.sym} -380 -50 0 1 {name=p7 lab=iovdd sim_pinnumber=7}
C {iopin.sym} -380 -20 0 1 {name=p8 lab=iovss sim_pinnumber=8}
C {iopin.sym} -380 10 0 1 {name=p9 lab=vdd sim_pinnumber=9}
C {iopin.sym} -380 40 0 1 {name=p10 lab=vss sim_pinnumber=10}
C {sg13g2_IOPadAnalog.sym} 0 0 0 0 {name=xpad_st_conventional}
C {st_conventional.sym} 300 0 0 0 {name=xrx_st_conventional}
C {out_core.sym} 600 0 0 0 {name=xout_st_conventional}
C {sg13g2_IOPadAnalog.sym} 0 300 0 0 {name=xpad_st_steyaert}
C {st_steyaert.sym} 300 300 0 0 {name=xrx_st_steyaert}
C {out_core.sym} 600 300 0 0 {name=xout_st_steyaert}
C {sg13g2_IOPadAnalog.sym} 0 600 0 0 {name=xpad_st_alsarawi}
C {st_alsarawi.sym} 300 600 0 0 {name=xrx_st_alsarawi}
C {out_core.sym} 600 600 0 0 {name=xout_st_alsarawi}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=pad_st_conventional}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=padres_st_conventional}
C {lab_pin.sym} -30 -60 3 1 {name=l3 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 30 -60 3 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -30 60 1 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 30 60 1 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l7 sig_type=std_logic lab=padres_st_conventional}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=y_st_conventional}
C {lab_pin.sym} 270 -60 3 1 {name=l9 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 330 -60 3 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 60 1 1 {name=l11 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 330 60 1 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l13 sig_type=std_logic lab=y_st_conventional}
C {lab_pin.sym} 680 0 0 1 {name=l14 sig_type=std_logic lab=core_st_conventional}
C {lab_pin.sym} 570 -60 3 1 {name=l15 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 630 -60 3 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 60 1 1 {name=l17 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 630 60 1 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 300 0 0 {name=l19 sig_type=std_logic lab=pad_st_steyaert}
C {lab_pin.sym} 80 300 0 1 {name=l20 sig_type=std_logic lab=padres_st_steyaert}
C {lab_pin.sym} -30 240 3 1 {name=l21 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 30 240 3 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -30 360 1 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 30 360 1 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l25 sig_type=std_logic lab=padres_st_steyaert}
C {lab_pin.sym} 380 300 0 1 {name=l26 sig_type=std_logic lab=y_st_steyaert}
C {lab_pin.sym} 270 240 3 1 {name=l27 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 330 240 3 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 360 1 1 {name=l29 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 330 360 1 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l31 sig_type=std_logic lab=y_st_steyaert}
C {lab_pin.sym} 680 300 0 1 {name=l32 sig_type=std_logic lab=core_st_steyaert}
C {lab_pin.sym} 570 240 3 1 {name=l33 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 630 240 3 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 360 1 1 {name=l35 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 630 360 1 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 600 0 0 {name=l37 sig_type=std_logic lab=pad_st_alsarawi}
C {lab_pin.sym} 80 600 0 1 {name=l38 sig_type=std_logic lab=padres_st_alsarawi}
C {lab_pin.sym} -30 540 3 1 {name=l39 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 30 540 3 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -30 660 1 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 30 660 1 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l43 sig_type=std_logic lab=padres_st_alsarawi}
C {lab_pin.sym} 380 600 0 1 {name=l44 sig_type=std_logic lab=y_st_alsarawi}
C {lab_pin.sym} 270 540 3 1 {name=l45 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 330 540 3 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 660 1 1 {name=l47 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 330 660 1 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l49 sig_type=std_logic lab=y_st_alsarawi}
C {lab_pin.sym} 680 600 0 1 {name=l50 sig_type=std_logic lab=core_st_alsarawi}
C {lab_pin.sym} 570 540 3 1 {name=l51 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 630 540 3 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 660 1 1 {name=l53 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 630 660 1 1 {name=l54 sig_type=std_logic lab=vss}
