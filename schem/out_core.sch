v {xschem version=3.4.7 file_version=1.2
# =============================================================================
# out_core.sch    Output stage from 3.3 V into the 1.2 V core, non-inverting
# =============================================================================
}
G {}
K {function="A"}
V {}
S {}
E {}
T {stage 1 on iovdd, switching near half of iovdd} -120 -440 0 0 0.3 0.3 {}
T {stages 2 and 3, thick oxide on vdd} 260 -440 0 0 0.3 0.3 {}
T {thin-oxide driver} 860 -440 0 0 0.3 0.3 {}
T {tg is the thin gate node} 860 -20 0 0 0.25 0.25 {}
T {Y follows A: four inversions} -120 -400 0 0 0.25 0.25 {}
T {well and body ties} -140 130 0 0 0.3 0.3 {}
T {iovss guard band} 300 130 0 0 0.3 0.3 {}
T {vss guard band} 540 130 0 0 0.3 0.3 {}
N 20 -330 20 -360 {lab=iovdd}
N 20 -270 20 -240 {lab=io1}
N -20 -300 -60 -300 {lab=A}
N 20 -300 60 -300 {lab=well}
N 20 -150 20 -180 {lab=io1}
N 20 -90 20 -60 {lab=iovss}
N -20 -120 -60 -120 {lab=A}
N 20 -120 60 -120 {lab=sub!}
N 320 -330 320 -360 {lab=vdd}
N 320 -270 320 -240 {lab=core1}
N 280 -300 240 -300 {lab=io1}
N 320 -300 360 -300 {lab=wellc}
N 320 -150 320 -180 {lab=core1}
N 320 -90 320 -60 {lab=vss}
N 280 -120 240 -120 {lab=io1}
N 320 -120 360 -120 {lab=sub!}
N 620 -330 620 -360 {lab=vdd}
N 620 -270 620 -240 {lab=tg}
N 580 -300 540 -300 {lab=core1}
N 620 -300 660 -300 {lab=wellc}
N 620 -150 620 -180 {lab=tg}
N 620 -90 620 -60 {lab=vss}
N 580 -120 540 -120 {lab=core1}
N 620 -120 660 -120 {lab=sub!}
N 920 -330 920 -360 {lab=vdd}
N 920 -270 920 -240 {lab=Y}
N 880 -300 840 -300 {lab=tg}
N 920 -300 960 -300 {lab=wellc}
N 920 -150 920 -180 {lab=Y}
N 920 -90 920 -60 {lab=vss}
N 880 -120 840 -120 {lab=tg}
N 920 -120 960 -120 {lab=sub!}
N -100 210 -100 230 {lab=iovdd}
N -100 290 -100 310 {lab=well}
N 0 210 0 230 {lab=vdd}
N 0 290 0 310 {lab=wellc}
N 100 210 100 230 {lab=iovss}
N 100 290 100 310 {lab=sub!}
N 200 210 200 230 {lab=vss}
N 200 290 200 310 {lab=sub!}
N 340 210 340 230 {lab=iovss}
N 340 290 340 310 {lab=sub!}
N 440 210 440 230 {lab=iovss}
N 440 290 440 310 {lab=sub!}
N 580 210 580 230 {lab=vss}
N 580 290 580 310 {lab=sub!}
N 680 210 680 230 {lab=vss}
N 680 290 680 310 {lab=sub!}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} -120 -500 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {iopin.sym} -280 -560 0 1 {name=p3 lab=iovdd sim_pinnumber=3}
C {iopin.sym} -280 -530 0 1 {name=p4 lab=iovss sim_pinnumber=4}
C {iopin.sym} -280 -500 0 1 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} -280 -470 0 1 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M2
l=0.45u
w=3.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=M1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -120 0 0 {name=M3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M6
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=M5
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M8
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/ntap1.sym} -100 260 0 0 {name=R1
model=ntap1
spiceprefix=X
w=1e-6
l=1e-6
}
C {sg13g2_pr/ntap1.sym} 0 260 0 0 {name=R7
model=ntap1
spiceprefix=X
w=1e-6
l=1e-6
}
C {sg13g2_pr/ptap1.sym} 100 260 0 0 {name=R2
model=ptap1
spiceprefix=X
w=1e-6
l=1e-6
}
C {sg13g2_pr/ptap1.sym} 200 260 0 0 {name=R8
model=ptap1
spiceprefix=X
w=1e-6
l=1e-6
}
C {sg13g2_pr/ptap1.sym} 340 260 0 0 {name=R3
model=ptap1
spiceprefix=X
w=2e-6
l=75.17e-6
}
C {sg13g2_pr/ptap1.sym} 440 260 0 0 {name=R4
model=ptap1
spiceprefix=X
w=2e-6
l=75.17e-6
}
C {sg13g2_pr/ptap1.sym} 580 260 0 0 {name=R5
model=ptap1
spiceprefix=X
w=2e-6
l=0.3e-6
}
C {sg13g2_pr/ptap1.sym} 680 260 0 0 {name=R6
model=ptap1
spiceprefix=X
w=2e-6
l=0.3e-6
}
C {lab_pin.sym} 20 -360 3 1 {name=l1 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 20 -240 1 1 {name=l2 sig_type=std_logic lab=io1}
C {lab_pin.sym} -60 -300 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 -300 2 0 {name=l4 sig_type=std_logic lab=well}
C {lab_pin.sym} 20 -180 3 1 {name=l5 sig_type=std_logic lab=io1}
C {lab_pin.sym} 20 -60 1 1 {name=l6 sig_type=std_logic lab=iovss}
C {lab_pin.sym} -60 -120 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 -120 2 0 {name=l8 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 320 -360 3 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -240 1 1 {name=l10 sig_type=std_logic lab=core1}
C {lab_pin.sym} 240 -300 0 0 {name=l11 sig_type=std_logic lab=io1}
C {lab_pin.sym} 360 -300 2 0 {name=l12 sig_type=std_logic lab=wellc}
C {lab_pin.sym} 320 -180 3 1 {name=l13 sig_type=std_logic lab=core1}
C {lab_pin.sym} 320 -60 1 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -120 0 0 {name=l15 sig_type=std_logic lab=io1}
C {lab_pin.sym} 360 -120 2 0 {name=l16 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 620 -360 3 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -240 1 1 {name=l18 sig_type=std_logic lab=tg}
C {lab_pin.sym} 540 -300 0 0 {name=l19 sig_type=std_logic lab=core1}
C {lab_pin.sym} 660 -300 2 0 {name=l20 sig_type=std_logic lab=wellc}
C {lab_pin.sym} 620 -180 3 1 {name=l21 sig_type=std_logic lab=tg}
C {lab_pin.sym} 620 -60 1 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -120 0 0 {name=l23 sig_type=std_logic lab=core1}
C {lab_pin.sym} 660 -120 2 0 {name=l24 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 920 -360 3 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -240 1 1 {name=l26 sig_type=std_logic lab=Y}
C {lab_pin.sym} 840 -300 0 0 {name=l27 sig_type=std_logic lab=tg}
C {lab_pin.sym} 960 -300 2 0 {name=l28 sig_type=std_logic lab=wellc}
C {lab_pin.sym} 920 -180 3 1 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 -60 1 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -120 0 0 {name=l31 sig_type=std_logic lab=tg}
C {lab_pin.sym} 960 -120 2 0 {name=l32 sig_type=std_logic lab=sub!}
C {lab_pin.sym} -100 210 3 1 {name=l33 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} -100 310 1 1 {name=l34 sig_type=std_logic lab=well}
C {lab_pin.sym} 0 210 3 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 310 1 1 {name=l36 sig_type=std_logic lab=wellc}
C {lab_pin.sym} 100 210 3 1 {name=l37 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 100 310 1 1 {name=l38 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 200 210 3 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 310 1 1 {name=l40 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 340 210 3 1 {name=l41 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 340 310 1 1 {name=l42 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 440 210 3 1 {name=l43 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 440 310 1 1 {name=l44 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 580 210 3 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 310 1 1 {name=l46 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 680 210 3 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 310 1 1 {name=l48 sig_type=std_logic lab=sub!}
