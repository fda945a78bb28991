v {xschem version=3.4.7 file_version=1.2
# =============================================================================
# st_steyaert.sch    Steyaert Schmitt trigger, non-inverting
# =============================================================================
}
G {}
K {function="A"}
V {}
S {}
E {}
T {first inverter} -60 -420 0 0 0.3 0.3 {}
T {second inverter} 240 -420 0 0 0.3 0.3 {}
T {feedback, one drain on v1} 520 -240 0 0 0.3 0.3 {}
T {well and body ties} -140 130 0 0 0.3 0.3 {}
T {iovss guard band} 100 130 0 0 0.3 0.3 {}
T {vss guard band} 340 130 0 0 0.3 0.3 {}
N 20 -330 20 -360 {lab=iovdd}
N 20 -270 20 -240 {lab=v1}
N -20 -300 -60 -300 {lab=A}
N 20 -300 60 -300 {lab=well}
N 20 -150 20 -180 {lab=v1}
N 20 -90 20 -60 {lab=iovss}
N -20 -120 -60 -120 {lab=A}
N 20 -120 60 -120 {lab=sub!}
N 320 -330 320 -360 {lab=iovdd}
N 320 -270 320 -240 {lab=Y}
N 280 -300 240 -300 {lab=v1}
N 320 -300 360 -300 {lab=well}
N 320 -150 320 -180 {lab=Y}
N 320 -90 320 -60 {lab=iovss}
N 280 -120 240 -120 {lab=v1}
N 320 -120 360 -120 {lab=sub!}
N 620 -150 620 -180 {lab=v1}
N 620 -90 620 -60 {lab=iovss}
N 580 -120 540 -120 {lab=Y}
N 620 -120 660 -120 {lab=sub!}
N -100 210 -100 230 {lab=iovdd}
N -100 290 -100 310 {lab=well}
N 0 210 0 230 {lab=iovss}
N 0 290 0 310 {lab=sub!}
N 140 210 140 230 {lab=iovss}
N 140 290 140 310 {lab=sub!}
N 240 210 240 230 {lab=iovss}
N 240 290 240 310 {lab=sub!}
N 380 210 380 230 {lab=vss}
N 380 290 380 310 {lab=sub!}
N 480 210 480 230 {lab=vss}
N 480 290 480 310 {lab=sub!}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} -120 -500 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {iopin.sym} -280 -560 0 1 {name=p3 lab=iovdd sim_pinnumber=3}
C {iopin.sym} -280 -530 0 1 {name=p4 lab=iovss sim_pinnumber=4}
C {iopin.sym} -280 -500 0 1 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} -280 -470 0 1 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=M1
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M4
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -120 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=M5
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/ntap1.sym} -100 260 0 0 {name=R1
model=ntap1
spiceprefix=X
w=1e-6
l=1e-6
}
C {sg13g2_pr/ptap1.sym} 0 260 0 0 {name=R2
model=ptap1
spiceprefix=X
w=1e-6
l=1e-6
}
C {sg13g2_pr/ptap1.sym} 140 260 0 0 {name=R3
model=ptap1
spiceprefix=X
w=2e-6
l=75.17e-6
}
C {sg13g2_pr/ptap1.sym} 240 260 0 0 {name=R4
model=ptap1
spiceprefix=X
w=2e-6
l=75.17e-6
}
C {sg13g2_pr/ptap1.sym} 380 260 0 0 {name=R5
model=ptap1
spiceprefix=X
w=2e-6
l=0.3e-6
}
C {sg13g2_pr/ptap1.sym} 480 260 0 0 {name=R6
model=ptap1
spiceprefix=X
w=2e-6
l=0.3e-6
}
C {lab_pin.sym} 20 -360 3 1 {name=l1 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 20 -240 1 1 {name=l2 sig_type=std_logic lab=v1}
C {lab_pin.sym} -60 -300 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 -300 2 0 {name=l4 sig_type=std_logic lab=well}
C {lab_pin.sym} 20 -180 3 1 {name=l5 sig_type=std_logic lab=v1}
C {lab_pin.sym} 20 -60 1 1 {name=l6 sig_type=std_logic lab=iovss}
C {lab_pin.sym} -60 -120 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 -120 2 0 {name=l8 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 320 -360 3 1 {name=l9 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 320 -240 1 1 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} 240 -300 0 0 {name=l11 sig_type=std_logic lab=v1}
C {lab_pin.sym} 360 -300 2 0 {name=l12 sig_type=std_logic lab=well}
C {lab_pin.sym} 320 -180 3 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 -60 1 1 {name=l14 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 240 -120 0 0 {name=l15 sig_type=std_logic lab=v1}
C {lab_pin.sym} 360 -120 2 0 {name=l16 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 620 -180 3 1 {name=l17 sig_type=std_logic lab=v1}
C {lab_pin.sym} 620 -60 1 1 {name=l18 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 540 -120 0 0 {name=l19 sig_type=std_logic lab=Y}
C {lab_pin.sym} 660 -120 2 0 {name=l20 sig_type=std_logic lab=sub!}
C {lab_pin.sym} -100 210 3 1 {name=l21 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} -100 310 1 1 {name=l22 sig_type=std_logic lab=well}
C {lab_pin.sym} 0 210 3 1 {name=l23 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 0 310 1 1 {name=l24 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 140 210 3 1 {name=l25 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 140 310 1 1 {name=l26 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 240 210 3 1 {name=l27 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 240 310 1 1 {name=l28 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 380 210 3 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 310 1 1 {name=l30 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 480 210 3 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 310 1 1 {name=l32 sig_type=std_logic lab=sub!}
