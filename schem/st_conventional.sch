v {xschem version=3.4.7 file_version=1.2
# =============================================================================
# st_conventional.sch    Conventional six-transistor Schmitt trigger, inverting
# =============================================================================
}
G {}
K {function="!A"}
V {}
S {}
E {}
T {well and body ties} -140 130 0 0 0.3 0.3 {}
T {iovss guard band} 100 130 0 0 0.3 0.3 {}
T {vss guard band} 340 130 0 0 0.3 0.3 {}
N 20 -500 20 -470 {lab=iovdd}
N 20 -10 20 40 {lab=iovss}
N 20 -410 20 -370 {lab=xp}
N 20 -370 20 -350 {lab=xp}
N 20 -370 240 -370 {lab=xp}
N 20 -290 20 -250 {lab=Y}
N 20 -250 20 -210 {lab=Y}
N 20 -250 140 -250 {lab=Y}
N 140 -250 420 -250 {lab=Y}
N 140 -340 140 -250 {lab=Y}
N 140 -250 140 -140 {lab=Y}
N 140 -340 200 -340 {lab=Y}
N 140 -140 200 -140 {lab=Y}
N 20 -150 20 -110 {lab=xn}
N 20 -110 20 -70 {lab=xn}
N 20 -110 240 -110 {lab=xn}
N -160 -250 -60 -250 {lab=A}
N -60 -440 -60 -320 {lab=A}
N -60 -320 -60 -250 {lab=A}
N -60 -250 -60 -180 {lab=A}
N -60 -180 -60 -40 {lab=A}
N -60 -440 -20 -440 {lab=A}
N -60 -320 -20 -320 {lab=A}
N -60 -180 -20 -180 {lab=A}
N -60 -40 -20 -40 {lab=A}
N 20 -440 30 -440 {lab=well}
N 30 -440 30 -390 {lab=well}
N 20 -320 30 -320 {lab=well}
N 30 -320 30 -270 {lab=well}
N 20 -180 30 -180 {lab=sub!}
N 30 -180 30 -130 {lab=sub!}
N 20 -40 30 -40 {lab=sub!}
N 30 -40 30 10 {lab=sub!}
N 240 -340 250 -340 {lab=well}
N 250 -390 250 -340 {lab=well}
N 240 -140 250 -140 {lab=sub!}
N 250 -140 250 -90 {lab=sub!}
N 240 -310 240 -290 {lab=iovss}
N 240 -190 240 -170 {lab=iovdd}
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
C {ipin.sym} -160 -250 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} 420 -250 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {iopin.sym} -280 -560 0 1 {name=p3 lab=iovdd sim_pinnumber=3}
C {iopin.sym} -280 -530 0 1 {name=p4 lab=iovss sim_pinnumber=4}
C {iopin.sym} -280 -500 0 1 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} -280 -470 0 1 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=M1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -180 0 0 {name=M2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -140 0 0 {name=M3
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=M4
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=M5
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -340 0 0 {name=M6
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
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
C {lab_pin.sym} 20 -500 3 1 {name=l1 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 20 40 1 1 {name=l2 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 30 -390 0 1 {name=l3 sig_type=std_logic lab=well}
C {lab_pin.sym} 30 -270 0 1 {name=l4 sig_type=std_logic lab=well}
C {lab_pin.sym} 30 -130 0 1 {name=l5 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 30 10 0 1 {name=l6 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 250 -390 0 1 {name=l7 sig_type=std_logic lab=well}
C {lab_pin.sym} 250 -90 0 1 {name=l8 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 240 -290 0 1 {name=l9 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 240 -190 0 1 {name=l10 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 20 -370 0 0 {name=l11 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 -110 0 0 {name=l12 sig_type=std_logic lab=xn}
C {lab_pin.sym} -100 210 3 1 {name=l13 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} -100 310 1 1 {name=l14 sig_type=std_logic lab=well}
C {lab_pin.sym} 0 210 3 1 {name=l15 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 0 310 1 1 {name=l16 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 140 210 3 1 {name=l17 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 140 310 1 1 {name=l18 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 240 210 3 1 {name=l19 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 240 310 1 1 {name=l20 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 380 210 3 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 310 1 1 {name=l22 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 480 210 3 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 310 1 1 {name=l24 sig_type=std_logic lab=sub!}
